* Three-bit trim DAC
.subckt trimdac T0 T1 T2 TRIMA TRIMB VBDS VDD VSS

* control inverters
xi0p T0B T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi0n T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p T1B T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi1n T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p T2B T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 0, one unit
* The units are copies of the 1/4 um VBDS reference, about 55 nA, because these
* long devices follow their drain voltage and length strongly. Over the
* Widlar-set gm the LSB is about 3.5 mV at every corner. In electrons it is
* largest at ss_cold, where its quantization sets the residual, and smallest at
* ff_hot, where it must still span six sigma.
* the code units sink from TRIMA, the output side of the first stage, so a higher code raises the threshold
xu0 d0 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xs0a TRIMA T0 d0 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
xs0d VDD T0B d0 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* bit 1, two units
xu1a d1 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xu1b d1 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xs1a TRIMA T1 d1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
xs1d VDD T1B d1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* bit 2, four units
xu2a d2 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xu2b d2 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xu2c d2 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xu2d d2 VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xs2a TRIMA T2 d2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
xs2d VDD T2B d2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1

* pedestal of 3.5 units
* the half unit is two units in series, and the always-on switch matches the drain voltage of the code units
xp1 dp VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xp2 dp VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xp3 dp VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xph1 dp VBDS half VSS sg13_lv_nmos w=1u l=4u ng=1
xph2 half VBDS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xsp TRIMB VDD dp VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
.ends
