* filter_core: two conveyors, the balanced triode resistors, the integrating capacitors, the replica and the input pair

.subckt filter_core iin dump ilp ibp ihp ilp2 vg vcm ib1 ib2 ca cb smp tap0 tap1 tap2 tap3 tap4
+ run hen enb hvcmb vdd vss

* first integrator: the input node (n1) sums the source, zn1 and zn2
xdx1 n1 xp1 xn1 n2 n1 ibp vcm ib1 vdd vss dxcc
xc1 n1 ihp cap_cmim w=118.7u l=118.7u     ; 21.1 pf: sets q = 1 against the z outputs' capacitive current, with the source's 2 pf on n1

* second integrator
xdx2 n2 xp2 xn2 ilp n1 ilp2 vcm ib2 vdd vss dxcc
xc2 n2 vss cap_cmim w=113.3u l=113.3u     ; 19.3 pf; c1 c2 centres the calibrated f0 at tt against the conveyors' rx

* r1 and r2, each two halves between its conveyor's xp and xn
xr1a xp1 vgf m1 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u   ; 38 um2 per half for matching
xr1b m1 vgf xn1 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u
xr2a xp2 vgf m2 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u
xr2b m2 vgf xn2 vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u

* gate filter, 4 khz
* sensor dc through r2 turns noise on vg into lp noise, so the filter's halves take vg
* through this low-pass. the replica stays on vg.
xrg0 vg g1 vss rppd w=0.5u l=486u  ; sixteen of these make 4 mohm
xrg1 g1 g2 vss rppd w=0.5u l=486u
xrg2 g2 g3 vss rppd w=0.5u l=486u
xrg3 g3 g4 vss rppd w=0.5u l=486u
xrg4 g4 g5 vss rppd w=0.5u l=486u
xrg5 g5 g6 vss rppd w=0.5u l=486u
xrg6 g6 g7 vss rppd w=0.5u l=486u
xrg7 g7 g8 vss rppd w=0.5u l=486u
xrg8 g8 g9 vss rppd w=0.5u l=486u
xrg9 g9 g10 vss rppd w=0.5u l=486u
xrg10 g10 g11 vss rppd w=0.5u l=486u
xrg11 g11 g12 vss rppd w=0.5u l=486u
xrg12 g12 g13 vss rppd w=0.5u l=486u
xrg13 g13 g14 vss rppd w=0.5u l=486u
xrg14 g14 g15 vss rppd w=0.5u l=486u
xrg15 g15 vgf vss rppd w=0.5u l=486u
xcg vgf vss cap_cmim w=81.65u l=81.65u  ; 10 pf, pole at 4 khz: vg noise near f0 falls 250 times

* gate filter bypass
* vgf starts from 0 v, so the pair shorts the filter while vcm is bypassed after reset.
* through the sar only xrg follows vg, which keeps the halves conducting and leaves the
* buffer's load as it was. the last code lands half a clock before done, so after done the
* pair shorts the filter again until late passes vg less a threshold, 1 to 2.5 us later.
* vg reaches 2.8 v at vdd 3.0 v, so the switches are pmos.
xps1 gmid hen vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 8 kohm with xps2, vgf within 0.4 mv of vg before the pair opens
xpf gmid hvcmb vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xps1, closes the pair while vcm is bypassed
xps2 vgf late gmid vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrd0 enb late1 vss rppd w=0.5u l=486u  ; 1 mohm with xcd, 2 us
xrd1 late1 late2 vss rppd w=0.5u l=486u
xrd2 late2 late3 vss rppd w=0.5u l=486u
xrd3 late3 late vss rppd w=0.5u l=486u
xcd late vss cap_cmim w=36.5u l=36.5u  ; 2 pf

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
xwvgf vgf vss cparasitic c=50f

.ends filter_core
