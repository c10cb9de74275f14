PopHit whole channel with the sequencer: wake-up, rows of 0 to 16400 e-, power-down and a second wake-up

.include ../spice/channel.sp
.include ../spice/bias.sp
.include ../spice/preamp.sp
.include ../spice/clamp.sp
.include ../spice/disc_core.sp
.include ../spice/latch.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/drivers.sp
.include sequencer_cosim.inc

.param vth_v = 0.17
.param q_e = 1.602e-19
.param t_edge = 150p

* Event times
* CLK rises at 5 ns and every 10 ns after. A release at 501 ns is synchronised
* at 505 and 515 ns, so bias_en rises at 515 ns and row 1 starts 3 us later.
.param t_pd_on = 2n
.param t_release1 = 501n
.param t_row1 = 3515n
.param t_pd_again = 4741n
.param t_release2 = 5101n
.param t_row1b = 8115n

* Supplies
V_vdd vdd 0 {vdd}
V_vddd vddd 0 {vddd}

* Clock and power-down, through source resistance
V_clk clk_src 0 pulse(0 {vddd} 5n {t_edge} {t_edge} {5n - t_edge} 10n)
R_clk clk_src clk 1k
V_pd pd_src 0 pwl(0 0 {t_pd_on} 0 {t_pd_on + t_edge} {vddd}
+ {t_release1} {vddd} {t_release1 + t_edge} 0
+ {t_pd_again} 0 {t_pd_again + t_edge} {vddd}
+ {t_release2} {vddd} {t_release2 + t_edge} 0)
R_pd pd_src pd 1k

* Bias current source
* A PMOS mirror on its own supply, switched off by PD as a column's DAC would be
V_source vsource 0 {vdd}
I_ref pbias_d 0 1u
XM_bias_ref pbias_d pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_out pbias_o pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_sw ibias pd pbias_o vsource sg13_lv_pmos w=1u l=0.13u

* Threshold
V_vth vth_src 0 {vth_v}
R_vth vth_src vth 10k

* Sensor: 4 fF diode with leakage, charge as 5 ns pulses 55 ns into the row
* Rows after the first wake-up: 0, 360, 1640, 0, 360, 1640, 360, 360, 16400, 360, 1640, 0 e-.
* The second wake-up's first row holds 360 e-.
C_diode in 0 4f
I_leak in 0 {ileak}
.param i360 = {360 * q_e / 5n}
.param i1640 = {1640 * q_e / 5n}
.param i16400 = {16400 * q_e / 5n}
* The pulses run through a 0 V source so that their charge can be integrated
V_charge in charge 0
I_charge charge 0 pwl(0 0
+ {t_row1 + 155n} 0 {t_row1 + 155n + 100p} {i360} {t_row1 + 160n - 100p} {i360} {t_row1 + 160n} 0
+ {t_row1 + 255n} 0 {t_row1 + 255n + 100p} {i1640} {t_row1 + 260n - 100p} {i1640} {t_row1 + 260n} 0
+ {t_row1 + 455n} 0 {t_row1 + 455n + 100p} {i360} {t_row1 + 460n - 100p} {i360} {t_row1 + 460n} 0
+ {t_row1 + 555n} 0 {t_row1 + 555n + 100p} {i1640} {t_row1 + 560n - 100p} {i1640} {t_row1 + 560n} 0
+ {t_row1 + 655n} 0 {t_row1 + 655n + 100p} {i360} {t_row1 + 660n - 100p} {i360} {t_row1 + 660n} 0
+ {t_row1 + 755n} 0 {t_row1 + 755n + 100p} {i360} {t_row1 + 760n - 100p} {i360} {t_row1 + 760n} 0
+ {t_row1 + 855n} 0 {t_row1 + 855n + 100p} {i16400} {t_row1 + 860n - 100p} {i16400} {t_row1 + 860n} 0
+ {t_row1 + 955n} 0 {t_row1 + 955n + 100p} {i360} {t_row1 + 960n - 100p} {i360} {t_row1 + 960n} 0
+ {t_row1 + 1055n} 0 {t_row1 + 1055n + 100p} {i1640} {t_row1 + 1060n - 100p} {i1640} {t_row1 + 1060n} 0
+ {t_row1b + 55n} 0 {t_row1b + 55n + 100p} {i360} {t_row1b + 60n - 100p} {i360} {t_row1b + 60n} 0)

