* bias: the bench's 10 uA reference mirrored to every block as cascoded sinks

.subckt bias ibias ib1 ib2 ib_dac ib_dump vdd vss

* stacked diodes, cascode gate on top
xcasin ibias ibias nmid vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u    ; cascode, vgs ~1 v
xrefin nmid nmid vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u       ; long for matching and output resistance

* dxcc 1
xcas1 ib1 ibias n1 vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xref1 n1 nmid vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* dxcc 2
xcas2 ib2 ibias n2 vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xref2 n2 nmid vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* dac
xcas3 ib_dac ibias n3 vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xref3 n3 nmid vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* dump follower
xcas4 ib_dump ibias n4 vss sg13_hv_nmos w=4u l=1u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u
xref4 n4 nmid vss vss sg13_hv_nmos w=4u l=4u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u

* bias lines run across the core
xw1 ibias vss cparasitic c=30f
xw2 nmid vss cparasitic c=30f

.ends bias
