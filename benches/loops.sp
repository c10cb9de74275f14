PopHit loops: preamplifier slow feedback, its reset and restore modes, stage 2 auto-zero

.param pre_on=0 restore_on=0

.include spice/bias.sp
.include spice/preamp.sp
.include spice/clamp.sp
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/disc_core.sp
.include spice/latch.sp

* supplies and references
Vvdd vdd 0 {vdd}
Ibias 0 ibias 1u
Vvth vth_s 0 0.17
Rvth vth_s vth 5k

* static phases through 2 kohm: hold (feedback gate on OUT, k = 2 to 9), reset with
* PRE, CLAMP and AZ high as in wake-up, or restore with CLAMP and AZ high as in k = 0
.param clamped = {max(pre_on, restore_on)}
Ven en_s 0 {vdd}
Venb enb_s 0 0
Vpre pre_s 0 {vdd*pre_on}
Vpreb preb_s 0 {vdd*(1-pre_on)}
Vrst rst_s 0 {vdd*restore_on}
Vrstb rstb_s 0 {vdd*(1-restore_on)}
Vwake wake_s 0 {vdd*pre_on}
Vwakeb wakeb_s 0 {vdd*(1-pre_on)}
Vcl cl_s 0 {vdd*clamped}
Vclb clb_s 0 {vdd*(1-clamped)}
* az stays on, as in k = 2 and 3 of hold, because with it open the core's floating
* stage-2 inputs leave the extracted netlist without an operating point at ss_cold
Vaz az_s 0 {vdd}
Vazb azb_s 0 0
Vthr thr_s 0 0
Vthrb thrb_s 0 {vdd}
Ren en_s en 2k
Renb enb_s enb 2k
Rpre pre_s pre 2k
Rpreb preb_s preb 2k
Rrst rst_s rst 2k
Rrstb rstb_s rstb 2k
Rwake wake_s wake 2k
Rwakeb wakeb_s wakeb 2k
Rcl cl_s clamp 2k
Rclb clb_s clampb 2k
Raz az_s az 2k
Razb azb_s azb 2k
Rthr thr_s thr 2k
Rthrb thrb_s thrb 2k

* sensor
Cdiode in 0 4f
Ileak in 0 {ileak}

* front end
xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
xpre vdd 0 in out pre preb en enb vbn vbp vbpc vfb vbpl vbpo fb rst rstb wake wakeb pophit_preamp
xclamp 0 out nc nr vth vref clamp clampb thr thrb pophit_clamp
* discriminator core as the load on NC and NR
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb rst pophit_disc_core

* Loop opened between OUT (return side) and FB (the feedback devices) by Middlebrook's
* double injection: a series voltage source of 0 V DC, so the operating point is the
* closed loop's, and a shunt current source. T = (Tv Ti - 1)/(Tv + Ti + 2).
Vinj out fb dc 0 ac {vac}
Iinj 0 fb dc 0 ac {iac}
.param vac=1 iac=0

* gmin well below the femtoamperes on IN at ss_cold, which the default 1e-12 S would swamp.
* With both loops in one netlist, gmin stepping fails at ss_cold and the transient
* fallback leaves IN unsettled, so source stepping gets more steps.
.options gmin=1e-15 itl1=2000 srcsteps=50
* IN's holder. In a row IN keeps the level it had at the end of restore, but as a DC
* state hold has no such memory: at ss_cold the junction current leaving IN exceeds
* the femtoamperes of the feedback PMOS at Vsg = 0, and a 1 Tohm holder let IN sag
* until OUT sat on its clamp. In hold the inductor ties IN to its restore level at DC
* only. At 1e18 H its admittance is 1.6 fS at the sweep's 0.1 mHz and falls above, and
* the hold loop's figures at ss_cold did not move with 1e21 H. In restore and reset
* the 1 Tohm in series leaves IN to the feedback PMOS and the reset switch.
.param in_guess=0.47
Lhold in in_series 1e18
Rhold in_series in_level {1t*clamped + 1*(1-clamped)}
Vhold in_level 0 {in_guess}

* NC and NR float in hold with the clamp open, so 1 Tohm holders to VREF give them a
* DC level. Their pole near 1.5 Hz lies far below every loop's crossover.
Rhold_nc nc vref 1t
Rhold_nr nr vref 1t


* Stage 2 auto-zero loop, rebuilt from stage 1, the C1 pair, stage 2, the
* transmission gates and the latch as load, because the loop can only be broken
* outside the core. Sizes must stay equal to pophit_disc_core. Nodes carry the
* prefix az_, and it has its own bias so it does not load the preamplifier's lines.
.param vinj=0 iinj=0
Vaz_vdd az_vdd 0 {vdd}
Iaz_bn 0 az_vbn 1u
XMaz_bn az_vbn az_vbn 0 0 sg13_lv_nmos w=2u l=2u
XCaz_bn az_vbn 0 cap_cmim w=4u l=4u
XMaz_bp az_vbp az_vbp az_vdd az_vdd sg13_lv_pmos w=4u l=2u
XCaz_bp az_vdd az_vbp cap_cmim w=6u l=6u
Iaz_bp az_vbp 0 1u

* auto-zero state: az on, strobe low
Vaz_az az_az_s 0 {vdd}
Vaz_azb az_azb_s 0 0
Vaz_en az_en_s 0 {vdd}
Vaz_enb az_enb_s 0 0
Vaz_st az_st_s 0 0
Vaz_stb az_stb_s 0 {vdd}
Raz_az az_az_s az_az 2k
Raz_azb az_azb_s az_azb 2k
Raz_en az_en_s az_en 2k
Raz_enb az_enb_s az_enb 2k
Raz_st az_st_s az_st 2k
Raz_stb az_stb_s az_stb 2k

