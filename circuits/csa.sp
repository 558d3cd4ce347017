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
* The pair runs in weak inversion and the sink takes one third of the tail, so
* the sink current that must match is small against the pair's gm.
xtail1 tail VBFB VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
xtail2 tail VBFB VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
xtail3 tail VBFB VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
* The VREF-side device is kept narrow, because its source capacitance on the
* tail node slows the discharge loop. Width ratio 2:1 for the one-third split.
xpairout VSS OUT tail VDD sg13_lv_pmos w=4u l=1.5u ng=1
xpairref IN VREF tail VDD sg13_lv_pmos w=2u l=1.5u ng=1

* one-unit sink on IN
* Two tail units feed a local two-device diode, so the sink mirrors it 1:2 and
* tracks the tail. The capacitor filters the unit and diode noise. The mirror
* devices stay at 5 um2, because the gate tunnelling current of a larger gate
* on IN adds shot noise (25 um2 gave 165 e at ff_hot).
xhalf1 halfdiode VBFB VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
xhalf2 halfdiode VBFB VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1
xhalfdiode1 halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xhalfdiode2 halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xhalfsink IN halfdiode VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
xhalfcap halfdiode VSS cap_cmim w=9.9u l=9.9u

.ends csa
