* Two-stage discriminator
.subckt disc INP INN TRIMA TRIMB HIT VBD VDD VSS

* tail, 1 uA
xtail tail VBD VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* input pair in ABBA halves, well tied to the tail node
* W/L of 100 keeps Vsg low for the top of the input window at ss and -20 C, and 20 um per side keeps INP near 15 fF
xpa1 TRIMB INP tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpb1 TRIMA INN tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpb2 TRIMA INN tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpa2 TRIMB INP tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpa3 TRIMB INP tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpb3 TRIMA INN tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpb4 TRIMA INN tail tail sg13_lv_pmos w=5u l=0.2u ng=4
xpa4 TRIMB INP tail tail sg13_lv_pmos w=5u l=0.2u ng=4

* mirror load
* long for matching, wide enough that TRIMA trips low and slews less from ground
xlb TRIMB TRIMB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xla TRIMA TRIMB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* gain stage, 1 uA
* small gate, because TRIMA slews at only gm times the overdrive
xgain stage TRIMA VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1
xload stage VBD VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* output inverter
xhp HIT stage VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xhn HIT stage VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
