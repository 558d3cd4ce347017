* pixel, extracted, cut short in a capacitor value
.subckt pixel IN VREF HIT VDD VSS
Cw0 HIT VSS 1.5272e-15
Cw1 HIT IN 1.2e-1x7
.ends pixel
