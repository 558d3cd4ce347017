* Two-stage discriminator
.subckt disc INP INN TRIMA TRIMB HIT VBD VDD VSS

* tail, 0.9 to 1.6 uA from the Widlar reference
xtail tail VBD VDD VDD sg13_lv_pmos w=16u l=1u ng=2

* input pair in ABBA halves, well tied to the tail node
* 13 um2 a side sets the offset. The channel is long rather than wide, because
* the drains load TRIMA, whose slewing sets the delay, and W/L of 20 a side
* still keeps the pair near weak inversion.
xpa1 TRIMB INP tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpb1 TRIMA INN tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpb2 TRIMA INN tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpa2 TRIMB INP tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpa3 TRIMB INP tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpb3 TRIMA INN tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpb4 TRIMA INN tail tail sg13_lv_pmos w=4u l=0.8u ng=2
xpa4 TRIMB INP tail tail sg13_lv_pmos w=4u l=0.8u ng=2

* mirror load
* long for matching, because the load's offset reaches the input scaled by its gm over the pair's
xlb TRIMB TRIMB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xla TRIMA TRIMB VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* gain stage, the tail current
* small gate, because TRIMA slews at only gm times the overdrive
xgain stage TRIMA VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
xload stage VBD VDD VDD sg13_lv_pmos w=16u l=1u ng=2

* output inverter
xhp HIT stage VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xhn HIT stage VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