* Channel and sequencer
xdut vdd 0 in ibias vth bias_en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
xseq clk pd dec bias_en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d hit ready sequencer_cosim
C_dec dec 0 3f
C_hit hit 0 5f
C_ready ready 0 5f

.control
set num_threads=1
* d_cosim reads the compiled sequencer from the run folder
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
save v(hit) v(ready) v(pd) v(vddd) i(v_vdd) v(xdut.nc) v(xdut.nr) v(xdut.out) i(v_charge)
tran 1n 8230n

let half = 0.5 * v(vddd)[0]
meas tran t_rel1 when v(pd)=$&half fall=1
meas tran t_rel2 when v(pd)=$&half fall=2
meas tran t_rdy1 when v(ready)=$&half rise=1
meas tran t_rdy2 when v(ready)=$&half rise=2
let wake1 = (t_rdy1 - t_rel1) * 1e6
let wake2 = (t_rdy2 - t_rel2) * 1e6
let wakeup = wake1
if wake2 gt wake1
  let wakeup = wake2
end

* Row n's decision is registered at k = 0 of row n + 1 and read later in that row.
meas tran hv1 find v(hit) at=3665n
meas tran hv2 find v(hit) at=3765n
meas tran hv3 find v(hit) at=3865n
meas tran hv4 find v(hit) at=3965n
meas tran hv5 find v(hit) at=4065n
meas tran hv6 find v(hit) at=4165n
meas tran hv7 find v(hit) at=4265n
meas tran hv8 find v(hit) at=4365n
meas tran hv9 find v(hit) at=4465n
meas tran hv10 find v(hit) at=4565n
meas tran hv11 find v(hit) at=4665n
meas tran hv12 find v(hit) at=4730n
meas tran hv13 find v(hit) at=8225n

* READY low and HIT cleared through the first row of each wake-up, READY high after it
meas tran rv0 find v(ready) at=3565n
meas tran rv1 find v(ready) at=3665n
meas tran rv6 find v(ready) at=8165n
meas tran hz0 find v(hit) at=3565n
meas tran hz6 find v(hit) at=8165n
let h1 = hv1 gt half
let h2 = hv2 gt half
let h3 = hv3 gt half
let h4 = hv4 gt half
let h5 = hv5 gt half
let h6 = hv6 gt half
let h7 = hv7 gt half
let h8 = hv8 gt half
let h9 = hv9 gt half
let h10 = hv10 gt half
let h11 = hv11 gt half
let h12 = hv12 gt half
let h13 = hv13 gt half
let wrong = h1 + (1 - h2) + (1 - h3) + h4 + (1 - h5) + (1 - h6) + (1 - h7) + (1 - h8) + (1 - h9) + (1 - h10) + (1 - h11) + h12 + (1 - h13)
let flag_errors = (rv0 gt half) + (rv1 lt half) + (rv6 gt half) + (hz0 gt half) + (hz6 gt half)
let wrong = wrong + flag_errors

