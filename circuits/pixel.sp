* raitune analog pixel
.subckt pixel IN VREF VTHR VTPH VTPL TP TEN T0 T1 T2 HIT VBIN VBCN VBCP VBFB VBD VBDS VDD VSS

* signal chain
xcsa IN OUT VREF VBIN VBCN VBCP VBFB VDD VSS csa
xinjector IN TP TEN VTPH VTPL VDD VSS injector
xdisc OUT VTHR TRIMA TRIMB HIT VBD VDD VSS disc
xtrimdac T0 T1 T2 TRIMA TRIMB VBDS VDD VSS trimdac

* estimated wire loads, dropped once the pixel is drawn
cwire_in IN VSS 15f
cwire_out OUT VSS 5f
cwire_thr VTHR VSS 10f
cwire_hit HIT VSS 30f
.ends pixel
