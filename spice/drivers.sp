* PopHit phase drivers

.subckt pophit_drivers VDD VSS BIAS_EN_D PRE_D RESTORE_D HOLD_D CLAMP_D AZ_D THR_D STROBE_D
+ EN EN_B PRE PRE_B RESTORE RESTORE_B WAKE WAKE_B CLAMP CLAMP_B AZ AZ_B THR THR_B STROBE STROBE_B

* The complement is one inverter from the input and the true phase two, so the
* true phase lags by one small inverter (about 70 ps). THR is the exception below.

* en
XMN_en_b EN_B BIAS_EN_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_en_b EN_B BIAS_EN_D VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_en_n en_n BIAS_EN_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_en_n en_n BIAS_EN_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_en EN en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_en EN en_n VDD VDD sg13_lv_pmos w=1u l=0.13u

* pre
XMN_pre_b PRE_B PRE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_pre_b PRE_B PRE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_pre_n pre_n PRE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_pre_n pre_n PRE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_pre PRE pre_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_pre PRE pre_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* restore
XMN_restore_b RESTORE_B RESTORE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_restore_b RESTORE_B RESTORE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_restore_n restore_n RESTORE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_restore_n restore_n RESTORE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_restore RESTORE restore_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_restore RESTORE restore_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* wake, high while neither restore nor hold is, as a NOR of the two
XMN_wake_r WAKE RESTORE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_wake_h WAKE HOLD_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_wake_r wake_p RESTORE_D VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP_wake_h WAKE HOLD_D wake_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_wake_b WAKE_B WAKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_wake_b WAKE_B WAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* clamp
XMN_clamp_b CLAMP_B CLAMP_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_clamp_b CLAMP_B CLAMP_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_clamp_n clamp_n CLAMP_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_clamp_n clamp_n CLAMP_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_clamp CLAMP clamp_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_clamp CLAMP clamp_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* az
XMN_az_b AZ_B AZ_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_az_b AZ_B AZ_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_az_n az_n AZ_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_az_n az_n AZ_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_az AZ az_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_az AZ az_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* thr, break before make
* THR and THR_B drive the two threshold switches on NT, which would short VTH to VSS
* if both conducted. Each side is a NOR gated by the other side's output and buffered
* by two inverters, so a side rises only once the other has fallen below the NOR's
* threshold, and then three gates later.
XMN_thr_n thr_n THR_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_n thr_n THR_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u

XMN_thr_set_d thr_set thr_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_thr_set_b thr_set THR_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_set_d thr_set_p thr_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP_thr_set_b thr_set THR_B thr_set_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_thr_buf thr_buf thr_set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_buf thr_buf thr_set VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_thr THR thr_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr THR thr_buf VDD VDD sg13_lv_pmos w=0.6u l=0.13u

XMN_thr_b_set_d thr_b_set THR_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_thr_b_set_t thr_b_set THR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_b_set_d thr_b_set_p THR_D VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP_thr_b_set_t thr_b_set THR thr_b_set_p VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_thr_b_buf thr_b_buf thr_b_set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_b_buf thr_b_buf thr_b_set VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_thr_b THR_B thr_b_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_thr_b THR_B thr_b_buf VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* strobe
XMN_strobe_b STROBE_B STROBE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_strobe_b STROBE_B STROBE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_strobe_n strobe_n STROBE_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_strobe_n strobe_n STROBE_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_strobe STROBE strobe_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_strobe STROBE strobe_n VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends pophit_drivers
