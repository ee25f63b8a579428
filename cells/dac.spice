.subckt dac vref vcm b0 b1 b2 b3 b4 b5 rst vg vdd vss ib

.subckt dac_seg8 lo t0 t1 t2 t3 t4 t5 t6 t7 vss
xr0 lo t0 vss rppd w=1u l=4.3u  ; 1.18 kohm, 4.7 mv at 4 ua
xr1 t0 t1 vss rppd w=1u l=4.3u
xr2 t1 t2 vss rppd w=1u l=4.3u
xr3 t2 t3 vss rppd w=1u l=4.3u
xr4 t3 t4 vss rppd w=1u l=4.3u
xr5 t4 t5 vss rppd w=1u l=4.3u
xr6 t5 t6 vss rppd w=1u l=4.3u
xr7 t6 t7 vss rppd w=1u l=4.3u
.ends dac_seg8

* a low select turns its switch on
.subckt dac_mux8 in0 in1 in2 in3 in4 in5 in6 in7 out s0 s0b s1 s1b s2 s2b well
xa0 in0 s0 a0 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum device, least charge onto the taps
xa1 in1 s0b a0 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa2 in2 s0 a1 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa3 in3 s0b a1 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4 in4 s0 a2 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa5 in5 s0b a2 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa6 in6 s0 a3 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa7 in7 s0b a3 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb0 a0 s1 c0 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1 a1 s1b c0 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb2 a2 s1 c1 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb3 a3 s1b c1 well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc0 c0 s2 out well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1 c1 s2b out well sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends dac_mux8

* select pairs
* both phases are buffered, so their edges are only a gate delay apart. A switch
* driven by the slow input edge against a fast complement leaves net charge on the
* string, and the string takes longest of anything here to settle it.
xi0p b0b b0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi0n b0b b0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0p b0d b0b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd0n b0d b0b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p b1b b1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi1n b1b b1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1p b1d b1b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1n b1d b1b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p b2b b2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n b2b b2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p b2d b2b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2n b2d b2b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3p b3b b3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3n b3b b3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3p b3d b3b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3n b3d b3b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4p b4b b4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi4n b4b b4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4p b4d b4b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4n b4d b4b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi5p b5b b5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi5n b5b b5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd5p b5d b5b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd5n b5d b5b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias from ib
xpib ib ib vdd vdd sg13_hv_pmos w=200u l=3u ng=20 as=41p ad=38p ps=228u pd=208u  ; 10 ua, wide so that the string source keeps a low vdsat
xpstr top ib vdd vdd sg13_hv_pmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=104u pd=83u  ; 4 ua, saturated down to 0.13 v at ss_cold
xpref nref ib vdd vdd sg13_hv_pmos w=20u l=3u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; 1 ua to the nmos reference
xnref nref nref vss vss sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; unit of the nmos mirrors

* tap reference
xdio base base vref vss sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u  ; copy of a filter resistor half, its source at vcm
xro0 base ro1 vss rppd w=1u l=39u  ; places code 0 about 10 codes below the ff_cold need of the whole circuit
xro1 ro1 ro2 vss rppd w=1u l=39u
xro2 ro2 ro3 vss rppd w=1u l=39u
xro3 ro3 lo0 vss rppd w=1u l=39u

* 64 taps, 4.7 mv apart at 4 ua
xs0 lo0 t0 t1 t2 t3 t4 t5 t6 t7 vss dac_seg8
xs1 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss dac_seg8
xs2 t15 t16 t17 t18 t19 t20 t21 t22 t23 vss dac_seg8
xs3 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss dac_seg8
xs4 t31 t32 t33 t34 t35 t36 t37 t38 t39 vss dac_seg8
xs5 t39 t40 t41 t42 t43 t44 t45 t46 t47 vss dac_seg8
xs6 t47 t48 t49 t50 t51 t52 t53 t54 t55 vss dac_seg8
xs7 t55 t56 t57 t58 t59 t60 t61 t62 top vss dac_seg8

* switch tree
xm0 t0 t1 t2 t3 t4 t5 t6 t7 g0 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm1 t8 t9 t10 t11 t12 t13 t14 t15 g1 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm2 t16 t17 t18 t19 t20 t21 t22 t23 g2 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm3 t24 t25 t26 t27 t28 t29 t30 t31 g3 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm4 t32 t33 t34 t35 t36 t37 t38 t39 g4 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm5 t40 t41 t42 t43 t44 t45 t46 t47 g5 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm6 t48 t49 t50 t51 t52 t53 t54 t55 g6 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xm7 t56 t57 t58 t59 t60 t61 t62 top g7 b0d b0b b1d b1b b2d b2b vdd dac_mux8
xmt g0 g1 g2 g3 g4 g5 g6 g7 vin b3d b3b b4d b4b b5d b5b vdd dac_mux8
xwin vin vss cparasitic c=20f

* miller buffer
xntail tail nref vss vss sg13_hv_nmos w=16u l=5u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u  ; 8 ua
xnin1 n1 vg tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u  ; weak inversion for gm, input up to 2.8 v
xnin2 n2 vin tail vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xpld1 n1 n1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; same density as xpout, so n2 rests at its gate voltage
xpld2 n2 n1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
xpout vg n2 vdd vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; 16 ua, reaches 2.8 v at vdd 3.0 v
xnout vg nref vss vss sg13_hv_nmos w=32u l=5u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u  ; 16 ua
xrz n2 nz vss rppd w=1u l=60u  ; 15.5 kohm, lhp zero near the output pole
xcc nz vg cap_cmim w=26u l=26u  ; 1.0 pf, ugf 9 to 15 mhz

* vcm filter, 16 khz
xrf0 vref f1 vss rppd w=1u l=194u  ; ten of these make 500 kohm
xrf1 f1 f2 vss rppd w=1u l=194u
xrf2 f2 f3 vss rppd w=1u l=194u
xrf3 f3 f4 vss rppd w=1u l=194u
xrf4 f4 f5 vss rppd w=1u l=194u
xrf5 f5 f6 vss rppd w=1u l=194u
xrf6 f6 f7 vss rppd w=1u l=194u
xrf7 f7 f8 vss rppd w=1u l=194u
xrf8 f8 f9 vss rppd w=1u l=194u
xrf9 f9 vcm vss rppd w=1u l=194u
xcf vcm vss cap_cmim w=115.47u l=115.47u  ; 20 pf, pole 19.6 khz at bcs
xnbyp vref rst vcm vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; reset bypass, small so its charge moves vcm by 0.3 mv

.ends dac
