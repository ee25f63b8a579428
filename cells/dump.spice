* dump: follower of vref that takes the sensor current until done

.subckt dump vref out fb en enb ib vdd vss

* bias, cut off after done
xpbias pb pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; 10 ua, wide so the tail keeps 0.6 v at ss_cold
xsbias ib enb pb vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; carries only the 10 ua reference
xpoff pb en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; only charges the mirror gates

* input stage
* fb is tied to out where the cell is placed. It is a port of its own so that a bench can
* break the loop at this gate.
xtail tail pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      ; 10 ua, copy of xpbias
xin1 d1 fb tail tail sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; low gm keeps cc small; own well for headroom
xin2 o1 vref tail tail sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; as xin1
xn1 d1 d1 vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u          ; unit of the output nmos
xn2 o1 d1 vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u          ; as xn1

* class-a output
xpout out pb vdd vdd sg13_hv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u       ; 20 ua, the most that out sources
xnout out o1 vss vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u      ; four units at 5 ua each, so o1 rests at the level of d1
xcc o1 z cap_cmim w=22.36u l=22.36u                                                          ; 0.75 pf, unity gain at 3.6 to 6 mhz
xrz z out vss rppd w=1u l=40u                                                                ; 10 kohm against 3 to 4 kohm of 1/gm in xnout: zero in the left half-plane

* parked after done
xpko1 o1 enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; only holds o1 low
xpark out enb vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; weak, so out falls slowly while the dump switch opens

.ends dump
