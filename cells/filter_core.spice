* filter_core: two conveyors, the balanced triode resistors, the integrating capacitors, the replica and the input pair

.subckt filter_core iin dump ilp ibp ihp ilp2 vg vcm ib1 ib2 ca cb smp tap0 tap1 tap2 tap3 tap4
+ run hen enb vdd vss

* first integrator: the input node (n1) sums the source, zn1 and zn2
xdx1 n1 xp1 xn1 n2 n1 ibp vcm ib1 vdd vss dxcc
xc1 n1 ihp cap_cmim w=118.7u l=118.7u     ; 21.1 pf: sets q = 1 against the z outputs' capacitive current, with the source's 2 pf on n1

* second integrator
xdx2 n2 xp2 xn2 ilp n1 ilp2 vcm ib2 vdd vss dxcc
xc2 n2 vss cap_cmim w=113.3u l=113.3u     ; 19.3 pf; c1 c2 centres the calibrated f0 at tt against the conveyors' rx

* r1 and r2, each two halves between its conveyor's xp and xn
xr1a xp1 vg m1 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u   ; 38 um2 per half for matching
xr1b m1 vg xn1 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u
xr2a xp2 vg m2 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u
xr2b m2 vg xn2 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u

* replica, sampling m1 and m2
xrep ca cb m1 m2 vg smp tap0 tap1 tap2 tap3 tap4 run enb vdd vss replica

* input pair: iin goes to the dump follower until done, then to n1
xsdump iin hen dump vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1 kohm at ss_hot, 3.0 v
xsn1 iin enb n1 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; as xsdump, a few ff on n1

* wire loads on the long nets
xwn1 n1 vss cparasitic c=60f
xwin iin vss cparasitic c=20f
xwn2 n2 vss cparasitic c=60f
xwxp1 xp1 vss cparasitic c=30f
xwxn1 xn1 vss cparasitic c=30f
xwxp2 xp2 vss cparasitic c=30f
xwxn2 xn2 vss cparasitic c=30f
xwm1 m1 vss cparasitic c=20f
xwm2 m2 vss cparasitic c=20f
xwvg vg vss cparasitic c=100f

.ends filter_core
