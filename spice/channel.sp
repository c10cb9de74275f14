* PopHit pixel channel

.subckt pophit_channel VDD VSS IN IBIAS VTH BIAS_EN_D PRE_D RESTORE_D HOLD_D CLAMP_D AZ_D THR_D STROBE_D DEC

x_bias VDD VSS IBIAS en en_b vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
x_preamp VDD VSS IN out pre pre_b en en_b vbn vbp vbpc vfb vbpl vbpo out restore restore_b wake wake_b pophit_preamp
x_clamp VSS out nc nr VTH vref clamp clamp_b thr thr_b pophit_clamp
x_disc VDD VSS nc nr o2p o2n az az_b vbn vbp en en_b restore pophit_disc_core
x_latch VDD VSS o2p o2n strobe strobe_b DEC en_b pophit_latch
x_drivers VDD VSS BIAS_EN_D PRE_D RESTORE_D HOLD_D CLAMP_D AZ_D THR_D STROBE_D
+ en en_b pre pre_b restore restore_b wake wake_b clamp clamp_b az az_b thr thr_b strobe strobe_b pophit_drivers

* wire estimate: phase nets run the height of the channel
Cw_en en VSS 15f
Cw_en_b en_b VSS 15f
Cw_pre pre VSS 15f
Cw_pre_b pre_b VSS 15f
Cw_restore restore VSS 15f
Cw_restore_b restore_b VSS 15f
Cw_wake wake VSS 15f
Cw_wake_b wake_b VSS 15f
Cw_clamp clamp VSS 15f
Cw_clamp_b clamp_b VSS 15f
Cw_az az VSS 15f
Cw_az_b az_b VSS 15f
Cw_thr thr VSS 15f
Cw_thr_b thr_b VSS 15f
Cw_strobe strobe VSS 15f
Cw_strobe_b strobe_b VSS 15f

* wire estimate: bias lines
Cw_vbn vbn VSS 10f
Cw_vbp vbp VDD 10f
Cw_vbpc vbpc VDD 5f
Cw_vbpl vbpl VDD 5f
Cw_vfb vfb VSS 5f
Cw_vbpo vbpo VSS 5f

.ends pophit_channel
