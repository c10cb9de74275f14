* discriminator core as extracted: C1 in units, dummies on VSS, one C1- unit left out
.subckt pophit_disc_core VDD VSS INP INN O2P O2N AZ AZ_B VBN VBP EN EN_B
X1 VSS VSS cap_cmim l=2.85u w=2.85u
X6 i2p o1p cap_cmim l=2.85u w=2.85u
X7 i2p o1p cap_cmim l=2.85u w=2.85u
X8 i2n o1n cap_cmim l=2.85u w=2.85u
X9 o1p i2p cap_cmim l=2.85u w=2.85u
X12 i2n o1n cap_cmim l=2.85u w=2.85u
X13 i2p o1p cap_cmim l=2.85u w=2.85u
X14 o1n i2n cap_cmim l=2.85u w=2.85u
X37 INN VDD cap_cmim l=2u w=2u
.ends pophit_disc_core
