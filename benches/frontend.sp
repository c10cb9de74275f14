PopHit front end: charge gain, threshold step, restore pedestal and drift at NC, charge drawn from VTH

.param trow=310n
.param qhit=57.68e-18 tq=5n

.include spice/bias.sp
.include spice/preamp.sp
.include spice/clamp.sp
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/disc_core.sp
.include spice/drivers.sp

* supplies and references
* The run starts from the operating point of the wake-up, bias on and PRE closed, and
* PRE stays closed for 300 ns before the first row. This gave the same figures within
* 0.07 mV at every corner as a 3 us wake-up from power-down, in a quarter of the time.
* The startup and chain benches cover the wake-up itself.
Vvdd vdd 0 {vdd}
Ibias 0 ibias 1u
* VTH is held at 0 V in the first row, so that row gives the preamplifier's own drift
Vvth vth_s 0 pwl(0 0 {trow+105n} 0 {trow+105.2n} 0.17)
Vvth_probe vth_p vth_s dc 0 ac 1
Rvth vth_p vth 5k

* phases, each through 2 kohm with 150 ps edges
Ven en_s 0 {vdd}
Venb enb_s 0 0
Vpre pre_s 0 pwl(0 {vdd} {trow} {vdd} {trow+150p} 0)
Vpreb preb_s 0 pwl(0 0 {trow} 0 {trow+150p} {vdd})
* feedback gate on VFB until the first row, then restore from the second half of k = 9
* (5 ns before each row) to the end of k = 0, and VFB in k = 1
* pre holds the preamplifier until the first row
Vwake0 wake0_s 0 pwl(0 {vdd} {trow-5n} {vdd} {trow-5n+150p} 0)
Vwake wake_s wake0_s pulse(0 {vdd} {trow+10n} 150p 150p {10n-150p} 100n)
Ewakeb wakeb_s 0 vdd wake_s 1
Vrst rst_s 0 pulse(0 {vdd} {trow-5n} 150p 150p {15n-150p} 100n)
Vrstb rstb_s 0 pulse({vdd} 0 {trow-5n} 150p 150p {15n-150p} 100n)
Vcl cl_s 0 pulse({vdd} 0 {trow+20n} 150p 150p {80n-150p} 100n)
Vclb clb_s 0 pulse(0 {vdd} {trow+20n} 150p 150p {80n-150p} 100n)
Vaz az_s 0 pulse({vdd} 0 {trow+40n} 150p 150p {60n-150p} 100n)
Vazb azb_s 0 pulse(0 {vdd} {trow+40n} 150p 150p {60n-150p} 100n)
Ren en_s en 2k
Renb enb_s enb 2k
Rpre pre_s pre 2k
Rpreb preb_s preb 2k
Rwake wake_s wake 2k
Rwakeb wakeb_s wakeb 2k
Rrst rst_s rst 2k
Rrstb rstb_s rstb 2k
Rcl cl_s clamp 2k
Rclb clb_s clampb 2k
Raz az_s az 2k
Razb azb_s azb 2k

* THR and THR_B from the channel's own drivers, on a supply of their own so that
* idd_front_ua stays the front end's, with the channel's wire estimate on each
Vvdd_drivers vdd_drivers 0 {vdd}
Vthr_d thr_d_s 0 pulse(0 {vdd} {trow+50n} 150p 150p {50n-150p} 100n)
Rthr_d thr_d_s thr_d 3k
xdrivers vdd_drivers 0 0 0 0 0 0 0 thr_d 0 en_unused en_b_unused pre_unused pre_b_unused
+ restore_unused restore_b_unused wake_unused wake_b_unused clamp_unused clamp_b_unused
+ az_unused az_b_unused thr thrb strobe_unused strobe_b_unused pophit_drivers
Cw_thr thr 0 15f
Cw_thrb thrb 0 15f

* sensor: diode, leakage and a 360 e- hit in the third row
Cdiode in 0 4f
Ileak in 0 {ileak}
Ihit in 0 pwl(0 0 {trow+255n} 0 {trow+255.1n} {qhit/tq} {trow+260n} {qhit/tq} {trow+260.1n} 0)

* front end
xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
xpre vdd 0 in out pre preb en enb vbn vbp vbpc vfb vbpl vbpo out rst rstb wake wakeb pophit_preamp
xclamp 0 out nc nr vth vref clamp clampb thr thrb pophit_clamp
* discriminator core as the load on NC and NR
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb rst pophit_disc_core

* gmin well below the femtoamperes on IN at ss_cold, which the default 1e-12 S would swamp
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(nc) v(nr) v(in) v(out) v(vref) i(Vvdd) i(Vvth_probe) v(xclamp.nt) v(thr) v(thrb)
tran 0.1n 0.61u 0 0.2n

