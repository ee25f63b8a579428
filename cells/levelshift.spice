.subckt levelshift a y yb vddd vdd vss
* input inverter, logic domain
xmn_in ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum logic device
xmp_in ab a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; twice the nmos for mobility

* cross-coupled latch
xmn_set x a vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; wins over the latch pmos with 1.08 v of gate drive at ss_cold
xmn_reset xb ab vss vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as the set side
xmp_set x xb vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; long and narrow: the pull-down still wins at vddd 0.9 v, ss_cold
xmp_reset xb x vdd vdd sg13_hv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same as the set side

* output inverters, one on each latch node so that both see the same load
xmn_y y x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; a few ns into a 20 um switch gate
xmp_y y x vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; 2.5 times the nmos for equal edges
xmn_yb yb xb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; as y
xmp_yb yb xb vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; as y
.ends
