* test-charge injector
.subckt injector IN TP TEN VTPH VTPL VDD VSS

* gate TP with TEN
xnandtp nandmid TP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnandten fire_n TEN nandmid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnandptp fire_n TP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xnandpten fire_n TEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xinvn fire fire_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvp fire fire_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* hold switch to VTPH
xholdn TPN fire_n VTPH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xholdp TPN fire VTPH VDD sg13_lv_pmos w=1u l=0.13u ng=1

* step switch to VTPL
xstepn TPN fire VTPL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xstepp TPN fire_n VTPL VDD sg13_lv_pmos w=1u l=0.13u ng=1

* test capacitor, 14.9 fF, top plate on IN
xtest IN TPN cap_cmim w=3.1u l=3.1u

.ends injector
