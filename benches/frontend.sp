PopHit front end: charge gain, threshold step, restore pedestal and drift at NC

.param ten=10n trow=3010n
.param qhit=57.68e-18 tq=5n

.include spice/bias.sp
.include spice/preamp.sp
.include spice/clamp.sp
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/disc_core.sp

* supplies and references
Vvdd vdd 0 {vdd}
Ibias 0 ibias pwl(0 0 {ten} 0 {ten+150p} 1u)
* VTH is held at 0 V in the first row, so that row gives the preamplifier's own drift
Vvth vth_s 0 pwl(0 0 {trow+105n} 0 {trow+105.2n} 0.18)
Rvth vth_s vth 5k

* phases, each through 2 kohm with 150 ps edges
Ven en_s 0 pwl(0 0 {ten} 0 {ten+150p} {vdd})
Venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+150p} 0)
Vpre pre_s 0 pwl(0 {vdd} {trow} {vdd} {trow+150p} 0)
Vpreb preb_s 0 pwl(0 0 {trow} 0 {trow+150p} {vdd})
* feedback gate on VFB until the first row, then restore in k = 0 and VFB in k = 1
* pre holds the preamplifier until the first row
Vwake0 wake0_s 0 pwl(0 {vdd} {trow} {vdd} {trow+150p} 0)
Vwake wake_s wake0_s pulse(0 {vdd} {trow+10n} 150p 150p {10n-150p} 100n)
Ewakeb wakeb_s 0 vdd wake_s 1
Vrst rst_s 0 pulse(0 {vdd} {trow} 150p 150p {10n-150p} 100n)
Vrstb rstb_s 0 pulse({vdd} 0 {trow} 150p 150p {10n-150p} 100n)
Vcl cl_s 0 pulse({vdd} 0 {trow+20n} 150p 150p {80n-150p} 100n)
Vclb clb_s 0 pulse(0 {vdd} {trow+20n} 150p 150p {80n-150p} 100n)
Vaz az_s 0 pulse({vdd} 0 {trow+40n} 150p 150p {60n-150p} 100n)
Vazb azb_s 0 pulse(0 {vdd} {trow+40n} 150p 150p {60n-150p} 100n)
Vthr thr_s 0 pulse(0 {vdd} {trow+50n} 150p 150p {50n-150p} 100n)
Vthrb thrb_s 0 pulse({vdd} 0 {trow+50n} 150p 150p {50n-150p} 100n)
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
Rthr thr_s thr 2k
Rthrb thrb_s thrb 2k

* sensor: diode, leakage and a 360 e- hit in the third row
Cdiode in 0 4f
Ileak in 0 {ileak}
Ihit in 0 pwl(0 0 {trow+255n} 0 {trow+255.1n} {qhit/tq} {trow+260n} {qhit/tq} {trow+260.1n} 0)

* front end
xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl pophit_bias
xpre vdd 0 in out pre preb en enb vbn vbp vbpc vfb vbpl out rst rstb wake wakeb pophit_preamp
xclamp 0 out nc nr vth vref clamp clampb thr thrb pophit_clamp
* discriminator core as the load on NC and NR
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb rst pophit_disc_core

* gmin well below the femtoamperes on IN at ss_cold, which the default 1e-12 S would swamp
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(nc) v(nr) v(in) v(out) v(vref) i(Vvdd)
* A 0.2 ns step ceiling, rather than the 0.1 ns print step, halves the time of the quiet
* wake-up. At ss_cold it moved the pedestal by 0.1 mV and the other figures by less.
tran 0.1n 3.31u 0 0.2n

* row 1 without threshold, row 2 with it, row 3 with it and the hit
meas tran nc_1a find v(nc) at=3059n
meas tran nc_1b find v(nc) at=3099n
meas tran nc_2a find v(nc) at=3159n
meas tran nc_2b find v(nc) at=3199n
meas tran nc_2c find v(nc) at=3164n
meas tran nc_2d find v(nc) at=3199n
meas tran nc_3c find v(nc) at=3264n
meas tran nc_3d find v(nc) at=3299n
meas tran nr_2c find v(nr) at=3164n
meas tran nr_2d find v(nr) at=3199n
meas tran nr_3c find v(nr) at=3264n
meas tran nr_3d find v(nr) at=3299n
meas tran vin_op find v(in) at=3154n
meas tran vout_op find v(out) at=3154n
meas tran nc_1r find v(nc) at=3050.5n
meas tran nc_1s find v(nc) at=3099.5n
meas tran out_restored find v(out) at=3119.8n
meas tran out_azrel find v(out) at=3149.8n
meas tran vref_op find v(vref) at=3154n
meas tran idd avg i(Vvdd) from=3010n to=3110n

* step positive when NC falls
* The pedestal is OUT at the az release against OUT at the end of restore, in
* row 2, where VTH and the charge are still quiet. Row 1's drift has VTH at 0.
let step = 1e3*((nc_1b - nc_1a) - (nc_2b - nc_2a))
let pedestal = 1e3*(out_azrel - out_restored)
let drift = 1e3*(nc_1s - nc_1r)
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
echo "pedestal_mv = $&pedestal"
echo "drift_mv = $&drift"
echo "vin_op_v = $&vin_op"
echo "vout_op_v = $&vout_op"
echo "vref_v = $&vref_op"
echo "idd_front_ua = $&idd_ua"
.endc
.end
