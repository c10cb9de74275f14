* Sequencer in Icarus through d_cosim, with standard-cell-like edges and drive
* The bench must link build/rtl/sequencer.vvp into its run folder before the
* transient, because d_cosim opens sim_args relative to the working directory.

.model seq_vlog d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]

* XSPICE bridges default to 1 ns edges, so every delay is set here.
.model seq_in adc_bridge(in_low={0.5*vddd-1m} in_high={0.5*vddd+1m} rise_delay=20p fall_delay=20p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=120p t_fall=120p)

.subckt sequencer_cosim CLK PD DEC BIAS_EN_D PRE_D RESTORE_D HOLD_D CLAMP_D AZ_D THR_D STROBE_D HIT READY
a_in [CLK PD DEC] [clk_d pd_d dec_d] seq_in
a_seq [clk_d pd_d dec_d] [bias_en_q pre_q restore_q hold_q clamp_q az_q thr_q strobe_q hit_q ready_q] seq_vlog
a_out [bias_en_q pre_q restore_q hold_q clamp_q az_q thr_q strobe_q hit_q ready_q]
+ [bias_en_a pre_a restore_a hold_a clamp_a az_a thr_a strobe_a hit_a ready_a] seq_out

* output resistance of a small standard cell
R_bias_en bias_en_a BIAS_EN_D 3k
R_pre pre_a PRE_D 3k
R_restore restore_a RESTORE_D 3k
R_hold hold_a HOLD_D 3k
R_clamp clamp_a CLAMP_D 3k
R_az az_a AZ_D 3k
R_thr thr_a THR_D 3k
R_strobe strobe_a STROBE_D 3k
R_hit hit_a HIT 3k
R_ready ready_a READY 3k
.ends sequencer_cosim
