* pixel, extracted, with HIT and IN apart
.subckt pixel IN VREF HIT VDD VSS
X0 HIT stage VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 HIT VSS 1.5272e-15
Cw1 IN VSS 5.7e-15
Cw2 HIT VDD 1.3e-15
.ends pixel
