.subckt runwin clk_hv arm run runb vdd vss
* local clock phases
xmn_ckn ckn clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; light load on the shifter
xmp_ckn ckn clk_hv vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 2.5 times the nmos for equal edges
xmn_ckp ckp ckn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; as ckn
xmp_ckp ckp ckn vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u      ; as ckn

* master, transparent while the clock is low
xmn_min arm ckn m1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; arm has half a period to settle
xmp_min arm ckp m1 vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; as the nmos
xmn_m m2 m1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; drives the slave gate
xmp_m m2 m1 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u          ; 2.5 times the nmos
xmn_mk mk m2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; keeper, minimum
xmp_mk mk m2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; keeper, minimum
xmn_mkg mk ckp m1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; keeper closes while the clock is high
xmp_mkg mk ckn m1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as the nmos

* slave, transparent while the clock is high; s1 is not q
xmn_sin m2 ckp s1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; both output chains hang on s1
xmp_sin m2 ckn s1 vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; as the nmos
xmn_s s2 s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; keeper loop only
xmp_s s2 s1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; keeper loop only
xmn_sk sk s2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; keeper, minimum
xmp_sk sk s2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; keeper, minimum
xmn_skg sk ckn s1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; keeper closes while the clock is low
xmp_skg sk ckp s1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as the nmos

* run: three stages from s1, tapered by four
xmn_r1 r1 s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; first stage of the run chain
xmp_r1 r1 s1 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u         ; 2.5 times the nmos
xmn_r2 r2 r1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u           ; taper
xmp_r2 r2 r1 vdd vdd sg13_hv_pmos w=7.5u l=0.45u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u       ; taper
xmn_r3 run r2 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u       ; 1 ns edges into two 40 um switch gates at ss_cold
xmp_r3 run r2 vdd vdd sg13_hv_pmos w=30u l=0.45u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u        ; 2.5 times the nmos for equal rise and fall delay

* runb: two stages from s1, the first one larger so that runb lines up with run
xmn_b1 b1 s1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; first stage of the runb chain
xmp_b1 b1 s1 vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; 2.5 times the nmos
xmn_b2 runb b1 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u      ; as the run driver
xmp_b2 runb b1 vdd vdd sg13_hv_pmos w=30u l=0.45u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u       ; as the run driver
.ends
