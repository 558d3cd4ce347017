* charge-sensitive amplifier
.subckt csa IN OUT VREF VBIN VBCN VBCP VBFB VDD VSS

* input branch
* 4 uA, weak inversion for gm/Id
xinput fold IN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1
* 5 uA, long to keep its noise current below the input device's
xsource fold VBIN VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* folded cascode and output sink
xcascode OUT VBCP fold VDD sg13_lv_pmos w=4u l=0.5u ng=1
* 1 uA self-cascode sink, a copy of the VBCN stack in the bias cell
xsinktop OUT VBCN sinkmid VSS sg13_lv_nmos w=1u l=1u ng=1
xsinkbottom sinkmid VBCN VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* feedback capacitor
* 6.8 fF, top plate on IN. The discharge during the rise takes about 10% of
* the peak, so Cf sits below 8 fF to keep the gain near 18 uV/e.
xfeedback IN OUT cap_cmim w=2.07u l=2.07u

* discharge pair, tail of two 8.3 nA units
* The units run narrow and long, out of weak inversion, because their noise
* lands on IN and falls with gm/Id.
xtail1 tail VBFB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
xtail2 tail VBFB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
* low gm/Id sets a return time constant near 100 ns
xpairout VSS OUT tail VDD sg13_lv_pmos w=0.15u l=3u ng=1
xpairref IN VREF tail VDD sg13_lv_pmos w=0.15u l=3u ng=1

* half-tail sink on IN
* The port list carries no nMOS bias for this sink, so one tail unit feeds a
* local diode and the sink mirrors it 1:1. The sink then tracks the tail.
xhalf halfdiode VBFB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
* 10 um long so the diode stays above 4 UT at ff and 85 C
xhalfdiode halfdiode halfdiode VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
xhalfsink IN halfdiode VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
* The capacitor filters the unit and diode noise above a few hundred kHz,
* which would otherwise triple the shot noise of the sink on IN. A MOS gate
* leaks about 1 nA here, so the capacitor is a 150 fF MIM.
xhalfcap halfdiode VSS cap_cmim w=9.9u l=9.9u

.ends csa
