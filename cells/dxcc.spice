.subckt dxcc y xp xn zp zn zo vcm ib vdd vss

* bias
xpb ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 ua from ib, unit of every pmos mirror
xpbn vbn ib vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 ua into the sink reference
xnb vbn vbn sb vss sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ degenerated like the sinks, so the ratio holds
xrb sb vss vss rppd w=1u l=128u $ 33 kohm, about 0.2 v: at 0.3 v the sinks had 0.12 v left at ff, wcs passives and 85 c, and the y range was 99 mv
xpbn2 vbn2 ib vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 ua
xnb2 vbn2 vbn2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ plain reference for the small sinks
xpbc vbnc ib vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 ua
xnbc vbnc vbnc vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, vbnc about vt + 0.6 v
xnbpc vbpc vbn2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 ua
xpbpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, vbpc about vdd - 1.2 v
xwb1 vbn vss cparasitic c=20f
xwb2 vbnc vss cparasitic c=20f
xwb3 vbpc vss cparasitic c=20f
xwb4 ib vss cparasitic c=20f

* folding cascode bias
* The folding nodes rest a resistor drop below pbf, and pbf rests a second drop above the nmos
* diode qbf. The clamps sense the folding nodes with fractions of qbf's diode, so their margin
* holds over the corners with only nmos thresholds and rppd in it. The gates of the nmos outputs,
* the drains of the folding cascodes, follow the same threshold and keep 0.15 to 0.3 v across
* those cascodes.
xpbf tbf ib vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 ua
xrbfa tbf vbnf vss rppd w=1u l=300u $ 78 kohm, xp folding nodes 0.2 v below pbf
xrbfb vbnf vbnfb vss rppd w=1u l=160u $ 42 kohm, xn folding nodes 0.06 v lower again
xnbf vbnfb tbf pbf vss sg13_hv_nmos w=18u l=0.5u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u $ density of xncb1, gate above the resistors
xrbfq pbf qbf vss rppd w=1u l=208u $ 54 kohm, pbf 0.8 v at tt; 24 mv lower cut the y range at ff and 85 c
xnqf qbf qbf vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference of the clamps' sense devices
xwb7 vbnf vss cparasitic c=20f
xwb8 vbnfb vss cparasitic c=20f

* class-ab stacks, shared by both output stages
xpabn vabn ib vdd vdd sg13_hv_pmos w=1.75u l=2u ng=1 as=0.6p ad=0.6p ps=4.18u pd=4.18u $ 1.75 ua
xnabn2 vabn vabn xabn vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the floating nmos
xnabn1 xabn xabn sabn vss sg13_hv_nmos w=4u l=1.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1/4 of the output nmos, sets 7 ua quiescent
xpabp1 xabp xabp sabp sabp sg13_hv_pmos w=9u l=0.7u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ 1/4 of the output pmos
xpabp2 vabp vabp xabp xabp sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ copy of the floating pmos, well at source
xnabp vabp vbn2 vss vss sg13_hv_nmos w=1.17u l=2u ng=1 as=0.4p ad=0.4p ps=3.02u pd=3.02u $ 1.75 ua
xrabn sabn vss vss rppd w=2u l=92.3u $ four output units in length, 12 kohm at 1.75 ua
xrabp vdd sabp vss rppd w=2u l=92.3u
xwb5 vabn vss cparasitic c=20f
xwb6 vabp vss cparasitic c=20f

* xp follower: input pair
xpta sa ib vdd vdd sg13_hv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 24 ua tail
xpia fa1 xp sa sa sg13_hv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ weak inversion for noise, well at the tail
xpib fa2 y sa sa sg13_hv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ matched to xpia

* xp follower: folded cascode
xnka1 fa1 vbn ra1 vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 16 ua sink, 4 ua branch
xra1 ra1 vss vss rppd w=2.67u l=128u $ degeneration for low sink noise
xnka2 fa2 vbn ra2 vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as xnka1
xra2 ra2 vss vss rppd w=2.67u l=128u
xnca1 pa1 vbnf fa1 vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ folding cascode
xnca2 na vbnf fa2 vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ folding cascode
xpma1 ta1 pa1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror, short for a fast pole in the folded branch
xpma2 ta2 pa1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output
xpca1 pa1 vbpc ta1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror cascode
xpca2 pa vbpc ta2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror cascode
xnfa pa vabn na vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ floating class-ab control, wide to tie pa to na at high frequency
xpfa na vabp pa pa sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ floating class-ab control

