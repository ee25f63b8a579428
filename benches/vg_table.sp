vg table: one resistor half against vg at vsb = vcm

* one half of a filter resistor, as drawn in filter_core
.param vcm=1.2
vd d 0 {vcm+5m}
vs s 0 {vcm-5m}
vg g 0 2.5
vsup sup 0 {vdd}
rsup sup 0 1meg
xhalf d g s 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20.0u pd=20.0u

* capacitor of the same corner, for the resistance that f0 = 1 MHz needs
vc c 0 dc 0 ac 1
xcap c 0 cap_cmim w=115.47u l=115.47u

.control
ac lin 1 1meg 1meg
let cmim = -imag(i(vc))/(2*pi*1e6)
let rhalf_target = 318.31e-9/(2*cmim)
set rtarget = "$&rhalf_target"
let c20_pf = cmim*1e12
print c20_pf
dc vg 1.6 3.2 2m
let rhalf = 10m/(-i(vd))
meas dc vg_need find v(g) when rhalf=$rtarget
meas dc vdd_level find v(sup) at=2.5
let headroom = vdd_level - vg_need
print headroom
.endc
.end