* stage 1 at VREF
Vaz_inp az_inp 0 0.35
Vaz_inn az_inn 0 0.35
xaz_s1 az_vdd 0 az_inp az_inn az_o1p az_o1n az_vbn az_vbp az_enb pophit_stage1
XCaz_1p az_i2p az_o1p cap_cmim w=5.7u l=5.7u
XCaz_1n az_i2n az_o1n cap_cmim w=5.7u l=5.7u
Cw_az_o1p az_o1p 0 1f
Cw_az_o1n az_o1n 0 1f
Cw_az_i2p az_i2p 0 1f
Cw_az_i2n az_i2n 0 1f

* stage 2 and the latch on its outputs
xaz_s2 az_vdd 0 az_i2p az_i2n az_o2p az_o2n az_vbn az_vbp az_en pophit_stage2
xaz_latch az_vdd 0 az_o2p az_o2n az_st az_stb az_dec az_vdd pophit_latch
Cw_az_o2p az_o2p 0 2f
Cw_az_o2n az_o2n 0 2f

* break: stage 2 outputs on one side, gate terminals az_gp, az_gn on the other
Vaz_zp az_gp az_o2p dc 0 ac {vinj}
Vaz_zn az_gn az_o2n dc 0 ac {-vinj}
Iaz_zp 0 az_gp dc 0 ac {iinj}
Iaz_zn 0 az_gn dc 0 ac {-iinj}

* transmission gates, O2P to I2N and O2N to I2P
XMaz_n1 az_i2n az_az az_gp 0 sg13_lv_nmos w=0.3u l=0.13u
XMaz_p1 az_i2n az_azb az_gp az_vdd sg13_lv_pmos w=0.6u l=0.13u
XMaz_n2 az_i2p az_az az_gn 0 sg13_lv_nmos w=0.3u l=0.13u
XMaz_p2 az_i2p az_azb az_gn az_vdd sg13_lv_pmos w=0.6u l=0.13u

.control
set num_threads=1

* restore state's operating point, IN's level for hold
alterparam restore_on=1
reset
op
let in_restore = v(in)
let out_restore = v(out)
set out_restore_level = "$&out_restore"
echo "out_restore_v = $&out_restore"
alterparam in_guess = $&in_restore
alterparam restore_on=0
destroy all

* OUT in hold against its restore level
alterparam pre_on=0
reset
op
let out_error = 1e3*(v(out) - $out_restore_level)
echo "out_hold_error_mv = $&out_error"
destroy all

* slow feedback loop in hold, PRE low
alterparam pre_on=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-4 1e10
let tv = -v(out)/v(fb)
set vplot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-4 1e10
let ti = -i(vinj)/(1 + i(vinj))
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
* At ss_cold the hold loop's gain stays below one at every frequency, so it has
* no crossover to measure and cannot oscillate; its peak gain is printed instead.
let tmax = vecmax(tmag)
echo "preamp_hold_loop_gain_max = $&tmax"
if tmax gt 1
  meas ac fu_slow when tmag=1 fall=last
  meas ac ph_slow find tph at=fu_slow
  let pm = 180 + ph_slow
  echo "preamp_pm_deg = $&pm"
  echo "preamp_ugf_hz = $&fu_slow"
end
destroy all

* reset mode, PRE high
alterparam pre_on=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-4 1e10
let tv = -v(out)/v(fb)
set vplot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-4 1e10
let ti = -i(vinj)/(1 + i(vinj))
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fu_reset when tmag=1 fall=last
meas ac ph_reset find tph at=fu_reset
let pm = 180 + ph_reset
echo "reset_pm_deg = $&pm"
echo "reset_ugf_hz = $&fu_reset"
destroy all

* restore mode, feedback gate on VSS with NC clamped
alterparam pre_on=0
alterparam restore_on=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1e-4 1e10
let tv = -v(out)/v(fb)
set vplot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1e-4 1e10
let ti = -i(vinj)/(1 + i(vinj))
let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fu_restore when tmag=1 fall=last
meas ac ph_restore find tph at=fu_restore
let pm = 180 + ph_restore
* the restore state is the feedback PMOS's own loop in conduction, so it counts
* for the preamplifier's loop as well as for the reset modes
echo "reset_pm_deg = $&pm"
echo "preamp_pm_deg = $&pm"
echo "restore_ugf_hz = $&fu_restore"
destroy all

* stage 2 auto-zero loop
alterparam pre_on=0
alterparam restore_on=0
alterparam vac=0
alterparam iac=0
alterparam vinj=1
alterparam iinj=0
reset
ac dec 20 10k 10g
let tv = -(v(az_o2p) - v(az_o2n)) / (v(az_gp) - v(az_gn))
set azplot = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10k 10g
let ti = (i(vaz_zp) - i(vaz_zn)) / (2 - i(vaz_zp) + i(vaz_zn))
let loop = ({$azplot}.tv * ti - 1) / ({$azplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac autozero_ugf_hz when loop_db = 0 fall = 1
meas ac phase_at_ugf find loop_deg at = autozero_ugf_hz
let autozero_pm = 180 + phase_at_ugf
let dc_gain = mag(loop[0])
echo "autozero_dc_loop_gain = $&dc_gain"
echo "autozero_ugf_hz = $&autozero_ugf_hz"
echo "autozero_pm_deg = $&autozero_pm"
.endc
.end
