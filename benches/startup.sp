PopHit start-up: preamplifier drift in the first row after wake-up

.param ten=20n trow={ten+3000n}
.param icsel=0 vinop=0.45 voutop=0.5 awake=0

.include spice/bias.sp
.include spice/preamp.sp
.include spice/clamp.sp
.include spice/stage1.sp
.include spice/stage2.sp
.include spice/disc_core.sp

* supplies and references
Vvdd vdd 0 {vdd}
Ibias 0 ibias pwl(0 {1u*awake} {ten} {1u*awake} {ten+150p} 1u)
* VTH is held at 0 V so that NC - NR over the window carries no threshold step
Vvth vth 0 0

* phases, each through 2 kohm with 150 ps edges
* With awake=1 the sources start in the running state, for the operating point.
Ven en_s 0 pwl(0 {vdd*awake} {ten} {vdd*awake} {ten+150p} {vdd})
Venb enb_s 0 pwl(0 {vdd*(1-awake)} {ten} {vdd*(1-awake)} {ten+150p} 0)
Vpre pre_s 0 pwl(0 {vdd*(1-awake)} {trow} {vdd*(1-awake)} {trow+150p} 0)
Vpreb preb_s 0 pwl(0 {vdd*awake} {trow} {vdd*awake} {trow+150p} {vdd})
* feedback gate on VFB until the first row, then restore from the second half of k = 9
* (5 ns before each row) to the end of k = 0, and VFB in k = 1
Vwake0 wake0_s 0 pwl(0 {vdd*(1-awake)} {trow-5n} {vdd*(1-awake)} {trow-5n+150p} 0)
Vwake wake_s wake0_s pulse(0 {vdd} {trow+10n} 150p 150p {10n-150p} 100n)
Ewakeb wakeb_s 0 vdd wake_s 1
Vrst rst_s 0 pulse(0 {vdd} {trow-5n} 150p 150p {15n-150p} 100n)
Vrstb rstb_s 0 pulse({vdd} 0 {trow-5n} 150p 150p {15n-150p} 100n)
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

* sensor
Cdiode in 0 4f
Ileak in 0 {ileak}

* front end
xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
xpre vdd 0 in out pre preb en enb vbn vbp vbpc vfb vbpl vbpo out rst rstb wake wakeb pophit_preamp
xclamp 0 out nc nr vth vref clamp clampb thr thrb pophit_clamp
* discriminator core as the load on NC and NR
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb rst pophit_disc_core

* initial states: 0 at VSS, 1 at VDD, 2 at the running operating point
.ic v(in)={icsel == 0 ? 0 : (icsel == 1 ? vdd : vinop)} v(out)={icsel == 0 ? 0 : (icsel == 1 ? vdd : voutop)}

* gmin well below the femtoamperes on IN at ss_cold, which the default 1e-12 S would swamp
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(nc) v(nr) v(in) v(out)

* running operating point
alterparam awake=1
reset
op
let vin_run = v(in)
let vout_run = v(out)
echo "vin_op_v = $&vin_run"
echo "vout_op_v = $&vout_run"
alterparam awake=0
alterparam vinop=$&vin_run
alterparam voutop=$&vout_run

* window from the az release at 40 ns to the strobe at 90 ns of the first row
alterparam icsel=0
reset
* A 0.5 ns step ceiling, rather than the 0.2 ns print step, runs the wake-up about three
* times faster. At ff_hot it moved the drift by 0.013 mV.
tran 0.2n 3.12u 0 0.5n
let dnc = v(nc) - v(nr)
meas tran d0 find dnc at=3060n
meas tran d1 find dnc at=3110n
meas tran vrow find v(out) at=3060n
let drift_vss = 1e3*(d1 - d0)
echo "drift_vss_mv = $&drift_vss"
let size = abs(drift_vss)
set size_vss = "$&size"
echo "vout_row_vss_v = $&vrow"

alterparam icsel=1
reset
tran 0.2n 3.12u 0 0.5n
let dnc = v(nc) - v(nr)
meas tran d0 find dnc at=3060n
meas tran d1 find dnc at=3110n
meas tran vrow find v(out) at=3060n
let drift_vdd = 1e3*(d1 - d0)
echo "drift_vdd_mv = $&drift_vdd"
let size = abs(drift_vdd)
set size_vdd = "$&size"
echo "vout_row_vdd_v = $&vrow"

alterparam icsel=2
reset
tran 0.2n 3.12u 0 0.5n
let dnc = v(nc) - v(nr)
meas tran d0 find dnc at=3060n
meas tran d1 find dnc at=3110n
meas tran vrow find v(out) at=3060n
let drift_op = 1e3*(d1 - d0)
echo "drift_op_mv = $&drift_op"
let size = abs(drift_op)
set size_op = "$&size"
echo "vout_row_op_v = $&vrow"

let worst = $size_vss
if $size_vdd > worst
  let worst = $size_vdd
end
if $size_op > worst
  let worst = $size_op
end
echo "drift_mv = $&worst"
.endc
.end
