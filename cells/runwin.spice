.subckt runwin clk_hv arm run runb vdd vss
* run = clk_hv and not arm. The window opens on a rising edge of clk_hv and closes on a rising
* edge of arm one period later, both through equal level shifters with equal loads here. clk_hv
* must fall before arm does, or run glitches between windows.

* input inverters, the same on both inputs so that both shifters see one load
xmn_ckb ckb clk_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; light load on the shifter
xmp_ckb ckb clk_hv vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u    ; 2.5 times the nmos for equal edges
xmn_armb armb arm vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; as ckb
xmp_armb armb arm vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u     ; as ckb
xmn_ar ar armb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; second stage on arm, which reaches the nor uninverted
xmp_ar ar armb vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u        ; as ckb

* w = clk_hv and not arm
xmn_w1 w ckb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; closing edge, through one nmos
xmn_w2 w ar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; as xmn_w1
xmp_w1 pw ckb vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u           ; opening edge, two pmos in series at twice the width
xmp_w2 w ar pw vdd sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u              ; as xmp_w1

* run: two stages from w, tapered by four
xmn_r2 r2 w vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u             ; taper
xmp_r2 r2 w vdd vdd sg13_hv_pmos w=7.5u l=0.45u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u         ; taper
xmn_r3 run r2 vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u        ; 1 ns edges into two 40 um switch gates at ss_cold
xmp_r3 run r2 vdd vdd sg13_hv_pmos w=30u l=0.45u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u         ; 2.5 times the nmos for equal rise and fall delay

* runb from r2, two stages
xmn_b1 b1 r2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; light load on r2
xmp_b1 b1 r2 vdd vdd sg13_hv_pmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u          ; 2.5 times the nmos
xmn_b2 runb b1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; runb has no load in the ip
xmp_b2 runb b1 vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u         ; 2.5 times the nmos
.ends
