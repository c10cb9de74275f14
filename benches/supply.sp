PopHit channel: threshold shift for a 20 mV VDD step between auto-zero and the strobe

.include ../spice/channel.sp
.include ../spice/bias.sp
.include ../spice/preamp.sp
.include ../spice/clamp.sp
.include ../spice/disc_core.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/latch.sp
.include ../spice/drivers.sp

.options reltol=1e-4 method=gear

.param vth_v = 0.17
.param q_e = 1.602e-19
.param t_edge = 150p
.param electrons = 0
.param step = 0

* One row from the operating point of its clamp and auto-zero phase.
* The supply steps at 60 ns, after the charge (55 to 60 ns) and before the strobe at 90 ns.
V_vdd vdd 0 pwl(0 {vdd} 60n {vdd} {60n + 200p} {vdd + step})
V_vddd vddd 0 {vddd}

* Phases at the sequencer's levels, through a standard cell's output resistance
V_en en_src 0 {vddd}
V_pre pre_src 0 0
V_restore restore_src 0 pwl(0 {vddd} 10n {vddd} {10n + t_edge} 0)
V_hold hold_src 0 pwl(0 0 20n 0 {20n + t_edge} {vddd})
V_clamp clamp_src 0 pwl(0 {vddd} 20n {vddd} {20n + t_edge} 0)
V_az az_src 0 pwl(0 {vddd} 40n {vddd} {40n + t_edge} 0)
V_thr thr_src 0 pwl(0 0 50n 0 {50n + t_edge} {vddd})
V_strobe strobe_src 0 pwl(0 0 90n 0 {90n + t_edge} {vddd})
R_en en_src en_d 3k
R_pre pre_src pre_d 3k
R_restore restore_src restore_d 3k
R_hold hold_src hold_d 3k
R_clamp clamp_src clamp_d 3k
R_az az_src az_d 3k
R_thr thr_src thr_d 3k
R_strobe strobe_src strobe_d 3k

* Bias current and threshold
I_bias vdd ibias 1u
V_vth vth_src 0 {vth_v}
R_vth vth_src vth 10k

* Sensor
C_diode in 0 4f
I_leak in 0 {ileak}
.param i_charge = {electrons * q_e / 5n}
I_charge in 0 pwl(0 0 55n 0 {55n + 100p} {i_charge} {60n - 100p} {i_charge} 60n 0)

xdut vdd 0 in ibias vth en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
C_dec dec 0 2f

.control
set num_threads=1
save v(dec) v(xdut.nc) v(vddd)

* Loop state is kept in variables, because every transient starts a new plot
* and vectors of the old plot are out of reach.

* Charge gain at NC, from two charges without a step
alterparam electrons = 0
reset
tran 0.2n 98n
meas tran nc0 find v(xdut.nc) at=85n
set nc_zero = "$&nc0"
alterparam electrons = 200
reset
tran 0.2n 98n
meas tran nc200 find v(xdut.nc) at=85n
let gain_uv = (nc200 - $nc_zero) / 200 * 1e6
set gain = "$&gain_uv"
destroy all

* Trip point in electrons by bisection, without a step first
set range_low = 0
set range_high = 400
set base = -1
set shift = 0
foreach stepnow 0 0.02 -0.02
  alterparam step = $stepnow
  set low = $range_low
  set high = $range_high
  repeat 10
    let middle_e = 0.5 * ($low + $high)
    set middle = "$&middle_e"
    alterparam electrons = $middle
    reset
    tran 0.2n 98n
    meas tran decided find v(dec) at=98n
    let half = 0.5 * v(vddd)[0]
    if decided gt half
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = 0.5 * ($low + $high)
  echo "supply: trip point $&trip e- with a step of $stepnow V"

  * A trip point at either end of the range means the row always or never
  * decided 1, and its shift would read too small.
  if (trip lt $range_low + 1) or (trip gt $range_high - 1)
    echo "supply: trip point out of range, no figure"
    quit 1
  end

  if $base lt 0
    set base = "$&trip"
  else
    let this_shift = abs(trip - $base) * $gain * 1e-3
    if this_shift gt $shift
      set shift = "$&this_shift"
    end
  end
end

echo "gain_nc_uv_per_e = $gain"
echo "trip_e = $base"
echo "threshold_shift_mv = $shift"
.endc

.end