* row 1 without threshold, row 2 with it, row 3 with it and the hit
meas tran nc_1a find v(nc) at=359n
meas tran nc_1b find v(nc) at=399n
meas tran nc_2a find v(nc) at=459n
meas tran nc_2b find v(nc) at=499n
meas tran nr_1a find v(nr) at=359n
meas tran nr_1b find v(nr) at=399n
meas tran nr_2a find v(nr) at=459n
meas tran nr_2b find v(nr) at=499n
meas tran nc_2c find v(nc) at=464n
meas tran nc_2d find v(nc) at=499n
meas tran nc_3c find v(nc) at=564n
meas tran nc_3d find v(nc) at=599n
meas tran nr_2c find v(nr) at=464n
meas tran nr_2d find v(nr) at=499n
meas tran nr_3c find v(nr) at=564n
meas tran nr_3d find v(nr) at=599n
meas tran vin_op find v(in) at=454n
meas tran vout_op find v(out) at=454n
meas tran nc_1r find v(nc) at=350.5n
meas tran nc_1s find v(nc) at=399.5n
meas tran nr_1r find v(nr) at=350.5n
meas tran nr_1s find v(nr) at=399.5n
meas tran out_restored find v(out) at=419.8n
meas tran out_azrel find v(out) at=449.8n
meas tran vref_op find v(vref) at=454n
meas tran idd avg i(Vvdd) from=310n to=410n

* step positive when NC falls
* The pedestal is OUT at the az release against OUT at the end of restore, in
* row 2, where VTH and the charge are still quiet. Row 1's drift has VTH at 0.
let step = 1e3*((nc_1b - nc_1a) - (nc_2b - nc_2a))
let step_input = step - 1e3*((nr_1b - nr_1a) - (nr_2b - nr_2a))
let pedestal = 1e3*(out_azrel - out_restored)
let drift = 1e3*(nc_1s - nc_1r)
let drift_input = drift - 1e3*(nr_1s - nr_1r)
* The gain is taken on NC - NR, where the discriminator decides. NR follows NC
* through stage 1's pair, so the gain at NC alone and NR's share are printed beside it.
let dnc = (nc_3d - nc_3c) - (nc_2d - nc_2c)
let dnr = (nr_3d - nr_3c) - (nr_2d - nr_2c)
let gain = 1e6*(dnc - dnr)/360
let gain_nc = 1e6*dnc/360
let follow = dnr/dnc
let idd_ua = -1e6*idd
echo "gain_uv_per_e = $&gain"
echo "gain_nc_uv_per_e = $&gain_nc"
echo "nr_follow = $&follow"
echo "threshold_step_mv = $&step"
echo "threshold_step_input_mv = $&step_input"
echo "pedestal_mv = $&pedestal"
echo "drift_mv = $&drift"
echo "drift_input_mv = $&drift_input"
echo "vin_op_v = $&vin_op"
echo "vout_op_v = $&vout_op"
echo "vref_v = $&vref_op"
echo "idd_front_ua = $&idd_ua"

* Gap between the threshold switches' drives at row 3's k = 0 and k = 5 edges, from the
* one falling through 0.3 V to the other rising through it, positive when they break
* before they make. 0.3 V lies well below the switches' threshold (about 0.5 V at tt).
meas tran thr_off_k0 when v(thr)=0.3 fall=1 td=505n
meas tran thrb_on_k0 when v(thrb)=0.3 rise=1 td=505n
meas tran thrb_off_k5 when v(thrb)=0.3 fall=1 td=555n
meas tran thr_on_k5 when v(thr)=0.3 rise=1 td=555n
let gap_k0 = 1e12*(thrb_on_k0 - thr_off_k0)
let gap_k5 = 1e12*(thr_on_k5 - thrb_off_k5)
let gap = gap_k0
if gap_k5 lt gap_k0
  let gap = gap_k5
end
echo "threshold_gap_k0_ps = $&gap_k0"
echo "threshold_gap_k5_ps = $&gap_k5"
echo "threshold_switch_gap_ps = $&gap"

* Charge drawn from VTH over row 3, which holds one k = 0 edge (510 ns) and one
* k = 5 edge (560 ns), against the charge that NT's own capacitance takes for its
* swing at the k = 0 edge. The capacitance comes from an .ac run at the operating
* point of t = 0, with THR_B high and NC clamped, seen from VTH at 10 MHz, where
* the source and switch resistances are negligible against it.
meas tran i_vth integ i(Vvth_probe) from=500n to=600n
meas tran nt_low find v(xclamp.nt) at=509n
meas tran nt_high find v(xclamp.nt) at=549n
let vth_drawn = -i_vth
let nt_swing = nt_high - nt_low
let vth_drawn_fc = 1e15*vth_drawn
let nt_swing_mv = 1e3*nt_swing
echo "vth_charge_fc = $&vth_drawn_fc"
echo "nt_swing_mv = $&nt_swing_mv"
set drawn = "$&vth_drawn"
set swing = "$&nt_swing"
ac lin 1 10meg 10meg
let cap_nt = imag(-i(Vvth_probe))/(2*pi*frequency)
let cap_nt_ff = 1e15*cap_nt
let nt_charge_fc = 1e15*cap_nt*$swing
let ratio = $drawn/(cap_nt*$swing)
echo "nt_cap_ff = $&cap_nt_ff"
echo "nt_charge_fc = $&nt_charge_fc"
echo "vth_charge_ratio = $&ratio"
.endc
.end
