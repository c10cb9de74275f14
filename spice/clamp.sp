* PopHit clamp: baseline storage, threshold injection and reference side

.subckt pophit_clamp VSS OUT NC NR VTH VREF CLAMP CLAMP_B THR THR_B

* coupling and threshold capacitors, top plates on the floating NC and NR
XCcl NC OUT cap_cmim w=8.11u l=8.11u
XCt NC NT cap_cmim w=2.48u l=2.48u

* reference side, C_CL plus C_T in one plate so NR matches NC
* About 6 fF of it sits in the discriminator core as NR's capacitor to VDD,
* so this plate is that much smaller than C_CL plus C_T.
XCr NR VSS cap_cmim w=8.25u l=8.25u

* clamp switches to VREF
* L = 0.3 um lowers the threshold, so the switch still gives about 16 kohm at ss_cold
* with VREF near 0.4 V. The half-width dummies on CLAMP_B take back most of its charge.
XMcn NC CLAMP VREF VSS sg13_lv_nmos w=0.3u l=0.3u
XMcr NR CLAMP VREF VSS sg13_lv_nmos w=0.3u l=0.3u
XMdn NC CLAMP_B NC VSS sg13_lv_nmos w=0.15u l=0.3u
XMdr NR CLAMP_B NR VSS sg13_lv_nmos w=0.15u l=0.3u

* threshold switches on NT, minimum size because VTH and VSS leave them 0.8 V of drive
XMtv NT THR_B VTH VSS sg13_lv_nmos w=0.3u l=0.13u
XMts NT THR VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire estimate
Cw_nc NC VSS 2f
* wire estimate
Cw_nr NR VSS 2f
* wire estimate
Cw_nt NT VSS 1f

.ends pophit_clamp
