* PopHit preamplifier: common source with a switched PMOS feedback that restores it every row

.subckt pophit_preamp VDD VSS IN OUT PRE PRE_B EN EN_B VBN VBP VBPC VFB VBPL VBPO FB RESTORE RESTORE_B WAKE WAKE_B

* cascoded load, 5 uA
* The load is five 1/4 um fingers like the VBPL diode, deep in strong inversion
* (gm/ID near 6 against the input device's 8), so its current noise stays below the
* input device's. Fingers of the diode's width hold the mirror ratio. The cascode is
* 5/0.3 um, so its gate charge moves VBPC little when OUT swings.
* The power-down cut sits under the load, not at its source, because a drop there
* would change with VDD and move the load current.
XMload nb VBPL VDD VDD sg13_lv_pmos w=5u l=4u ng=5
XMcut nb2 EN_B nb VDD sg13_lv_pmos w=2u l=0.13u
XMcas OUT VBPC nb2 VDD sg13_lv_pmos w=5u l=0.3u

* input device, gm/ID near 8 for 40 uS with a 4 fF gate and A_v about 30
XMin OUT IN VSS VSS sg13_lv_nmos w=0.6u l=1u

* output clamp, gate on VBPO, in the load's well
* A saturating hit would take OUT to VDD, where the load and its cascode leave
* saturation and kick VBPL and VBPC enough to move the next rows' operating point.
* The clamp takes the load current instead, 0.26 to 0.30 V above OUT's operating
* point at -20 C and 0.32 to 0.37 V above it at 85 C, and carries under 0.4 nA at
* that point. Its width also sets OUT's band: at 4 um the front end's noise over
* the window was 4% higher and the first row drifted 1.15 mV at ff_hot.
XMclp OUT VBPO VSS VDD sg13_lv_pmos w=8u l=0.3u

* feedback PMOS, in its own N-well on FB
* Its gate fg is on VSS in restore (the second half of k = 9 and k = 0), on VFB in
* k = 1 and on FB in hold (k = 2 until restore). At 0.45/0.3 um it gives about
* 140 kohm in restore at ss_cold and about 250 pA at Vsg = 0 at ff_hot. FB is OUT
* in the channel; the loops testbench opens the loop there.
XMfb IN fg FB FB sg13_lv_pmos w=0.45u l=0.3u

* dummy on IN, in its own small well on VFB
* Its gate moves the other way at the end of restore, so its channel takes back
* the charge that the feedback channel releases into IN. In the FB well its two
* diffusions and its channel sat between IN and OUT, where the Miller factor made
* them about 0.3 fF of C_f. VFB is the quiet replica of IN's restore level, so they
* now load C_IN, and the gate-to-well charge still goes to a bias node, not to IN.
* The width sets its overlap charge, which is the same at every corner, and the
* length its channel charge, which is nearly gone at ss_cold. 0.21/0.32 um puts
* the pedestal near +0.5 mV at ff_hot, +1 mV at ss_cold and -4 mV at tt. A width
* step of 0.03 um moves it by about 16 mV, a length step of 0.005 um by about 1 mV.
XMdum IN dg IN VFB sg13_lv_pmos w=0.21u l=0.32u

* feedback gate switches
* The pull-up runs from FB, so the gate never sits above OUT and nothing over IN
* is driven from VDD. Its PMOS and the dummy's share the FB well. In k = 1 and in
* wake-up the VFB switch charges the gate from the bias line rather than from OUT,
* and XMgk takes back that switch's charge when it opens at the start of hold.
XMgp fg RESTORE FB FB sg13_lv_pmos w=0.15u l=0.3u
XMgn fg RESTORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMgv fg WAKE VFB VSS sg13_lv_nmos w=0.3u l=0.13u
XMgk fg WAKE_B fg VSS sg13_lv_nmos w=0.15u l=0.13u

* dummy gate: FB during restore, VSS otherwise
* The long pull-down makes the dummy turn on about a nanosecond after fg has
* risen, so it takes its charge once the feedback PMOS is off.
XMdp dg RESTORE_B FB FB sg13_lv_pmos w=0.3u l=0.3u
XMdn dg RESTORE_B VSS VSS sg13_lv_nmos w=0.15u l=2u

* power-down and wake-up reset
* Minimum width for little charge on IN at the pre fall, and 0.3 um long so that it
* still conducts at ss_cold with IN near 0.5 V.
XMrst IN PRE FB VSS sg13_lv_nmos w=0.15u l=0.3u

.ends pophit_preamp
