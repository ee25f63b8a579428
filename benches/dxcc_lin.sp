dxcc linearity: 75 mv peak at 200 khz on y, harmonics of the x current and its z copies

.param vcm=1.2 rsrc=50 fin=200k

* supplies and bias
vsup vdd 0 {vdd}
vcmv vcm 0 {vcm}
iib ib 0 10u

* y drive through its source and the 20 pf integrating capacitor
vy src 0 dc {vcm} ac 1 sin({vcm} 75m {fin})
rsrc src y {rsrc}
xcy y 0 cap_cmim w=115.47u l=115.47u

xdut y xp xn zp zn zo vcm ib vdd 0 dxcc

* filter resistor at the gate voltage each corner calibrates to
vsx xp xr 0
xra xr g m 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
xrb m g xn 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u
bvg vg 0 v = vdd > 3.45 ? 2.398 : (vdd < 3.15 ? (temper > 0 ? 2.721 : 2.603) : 2.536)
rg vg g 1k

* z outputs into 1.2 v virtual grounds
vzp zp zl 0
vzo zo zl 0
vzn zn zl 0
vzl zl 0 1.2

* known answer for the harmonic arithmetic: 1 % second and 0.1 % third harmonic on kx,
* and a 0.1 % second harmonic on the inverted copy kn
bkx 0 kx i = 10u*(sin(2*pi*fin*time) + 0.01*cos(4*pi*fin*time) + 0.001*sin(6*pi*fin*time + 1))
vkx kx 0 0
bkn 0 kn i = -10u*(sin(2*pi*fin*time) + 0.01*cos(4*pi*fin*time) + 0.001*sin(6*pi*fin*time + 1)) + 10n*sin(4*pi*fin*time + 0.5)
vkn kn 0 0

.save i(vsx) i(vzp) i(vzn) i(vzo) i(vkx) i(vkn)
.control
* fin again, as the control block cannot read the parameter
let fin = 200k

* two periods to settle, then four on a fixed 20 ns grid
tran 20n 30u 10u 20n
linearize

* drop the last point so that the window holds whole periods exactly
let n = length(time)
let t = time[0,n-2]
let x = i(vsx)
let zp = i(vzp)
let zn = i(vzn)
let zo = i(vzo)
let kx = i(vkx)
let kn = i(vkn)
let x = x[0,n-2]
let zp = zp[0,n-2]
let zn = zn[0,n-2]
let zo = zo[0,n-2]
let kx = kx[0,n-2]
let kn = kn[0,n-2]

* copy errors, zn against the inverted x current
let ezp = zp - x
let ezo = zo - x
let ezn = zn + x
let ekn = kn + kx

* harmonic amplitudes by direct fourier sums
foreach name x zp zn zo ezp ezn ezo kx ekn
  let s = $name
  let a1 = 2*mean(s*cos(2*pi*fin*t))
  let b1 = 2*mean(s*sin(2*pi*fin*t))
  let a2 = 2*mean(s*cos(4*pi*fin*t))
  let b2 = 2*mean(s*sin(4*pi*fin*t))
  let a3 = 2*mean(s*cos(6*pi*fin*t))
  let b3 = 2*mean(s*sin(6*pi*fin*t))
  let h1_$name = sqrt(a1*a1 + b1*b1)
  let h2_$name = sqrt(a2*a2 + b2*b2)
  let h3_$name = sqrt(a3*a3 + b3*b3)
end

* harmonics of each current against its own fundamental
let hd2_x_db = db(h2_x/h1_x)
let hd3_x_db = db(h3_x/h1_x)
let hd2_zp_db = db(h2_zp/h1_zp)
let hd3_zp_db = db(h3_zp/h1_zp)
let hd2_zn_db = db(h2_zn/h1_zn)
let hd3_zn_db = db(h3_zn/h1_zn)
let hd2_zo_db = db(h2_zo/h1_zo)
let hd3_zo_db = db(h3_zo/h1_zo)
print hd2_x_db hd3_x_db hd2_zp_db hd3_zp_db hd2_zn_db hd3_zn_db hd2_zo_db hd3_zo_db

* copy errors against the x fundamental
let copy_hd2_zp_db = db(h2_ezp/h1_x)
let copy_hd3_zp_db = db(h3_ezp/h1_x)
let copy_hd2_zn_db = db(h2_ezn/h1_x)
let copy_hd3_zn_db = db(h3_ezn/h1_x)
let copy_hd2_zo_db = db(h2_ezo/h1_x)
let copy_hd3_zo_db = db(h3_ezo/h1_x)
let copy_hd2_db = max(max(copy_hd2_zp_db, copy_hd2_zn_db), copy_hd2_zo_db)
let copy_hd3_db = max(max(copy_hd3_zp_db, copy_hd3_zn_db), copy_hd3_zo_db)
let ix_peak_ua = h1_x*1e6
print copy_hd2_zp_db copy_hd3_zp_db copy_hd2_zn_db copy_hd3_zn_db copy_hd2_zo_db copy_hd3_zo_db
print copy_hd2_db copy_hd3_db ix_peak_ua

* known answers: -40, -60 and -60 dbc
let check_hd2_db = db(h2_kx/h1_kx)
let check_hd3_db = db(h3_kx/h1_kx)
let check_copy_db = db(h2_ekn/h1_kx)
print check_hd2_db check_hd3_db check_copy_db

* small-signal copy ratios at 10 khz
ac lin 1 10k 10k
let ratio_zp = real(i(vzp)/i(vsx))
let ratio_zo = real(i(vzo)/i(vsx))
let ratio_zn = -real(i(vzn)/i(vsx))
let copy_zp_pct = abs(ratio_zp - 1)*100
let copy_zo_pct = abs(ratio_zo - 1)*100
let copy_zn_pct = abs(ratio_zn - 1)*100
let copy_err_pct = max(max(copy_zp_pct, copy_zn_pct), copy_zo_pct)
let zp_zn_pct = abs(ratio_zp/ratio_zn - 1)*100
print copy_zp_pct copy_zn_pct copy_zo_pct copy_err_pct zp_zn_pct
.endc
.end
