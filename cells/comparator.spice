* comparator: strongarm, nand latch, output on vddd
* out is high when inp > inn at the rising edge of clk

.subckt comparator inp inn clk out vdd vddd vss

* tail switch
xtail tail clk vss vss sg13_hv_nmos w=2u l=1u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u    ; weak on purpose: slow integration on p and q gives the gain

* input pair; an nmos pair still works at 1.05 v because the tail switch sits in triode
xinp p inp tail vss sg13_hv_nmos w=24u l=2u ng=2 as=7.2p ad=7.2p ps=31u pd=31u       ; 48 um2: ~1.5 mv offset sigma
xinn q inn tail vss sg13_hv_nmos w=24u l=2u ng=2 as=7.2p ad=7.2p ps=31u pd=31u

* regenerative pairs
xln1 om op p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xln2 op om q vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xlp1 om op vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xlp2 op om vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* precharge to vdd while clk is low
xrp p clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xrq q clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xro1 om clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xro2 op clk vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

* equal inverter loads on om and op, so the latch state cannot bias the decision
xbmp sm om vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xbmn sm om vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xbpp sp op vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xbpn sp op vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* nor latch, holds while both buffered outputs are low
xs1p s1 sp vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xs2p qa qb s1 vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xs1n qa sp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xs2n qa qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xr1p r1 sm vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xr2p qb qa r1 vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xr1n qb sm vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u
xr2n qb qa vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u

* down to vddd: thick-oxide inverter on the logic supply
xop out qb vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xon out qb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u

.ends comparator