* folding node clamps
* The 24 ua tail can steer 8 ua more into a folding node than its sink takes, which cuts off the
* cascode. Each clamp senses its node with an nmos gate, because any conductance on the node
* at rest takes away the cascode's gain and with it the y range. The sense current, mirrored
* twice, passes a threshold into the clamp's own mirror, whose gate stays at vss until then.
* The clamps trip 0.06 to 0.14 v above rest over the corners. A mirror gain of 32 made the clamp
* ring against the folding node, so it is 4 here.
xnks3 cka1 fa1 vss vss sg13_hv_nmos w=0.8u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ 0.08 of xnqf
xnkk3 hka1 vbnf cka1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the sense drain low as in xnqf; dibl at 2.8 v turned the clamp on at ff and 85 c
xpkd3 hka1 hka1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkm3 gka1 hka1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice xpkd3
xnkd3 gka1 vbn2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3 ua threshold
xnkg3 gka1 gka1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkc3 fa1 gka1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice xnkg3
xnks4 cka2 fa2 vss vss sg13_hv_nmos w=0.8u l=0.5u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
xnkk4 hka2 vbnf cka2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpkd4 hka2 hka2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkm4 gka2 hka2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnkd4 gka2 vbn2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnkg4 gka2 gka2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkc4 fa2 gka2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* xp output and its zp, zo copies
xpoxp uxp pa sxpoxp sxpoxp sg13_hv_pmos w=36u l=0.7u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 7 ua quiescent; 25 um2 and degenerated for flicker and matching
xpcxp xp vbpc uxp vdd sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ same vds as the copies
xnoxp dxp na sxnoxp vss sg13_hv_nmos w=16u l=1.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 7 ua quiescent; 24 um2 and degenerated, nmos flicker dominated
xncxp xp vbnc dxp vss sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same vds as the copies
xpozp uzp pa sxpozp sxpozp sg13_hv_pmos w=36u l=0.7u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ copy of xpoxp
xpczp zp vbpc uzp vdd sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xnozp dzp na sxnozp vss sg13_hv_nmos w=16u l=1.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of xnoxp
xnczp zp vbnc dzp vss sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpozo uzo pa sxpozo sxpozo sg13_hv_pmos w=36u l=0.7u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ copy of xpoxp
xpczo zo vbpc uzo vdd sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xnozo dzo na sxnozo vss sg13_hv_nmos w=16u l=1.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of xnoxp
xnczo zo vbnc dzo vss sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* output degeneration: 3 kohm under each output and copy (gm rs about 0.4) cuts their flicker
* and puts part of the copy ratio on rppd; more of it costs rx
xrpoxp vdd sxpoxp vss rppd w=2u l=23.08u $ 3 kohm, the unit of every output
xrnoxp sxnoxp vss vss rppd w=2u l=23.08u
xrpozp vdd sxpozp vss rppd w=2u l=23.08u
xrnozp sxnozp vss vss rppd w=2u l=23.08u
xrpozo vdd sxpozo vss rppd w=2u l=23.08u
xrnozo sxnozo vss vss rppd w=2u l=23.08u

* xp compensation
* The miller current leaves xp without passing the resistor, so the z copies carry it too
* (about 6% in quadrature at 1 MHz). Keep these capacitors as small as the phase margin allows.
xccap xp kap cap_cmim w=20u l=20u $ 0.6 pf, overshoot within 7 % at every corner and crossing
xrzap kap pa vss rppd w=1u l=57.7u $ 15 kohm, left-half-plane zero well below the unity gain
xccan xp kan cap_cmim w=20u l=20u $ 0.6 pf
xrzan kan na vss rppd w=1u l=57.7u $ 15 kohm

* xn stage: two pairs force xn - vcm = vcm - y
* Both pairs see the full 150 mv, so they run near moderate inversion: deep weak
* inversion made the xn slope error several percent at the range ends.
xptb1 sb1 ib vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 48 ua tail
xpib1a fb1 y sb1 sb1 sg13_hv_pmos w=90u l=1.2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u $ linear to 150 mv, well at the tail
xpib1b fb2 vcm sb1 sb1 sg13_hv_pmos w=90u l=1.2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u
xptb2 sb2 ib vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u $ 48 ua tail
xpib2a fb1 xn sb2 sb2 sg13_hv_pmos w=90u l=1.2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u $ matched to the y pair
xpib2b fb2 vcm sb2 sb2 sg13_hv_pmos w=90u l=1.2u ng=6 as=21.6p ad=17.1p ps=122.9u pd=92.28u

