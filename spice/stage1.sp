* PopHit discriminator stage 1: PMOS pair with diode loads and bleeds

.subckt pophit_stage1 VDD VSS INP INN OUTP OUTN VBN VBP EN_B

* power-down cut at minimum length, so it leaks little when EN_B is high,
* and wide enough to drop only a few mV at 4 uA
XMcut ns EN_B VDD VDD sg13_lv_pmos w=2u l=0.13u

* tail, 4 uA as four unit fingers of the VBP diode
* Unit-width fingers keep the ratio to the reference within 1% at every
* corner, where one wide device runs 10 to 20% off through the width effect.
XMtail tail VBP ns VDD sg13_lv_pmos w=16u l=2u ng=4

* input pair, 2 uA each near gm/ID 20, short enough to keep NC's load small
* The pair's well sits on the tail, not on VDD, so that the gate-to-well
* capacitance does not couple a supply step into NC and NR.
* INP drives the OUTN side, so OUTP rises with INP.
* Drawn as four fingers each, common centroid, between dummy fingers shorted to tail.
XMinp OUTN INP tail tail sg13_lv_pmos w=5u l=0.5u ng=4
XMinn OUTP INN tail tail sg13_lv_pmos w=5u l=0.5u ng=4

* diode loads, about 0.5 uA each, long and narrow for a low gm/ID and a gain above 4
XMldp OUTP OUTP VSS VSS sg13_lv_nmos w=0.4u l=4u
XMldn OUTN OUTN VSS VSS sg13_lv_nmos w=0.4u l=4u

* bleeds, 1.5 uA each from VBN as two 1.5 um fingers
XMblp OUTP VBN VSS VSS sg13_lv_nmos w=3u l=2u ng=2
XMbln OUTN VBN VSS VSS sg13_lv_nmos w=3u l=2u ng=2

.ends pophit_stage1
