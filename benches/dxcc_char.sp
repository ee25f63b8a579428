dxcc characterisation: rx, alpha, beta, range, noise, supply

.param vcm=1.2

* supplies and bias
vsup vdd 0 {vdd}
vcmv vcm 0 {vcm}
iib ib 0 10u

* y drive, ideal for the transfer and noise figures
vy y 0 {vcm} ac 0

xdut y xp xn zp zn zo vcm ib vdd 0 dxcc

* filter resistor, two halves; gate voltage that each corner calibrates to
vsx xp xr 0
xra xr g m 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
xrb m g xn 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
bvg vg 0 v = vdd > 3.45 ? 2.398 : (vdd < 3.15 ? (temper > 0 ? 2.721 : 2.603) : 2.536)
rg vg g 1k

* z outputs into 1.2 v virtual grounds
vzp zp zl 0 ac 0
vzo zo zl 0 ac 0
vzn zn zl 0 ac 0
vzl zl 0 1.2

* test currents into the x nodes for rx
ixp 0 xp 0 ac 0
ixn 0 xn 0 ac 0

.control
op
let idd_ua = abs(i(vsup))*1e6
let xcm_offset_mv = abs((v(xp) + v(xn))/2 - v(vcm))*1e3
print idd_ua xcm_offset_mv

* alpha and beta at 10 khz
alter vy acmag=1
ac lin 1 10k 10k
let alpha_p = real(v(xp)/v(y))
let alpha_n = -real(v(xn)/v(y))
let beta_p = real(i(vzp)/i(vsx))
let beta_o = real(i(vzo)/i(vsx))
let beta_n = -real(i(vzn)/i(vsx))
print alpha_p alpha_n beta_p beta_o beta_n

* beta at 1 mhz: the quadrature part comes from capacitance at x
ac lin 1 1meg 1meg
let beta_quad_pct = abs(imag(i(vzp)/i(vsx)))*100
print beta_quad_pct

* closed-loop peaking of xp against y
ac dec 40 10k 1g
let xp_db = db(v(xp)/v(y))
meas ac xp_peak_db max xp_db
let xn_db = db(v(xn)/v(y))
meas ac xn_peak_db max xn_db

* rx: current into each x with y held, minus the part that leaves through the resistor
alter vy acmag=0
alter ixp acmag=1
ac lin 1 1meg 1meg
let rx_p = abs(v(xp)/(1 - i(vsx)))
set rx_p = "$&rx_p"
alter ixp acmag=0
alter ixn acmag=1
ac lin 1 1meg 1meg
let rx_n = abs(v(xn)/(1 + i(vsx)))
alter ixn acmag=0
let rx_p = $rx_p
let rx_ohm = rx_p
if rx_n > rx_p
  let rx_ohm = rx_n
end
print rx_p rx_n rx_ohm

* z output resistance at 10 khz, lowest of the three
alter vzp acmag=1
alter vzo acmag=1
alter vzn acmag=1
ac lin 1 10k 10k
let rz_p = 1/abs(i(vzp))
let rz_o = 1/abs(i(vzo))
let rz_n = 1/abs(i(vzn))
let rz_mohm = rz_p/1e6
if rz_o < rz_p
  let rz_mohm = rz_o/1e6
end
if rz_n/1e6 < rz_mohm
  let rz_mohm = rz_n/1e6
end
print rz_mohm
alter vzp acmag=0
alter vzo acmag=0
alter vzn acmag=0

* y range: both x slopes within 1% of ideal, measured outward from vcm; 0.6 v each way, since
* at ss_hot the low side stayed within 1% down to 0.8 v and the measure found no edge
dc vy 1.2 1.8 1m
let slope_err = abs(deriv(v(xp)) - 1) + abs(deriv(v(xn)) + 1)
meas dc y_hi find v(y) when slope_err=0.01 rise=1
set y_hi = "$&y_hi"
dc vy 1.2 0.6 -1m
let slope_err = abs(deriv(v(xp)) - 1) + abs(deriv(v(xn)) + 1)
meas dc y_lo find v(y) when slope_err=0.01 rise=1
let y_range_mv = ($y_hi - 1.2)*1e3
if (1.2 - y_lo)*1e3 < y_range_mv
  let y_range_mv = (1.2 - y_lo)*1e3
end
print y_range_mv

* input noise at 1 mhz, from the x difference back to y
noise v(xp,xn) vy lin 1 1meg 1meg

let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