* xn stage: folded cascode
xnkb1 fb1 vbn rb1 vss sg13_hv_nmos w=52u l=1u ng=1 as=17.68p ad=17.68p ps=104.7u pd=104.7u $ 52 ua sink, 4 ua branch
xrb1 rb1 vss vss rppd w=8.67u l=128u
xnkb2 fb2 vbn rb2 vss sg13_hv_nmos w=52u l=1u ng=1 as=17.68p ad=17.68p ps=104.7u pd=104.7u $ as xnkb1
xrb2 rb2 vss vss rppd w=8.67u l=128u
xncb1 pb1 vbnfb fb1 vss sg13_hv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ folding cascode
xncb2 nb vbnfb fb2 vss sg13_hv_nmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ folding cascode
xpmb1 tb1 pb1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror, short as xpma1
xpmb2 tb2 pb1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror output
xpcb1 pb1 vbpc tb1 vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror cascode, twice xpcb2 to pass fb1's sink current when both pairs steer into fb2; 24 um took the x overshoot to 11.5 % at ff, 85 c, 3.6 v
xnhb1 vdd vbpc pb1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off at rest, its gate 0.72 v below pb1 at tt; feeds the folding cascode once pb1 falls below vbpc - vt, so fb1 stays near rest; small, as pb1's capacitance sets the x overshoot
xpcb2 pb vbpc tb2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror cascode
xnfb pb vabn nb vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ floating class-ab control
xpfb nb vabp pb pb sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ floating class-ab control

* folding node clamps
* Both tails can steer 44 ua into one sink for the length of an edge. Built as the xp stage's,
* with a wider sense device, half the threshold and twice the clamp.
xnks1 ckb1 fb1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a fifth of xnqf
xnkk1 hkb1 vbnfb ckb1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the sense drain low as in xnqf; dibl at 2.8 v turned the clamp on at ff and 85 c
xpkd1 hkb1 hkb1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkm1 gkb1 hkb1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice xpkd1
xnkd1 gkb1 vbn2 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.5 ua threshold
xnkg1 gkb1 gkb1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkc1 fb1 gkb1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four times xnkg1
xnks2 ckb2 fb2 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnkk2 hkb2 vbnfb ckb2 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpkd2 hkb2 hkb2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpkm2 gkb2 hkb2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnkd2 gkb2 vbn2 vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkg2 gkb2 gkb2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkc2 fb2 gkb2 vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* xn output and its zn copy
xpoxn uxn pb sxpoxn sxpoxn sg13_hv_pmos w=36u l=0.7u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ as xpoxp
xpcxn xn vbpc uxn vdd sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xnoxn dxn nb sxnoxn vss sg13_hv_nmos w=16u l=1.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as xnoxp
xncxn xn vbnc dxn vss sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpozn uzn pb sxpozn sxpozn sg13_hv_pmos w=36u l=0.7u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ copy of xpoxn
xpczn zn vbpc uzn vdd sg13_hv_pmos w=36u l=0.5u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u
xnozn dzn nb sxnozn vss sg13_hv_nmos w=16u l=1.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of xnoxn
xnczn zn vbnc dzn vss sg13_hv_nmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

xrpoxn vdd sxpoxn vss rppd w=2u l=23.08u
xrnoxn sxnoxn vss vss rppd w=2u l=23.08u
xrpozn vdd sxpozn vss rppd w=2u l=23.08u
xrnozn sxnozn vss vss rppd w=2u l=23.08u

* xn compensation
xccbp xn kbp cap_cmim w=23.09u l=23.09u $ 0.8 pf: the xn loop has the slower folding node, and rx to spare
xrzbp kbp pb vss rppd w=1u l=57.7u $ 15 kohm
xccbn xn kbn cap_cmim w=23.09u l=23.09u $ 0.8 pf
xrzbn kbn nb vss rppd w=1u l=57.7u $ 15 kohm

* y clamp
* In an overload at iin the capacitor on y charges towards the rail once the x outputs clip, and
* the filter took an extra microsecond to come back. The clamp conducts once y - xn passes |vtp|,
* with y 0.3 to 0.4 v above vcm, and is off at rest where y = xn. Its gate reaches xn through
* 100 kohm, because its gate capacitance coupled y into xn and raised the xn overshoot to 11 %.
xryc xn gyc vss rppd w=1u l=385u $ 100 kohm
xpyc vss gyc y y sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ takes the 60 ua of the other conveyor's z output

* clamp nets
* The clamps' mirror nodes carry 2 ff of wiring each. Without it they stood alone on a
* femtofarad of gate and junction, and the ss_cold calibration stopped on a timestep too small
* when the clamps first tripped after the supply ramp.
xwka1 hka1 vss cparasitic c=2f
xwka2 gka1 vss cparasitic c=2f
xwka3 cka1 vss cparasitic c=2f
xwka4 hka2 vss cparasitic c=2f
xwka5 gka2 vss cparasitic c=2f
xwka6 cka2 vss cparasitic c=2f
xwkb1 hkb1 vss cparasitic c=2f
xwkb2 gkb1 vss cparasitic c=2f
xwkb3 ckb1 vss cparasitic c=2f
xwkb4 hkb2 vss cparasitic c=2f
xwkb5 gkb2 vss cparasitic c=2f
xwkb6 ckb2 vss cparasitic c=2f

* long output nets
xwxp xp vss cparasitic c=20f
xwxn xn vss cparasitic c=20f
xwzp zp vss cparasitic c=20f
xwzn zn vss cparasitic c=20f
xwzo zo vss cparasitic c=20f
.ends
