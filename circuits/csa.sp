* charge-sensitive amplifier
.subckt csa IN OUT VREF VBIN VBCN VBCP VBFB VDD VSS

* input branch
* 6 uA, weak inversion for gm/Id
xinput fold IN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1
* 7 uA, long to keep its noise current below the input device's
xsource fold VBIN VDD VDD sg13_lv_pmos w=1.4u l=2u ng=1

* folded cascode and output sink
xcascode OUT VBCP fold VDD sg13_lv_pmos w=4u l=0.5u ng=1
* 1 uA self-cascode sink, a copy of the VBCN stack in the bias cell
xsinktop OUT VBCN sinkmid VSS sg13_lv_nmos w=1u l=1u ng=1
xsinkbottom sinkmid VBCN VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* feedback capacitor
* 6.8 fF, top plate on IN. The discharge during the rise takes about 10% of
* the peak, so Cf sits below 8 fF to keep the gain near 18 uV/e.
xfeedback IN OUT cap_cmim w=2.07u l=2.07u

* discharge pair, tail of three 3.3 nA units
* The pair runs in weak inversion and the sink takes two ninths of the tail,
* so the sink's noise and mismatch are small against the pair's gm. The units
* are short and narrow, because the induced gate noise of a large gate at a few
* nA reached IN through the tail node.
xtail1 tail VBFB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
xtail2 tail VBFB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
xtail3 tail VBFB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
* Width ratio near 4:1 for the split. The VREF-side device stays under 3 um2,
* because its source capacitance on the tail node slows the discharge loop.
xpairout VSS OUT tail VDD sg13_lv_pmos w=4u l=1.5u ng=1
xpairref IN VREF tail VDD sg13_lv_pmos w=1.4u l=2u ng=1

* two-unit sink on IN
* Two tail units feed a local three-device diode, so the sink mirrors it 1:3.
* The capacitor filters the unit and diode noise. The mirror stays at 4.5 um2,
* because the gate noise of a larger gate on IN outweighs its better matching.
xhalf1 halfdiode VBFB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
xhalf2 halfdiode VBFB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
xhalfdiode1 halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1
xhalfdiode2 halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1
xhalfdiode3 halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1
xhalfsink IN halfdiode VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1
xhalfcap halfdiode VSS cap_cmim w=9.9u l=9.9u

.ends csa
