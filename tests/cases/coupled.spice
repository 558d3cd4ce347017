* pixel, extracted, with two capacitors from HIT to IN
.subckt other IN HIT
C9 HIT IN 5f
.ends other
.subckt pixel IN VREF HIT VDD VSS
X0 HIT stage VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 HIT IN 0.12f
Cw1 IN HIT 3e-17
Cw2 HIT VSS 1.5272e-15
Cw3 IN VSS
+ 5.7e-15
Cw4 IN xcsa_hit 0.4f
.ends pixel
