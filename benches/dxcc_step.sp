dxcc step: y steps 10 mV through its source, x loaded with the filter resistor and z loads

.param vcm=1.2 rsrc=50

* supplies and bias
vsup vdd 0 {vdd}
vcmv vcm 0 {vcm}
iib ib 0 10u

* y node: 20 pf integrating capacitor, stepped through 50 ohm (a 1 ns edge) so that the x loop,
* not the source, sets the response
vstep src 0 pulse({vcm-5m} {vcm+5m} 100n 1n 1n 1 2)
rsrc src y {rsrc}
xcy y 0 cap_cmim w=115.47u l=115.47u

xdut y xp xn zp zn zo vcm ib vdd 0 dxcc

* filter resistor at the gate voltage each corner calibrates to
xra xp g m 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
xrb m g xn 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
bvg vg 0 v = vdd > 3.45 ? 2.398 : (vdd < 3.15 ? (temper > 0 ? 2.721 : 2.603) : 2.536)
rg vg g 1k

* z outputs into 1.2 v virtual grounds
vzp zp zl 0
vzo zo zl 0
vzn zn zl 0
vzl zl 0 1.2

.save v(xp) v(xn) v(y)
.control
tran 0.1n 500n
meas tran xp_start find v(xp) at=99n
meas tran xp_end find v(xp) at=500n
meas tran xp_max max v(xp) from=100n to=500n
meas tran xn_start find v(xn) at=99n
meas tran xn_end find v(xn) at=500n
meas tran xn_min min v(xn) from=100n to=500n
let overshoot_xp_pct = abs(100*(xp_max - xp_end)/(xp_end - xp_start))
let overshoot_xn_pct = abs(100*(xn_end - xn_min)/(xn_start - xn_end))
* the row takes the worse of the two followers
let overshoot_pct = max(overshoot_xp_pct, overshoot_xn_pct)
print overshoot_xp_pct overshoot_xn_pct overshoot_pct
.endc
.end
