* PopHit discriminator stage 2: NMOS pair with diode loads and bleeds

.subckt pophit_stage2 VDD VSS INP INN OUTP OUTN VBN VBP EN

* power-down cut at minimum length, wide enough to drop only a few mV
XMcut ns EN VSS VSS sg13_lv_nmos w=2u l=0.13u

* tail, 4 uA as four unit fingers of the VBN diode
XMtail tail VBN ns VSS sg13_lv_nmos w=8u l=2u ng=4

* input pair, 2 uA each near gm/ID 20, L 1 um for matching and a low threshold
* INP drives the OUTN side, so OUTP rises with INP
* Drawn as four fingers each, common centroid, between dummy fingers shorted to tail.
XMinp OUTN INP tail VSS sg13_lv_nmos w=3u l=1u ng=4
XMinn OUTP INN tail VSS sg13_lv_nmos w=3u l=1u ng=4

* diode loads, about 0.5 uA each, narrow for a gain near 5 with room for the tail at ss_cold
XMldp OUTP OUTP VDD VDD sg13_lv_pmos w=1u l=2u
XMldn OUTN OUTN VDD VDD sg13_lv_pmos w=1u l=2u

* bleeds, 1.5 uA each from VBP as two 3 um fingers
XMblp OUTP VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=2
XMbln OUTN VBP VDD VDD sg13_lv_pmos w=6u l=2u ng=2

.ends pophit_stage2
