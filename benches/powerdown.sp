PopHit channel held in power-down: VDD current and IBIAS pin current

.include ../spice/channel.sp
.include ../spice/bias.sp
.include ../spice/preamp.sp
.include ../spice/clamp.sp
.include ../spice/disc_core.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/latch.sp
.include ../spice/drivers.sp

.param vth_v = 0.17
.param vddd_drop = 0

V_vdd vdd 0 {vdd}
V_vddd vddd 0 {vddd - vddd_drop}

* Power-down phases at the sequencer's levels, through its output resistance
R_en 0 en_d 3k
R_pre vddd pre_d 3k
R_restore 0 restore_d 3k
R_hold 0 hold_d 3k
R_clamp vddd clamp_d 3k
R_az vddd az_d 3k
R_thr 0 thr_d 3k
R_strobe 0 strobe_d 3k

* Bias current source, switched off as in power-down
* The same PMOS mirror as the chain testbench, on its own supply and with its
* switch gate at that supply.
V_source vsource 0 {vdd}
I_ref pbias_d 0 1u
XM_bias_ref pbias_d pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_out pbias_o pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_sw ibias_src vsource pbias_o vsource sg13_lv_pmos w=1u l=0.13u
V_ibias ibias_src ibias 0

* Threshold and sensor
V_vth vth_src 0 {vth_v}
R_vth vth_src vth 10k
C_diode in 0 4f
I_leak in 0 {ileak}

xdut vdd 0 in ibias vth en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
C_dec dec 0 2f

.control
set num_threads=1
save i(v_vdd) i(v_ibias)
tran 10n 3u
meas tran ivdd avg i(v_vdd) from=2u to=3u
meas tran ipin avg i(v_ibias) from=2u to=3u
let ipd = -ivdd * 1e9
let ibias_pin = ipin * 1e9
echo "ipd_na = $&ipd"
echo "ibias_pin_na = $&ibias_pin"

* VDDD at the low end of its range, 50 mV under VDD
alterparam vddd_drop = 0.05
reset
tran 10n 3u
meas tran ivdd_low avg i(v_vdd) from=2u to=3u
let ipd_low = -ivdd_low * 1e9
echo "ipd_vddd_low_na = $&ipd_low"
.endc
.end
