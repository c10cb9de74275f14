* PopHit discriminator core: stage 1, C1 pair, stage 2 and its auto-zero switches

.subckt pophit_disc_core VDD VSS INP INN O2P O2N AZ AZ_B VBN VBP EN EN_B EQ

* stage 1, output offset storage on C1
xs1 VDD VSS INP INN o1p o1n VBN VBP EN_B pophit_stage1

* stage 1 output equalizer, on during restore
* A saturating hit pulls one output to VSS, and it climbs back too slowly
* through its bleed for the next row, so the two outputs are shorted in restore.
XMeq o1p EQ o1n VSS sg13_lv_nmos w=0.3u l=0.13u

* C1+ and C1-, about 50 fF each
* top plate on the stage 2 side, where the node floats during compare
* Each is drawn as four 2.85 um units of the same total area in a common-centroid
* array, with a ring of dummy units on VSS. LVS merges the units and drops the dummies.
XC1p i2p o1p cap_cmim w=5.7u l=5.7u
XC1n i2n o1n cap_cmim w=5.7u l=5.7u

* supply share of NR
* A VDD step reaches NC through the preamplifier load and C_CL, and 30 ns later
* NC is still up to 9% of the step above NR (ss_cold). 6.3 fF from NR to VDD
* (6% of C_NC) gives NR a similar share, so most of the step is common mode here.
XCrs INN VDD cap_cmim w=2u l=2u

* stage 2, input offset storage
xs2 VDD VSS i2p i2n O2P O2N VBN VBP EN pophit_stage2

* auto-zero switches, O2P to I2N and O2N to I2P
* Transmission gates because O2 sits near mid-rail. Small devices keep the
* injection at az release low, and the PMOS does most of the conduction.
XMazn1 i2n AZ O2P VSS sg13_lv_nmos w=0.3u l=0.13u
XMazp1 i2n AZ_B O2P VDD sg13_lv_pmos w=0.6u l=0.13u
XMazn2 i2p AZ O2N VSS sg13_lv_nmos w=0.3u l=0.13u
XMazp2 i2p AZ_B O2N VDD sg13_lv_pmos w=0.6u l=0.13u

.ends pophit_disc_core
