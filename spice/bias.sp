* PopHit bias: reference mirror, PMOS lines for the preamplifier and discriminator, VFB, VBPO and VREF

.subckt pophit_bias VDD VSS IBIAS EN EN_B VREF VBN VBP VBPC VFB VBPL VBPO

* reference diode, 2/2 um by the shared mirror convention
* The pin reaches the diode through a series switch, wide so it drops a few mV at 1 uA.
* In power-down the source is off and both the pin and VBN are parked at VSS.
XMin IBIAS EN VBN VSS sg13_lv_nmos w=1u l=0.13u
XMref VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u
XMpark IBIAS EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMoffn VBN EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCvbn VBN VSS cap_cmim w=10u l=10u

* VBP, 1 uA, shared by the discriminator
* Every branch has a minimum-length cut on EN or EN_B, because the long mirror
* devices leak too much at ff_hot with their gates at the rail. VBP has no cascode:
* VFB, the cascode gate of the lines below, is made from VBP, and a cascode on VFB
* here would give the bias a second, dead operating point.
XMpd VBP VBP VDD VDD sg13_lv_pmos w=4u l=2u
XMpc1 VBP EN np1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMpn1 np1 VBN VSS VSS sg13_lv_nmos w=2u l=2u
XMoffp VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCvbp VDD VBP cap_cmim w=8u l=8u

* VBPL, 1 uA, the preamplifier load alone
* The preamplifier turns a change dI of its load current into dI x 0.5 Mohm at OUT,
* so this line has its own diode, away from the discriminator's kicks on VBP, a large
* capacitor to VDD, and a mirror cascoded on VFB so that its drain, which follows VDD,
* barely moves the current. The cut sits in the drain, where its drop does not matter.
* Both are kept small (shared drain, 0.3 um cut) because their junctions to VSS
* couple a supply step into VBPL.
* The diode is one of the load's 1/4 um fingers, deep in strong inversion, so the noise
* that the diode and its mirror put on the line stays small at the load.
XMld VBPL VBPL VDD VDD sg13_lv_pmos w=1u l=4u
XMlc1 VBPL EN nl2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMlk nl2 VFB nl1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMln1 nl1 VBN VSS VSS sg13_lv_nmos w=2u l=2u
XMoffl VBPL EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCvbpl VDD VBPL cap_cmim w=24u l=24u

* VBPC, cascode gate, 0.5 uA into a narrow diode, cascoded like VBPL
* Vsg near 0.77 V at ss_cold leaves about 0.22 V across the strong-inversion load,
* just above its saturation voltage.
XMcd VBPC VBPC VDD VDD sg13_lv_pmos w=0.15u l=3u
XMcc1 VBPC EN nc2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMck nc2 VFB nc1 VSS sg13_lv_nmos w=2u l=0.5u
XMcn1 nc1 VBN VSS VSS sg13_lv_nmos w=1u l=2u
XMoffc VBPC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCvbpc VDD VBPC cap_cmim w=20u l=20u

* VFB, the feedback gate's level in k = 1, a replica of the preamplifier input at 1.5 uA
* At 0.36/2 um the replica is estimated to sit 3 to 4 mV from the restore level of IN and
* OUT at every corner, so the gate's step from VFB to OUT at the start of hold is small.
* A replica with the input device's length moved 36 mV between ss_cold and ff_hot.
XMfp nf1 VBP VDD VDD sg13_lv_pmos w=6u l=2u
XMfc VFB EN_B nf1 VDD sg13_lv_pmos w=0.5u l=0.13u
XMfd VFB VFB VSS VSS sg13_lv_nmos w=0.36u l=2u
XMofff VFB EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCvfb VFB VSS cap_cmim w=12u l=12u

* VBPO, output clamp gate, 15 to 32 nA through a replica of the clamp
* The replica hangs from VFB, which sits at OUT's restore level, so the clamp's gate
* follows OUT's operating point rather than VDD, and at that point the clamp carries
* a fixed share of the replica's current at every corner and supply. The replica is
* four times the clamp's width in a well on its source, and the clamp's well is on
* VDD, whose body effect takes the share down to 0.02 to 0.4 nA. A gate set from
* VDD, as VBPC is, leaves the clamp on at OUT's level at 1.08 V and 85 C.
XMor VBPO VBPO VFB VFB sg13_lv_pmos w=32u l=0.3u ng=8
XMoc VBPO EN no1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMon no1 VBN VSS VSS sg13_lv_nmos w=0.15u l=20u
XMoffo VBPO EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCvbpo VBPO VSS cap_cmim w=8u l=8u

* VREF, 1 uA into a diode, 0.34 V at tt (0.27 to 0.41 V over the corners)
* 100 fF holds it against the clamp kicks and lets it settle, NC and NR included, in 0.4 us.
XMrp nr1 VBP VDD VDD sg13_lv_pmos w=4u l=2u
XMrc VREF EN_B nr1 VDD sg13_lv_pmos w=0.5u l=0.13u
XMrd VREF VREF VSS VSS sg13_lv_nmos w=0.7u l=1u
XMoffr VREF EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCvref VREF VSS cap_cmim w=8u l=8u

.ends pophit_bias
