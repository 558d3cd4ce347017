* pixel schematic, without wiring capacitance
.subckt pixel IN VREF HIT VDD VSS
X0 HIT stage VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 IN OUT cap_cmim w=2.07u l=2.07u
.ends pixel