* Change of NC - NR from the az release to just before each strobe, which is
* what the discriminator decides on, for the margins
let input_diff = v(xdut.nc) - v(xdut.nr)
meas tran m1 find input_diff at=3604.5n
meas tran z1 find input_diff at=3555.5n
meas tran m2 find input_diff at=3704.5n
meas tran z2 find input_diff at=3655.5n
meas tran m3 find input_diff at=3804.5n
meas tran z3 find input_diff at=3755.5n
meas tran m4 find input_diff at=3904.5n
meas tran z4 find input_diff at=3855.5n
meas tran m5 find input_diff at=4004.5n
meas tran z5 find input_diff at=3955.5n
meas tran m6 find input_diff at=4104.5n
meas tran z6 find input_diff at=4055.5n
meas tran m7 find input_diff at=4204.5n
meas tran z7 find input_diff at=4155.5n
meas tran m8 find input_diff at=4304.5n
meas tran z8 find input_diff at=4255.5n
meas tran m9 find input_diff at=4404.5n
meas tran z9 find input_diff at=4355.5n
meas tran m10 find input_diff at=4504.5n
meas tran z10 find input_diff at=4455.5n
meas tran m11 find input_diff at=4604.5n
meas tran z11 find input_diff at=4555.5n
meas tran m12 find input_diff at=4704.5n
meas tran z12 find input_diff at=4655.5n
meas tran m13 find input_diff at=8204.5n
meas tran z13 find input_diff at=8155.5n

* Gain on NC - NR from row 5 (360 e-, after the empty row 4) against row 4, for the
* charge that row 5's pulse really injects with its ramps
meas tran q_row5 integ i(v_charge) from=3965n to=3980n
let injected = q_row5 / 1.602e-19
let chain_gain = 1e6 * ((m5 - z5) - (m4 - z4)) / injected

* OUT at the end of restore after 16400 e- (row 10) against a quiet row (row 2)
meas tran out_quiet find v(xdut.out) at=3624.8n
meas tran out_after_big find v(xdut.out) at=4424.8n
let restore_error = 1e3 * abs(out_after_big - out_quiet)

meas tran iavg avg i(v_vdd) from=3515n to=4715n
let ivdd = -iavg * 1e6

echo "hit_row1_0e = $&h1"
echo "hit_row2_360e = $&h2"
echo "hit_row3_1640e = $&h3"
echo "hit_row4_0e = $&h4"
echo "hit_row5_360e = $&h5"
echo "hit_row6_1640e = $&h6"
echo "hit_row7_360e = $&h7"
echo "hit_row8_360e = $&h8"
echo "hit_row9_16400e = $&h9"
echo "hit_row10_360e = $&h10"
echo "hit_row11_1640e = $&h11"
echo "hit_row12_0e = $&h12"
echo "hit_row1_wake2_360e = $&h13"
let margin1 = 1e3 * (m1 - z1)
let margin2 = 1e3 * (m2 - z2)
let margin3 = 1e3 * (m3 - z3)
let margin4 = 1e3 * (m4 - z4)
let margin5 = 1e3 * (m5 - z5)
let margin6 = 1e3 * (m6 - z6)
let margin7 = 1e3 * (m7 - z7)
let margin8 = 1e3 * (m8 - z8)
let margin9 = 1e3 * (m9 - z9)
let margin10 = 1e3 * (m10 - z10)
let margin11 = 1e3 * (m11 - z11)
let margin12 = 1e3 * (m12 - z12)
let margin13 = 1e3 * (m13 - z13)
echo "input_mv_row1_0e = $&margin1"
echo "input_mv_row2_360e = $&margin2"
echo "input_mv_row3_1640e = $&margin3"
echo "input_mv_row4_0e = $&margin4"
echo "input_mv_row5_360e = $&margin5"
echo "input_mv_row6_1640e = $&margin6"
echo "input_mv_row7_360e = $&margin7"
echo "input_mv_row8_360e = $&margin8"
echo "input_mv_row9_16400e = $&margin9"
echo "input_mv_row10_360e = $&margin10"
echo "input_mv_row11_1640e = $&margin11"
echo "input_mv_row12_0e = $&margin12"
echo "input_mv_row1_wake2_360e = $&margin13"
echo "injected_e = $&injected"
echo "chain_gain_uv_per_e = $&chain_gain"
echo "restore_error_mv = $&restore_error"
echo "flag_errors = $&flag_errors"
echo "wrong_decisions = $&wrong"
echo "wakeup_us = $&wakeup"
echo "ivdd_avg_ua = $&ivdd"
.endc

.end
