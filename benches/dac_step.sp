dac step: code steps on vg, tap step, reference and supply current

vsup vdd 0 {vdd}
vrefs vrs 0 1.2
rvref vrs vref 2k
iib ib 0 10u

* reset for the first 2 us, then codes 31, 32, 31, 16, 48, 16 at 1 us each
vrst drst 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst drst rst 1k
vb0 d0 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vb1 d1 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vb2 d2 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vb3 d3 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0)
vb4 d4 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.002u 0 4u 0 4.002u {vdd})
vb5 d5 0 dc 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 6u 0 6.002u {vdd} 7u {vdd} 7.002u 0)
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k
rb4 d4 b4 1k
rb5 d5 b5 1k

xdac vref vcm b0 b1 b2 b3 b4 b5 rst vg vdd 0 ib dac

* gates of the eight resistor halves, channels at vcm, the filter's four behind the gate
* filter with its pair open as through the sar
vch ch 0 1.2
xrep1 ch vg ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xrep2 ch vg ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xrep3 ch vg ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xrep4 ch vg ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xr1a ch vgf ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xr1b ch vgf ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xr2a ch vgf ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xr2b ch vgf ch 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
xwire vg 0 cparasitic c=100f
xwiref vgf 0 cparasitic c=50f
xrg vg vgf 0 rppd w=0.5u l=7776u
xcg vgf 0 cap_cmim w=81.65u l=81.65u
vhen hen 0 {vdd}
xps1 gmid hen vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf gmid hen vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps2 vgf 0 gmid vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vcm runs to the gates of both conveyors
xvcmgate1 0 vcm 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=21u pd=21u
xvcmgate2 0 vcm 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=21u pd=21u
xwirecm vcm 0 cparasitic c=100f

* a half at the filter's vcm, to find the code this corner needs
vgx gx 0 2.5
ehs hs 0 vcm 0 1
vhd hd hs 5m
vhs hs hsx 5m
xhalf hd gx hsx 0 sg13_hv_nmos w=9.5u l=4u ng=1 as=4.56p ad=4.56p ps=20u pd=20u
vcap cx 0 dc 0 ac 1
xcap cx 0 cap_cmim w=115.47u l=115.47u

* settling is judged at a few microvolts, so the tolerances are tightened here
.option reltol=1e-6 vntol=1e-8 abstol=1e-13
.save v(vg) v(vcm) v(vref) i(vsup) i(vrefs) v(xdac.t0) v(xdac.top) v(gx) i(vhd) i(vcap)

.control
tran 0.2n 8u 0 2n

* 1-code steps across the msb, settled to 0.05% of the step; 32-code steps (16 to 48 and back),
* settled to a quarter code as the sar needs before the run window
meas tran v31 find v(vg) at=2.99u
meas tran v32 find v(vg) at=3.99u
meas tran v31b find v(vg) at=4.99u
meas tran v16 find v(vg) at=5.99u
meas tran v48 find v(vg) at=6.99u
meas tran v16b find v(vg) at=7.99u
let tol_up1 = 5e-4*abs(v32 - v31)
let tol_dn1 = 5e-4*abs(v31b - v32)
let tol_up32 = 0.25*abs(v48 - v16)/32
let tol_dn32 = 0.25*abs(v16b - v48)/32
let err_up1 = abs(v(vg) - v32) - tol_up1
let err_dn1 = abs(v(vg) - v31b) - tol_dn1
let err_up32 = abs(v(vg) - v48) - tol_up32
let err_dn32 = abs(v(vg) - v16b) - tol_dn32
meas tran t_up1 when err_up1=0 cross=last from=3u to=3.99u
meas tran t_dn1 when err_dn1=0 cross=last from=4u to=4.99u
meas tran t_up32 when err_up32=0 cross=last from=6u to=6.99u
meas tran t_dn32 when err_dn32=0 cross=last from=7u to=7.99u
let settle_up_ns = (t_up1 - 3u)*1e9
let settle_down_ns = (t_dn1 - 4u)*1e9
let settle_ns = max(settle_up_ns, settle_down_ns)
let sar_settle_ns = max((t_up32 - 6u)*1e9, (t_dn32 - 7u)*1e9)
print settle_up_ns settle_down_ns
print settle_ns
print sar_settle_ns

* reference and supply current with the code held
meas tran iref_avg avg i(vrefs) from=2.5u to=2.95u
meas tran idd_avg avg i(vsup) from=2.5u to=2.95u
let vref_ua = abs(iref_avg)*1e6
let idd_ua = abs(idd_avg)*1e6
print vref_ua
print idd_ua

* vcm one microsecond after reset
meas tran vcm_end find v(vcm) at=2.99u
meas tran vref_end find v(vref) at=2.99u
let vcm_err_mv = abs(vcm_end - vref_end)*1e3
print vcm_err_mv
* vg step near both ends and the middle, from operating points (plots op1 to op6)
let vhigh = @vsup[dc]
set hi = $&vhigh
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=$hi
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=0
op
let vg4 = v(vg)
alter vb0 dc=$hi
op
let vg5 = v(vg)
alter vb0 dc=0
alter vb1 dc=$hi
alter vb2 dc=0
alter vb3 dc=$hi
alter vb4 dc=$hi
alter vb5 dc=$hi
op
let vg58 = v(vg)
alter vb0 dc=$hi
op
let vg59 = v(vg)
alter vb0 dc=$hi
alter vb1 dc=$hi
alter vb2 dc=$hi
alter vb3 dc=$hi
alter vb4 dc=$hi
alter vb5 dc=0
op
let vg31 = v(vg)
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vb4 dc=0
alter vb5 dc=$hi
op
let vg32 = v(vg)
let tap_step = (v(xdac.top) - v(xdac.t0))/63
let step4 = (op2.vg5 - op1.vg4)*1e3
let step31 = (op6.vg32 - op5.vg31)*1e3
let step58 = (op4.vg59 - op3.vg58)*1e3
let step_mv_min = min(step4, min(step31, step58))
let step_mv_max = max(step4, max(step31, step58))
print step4 step31 step58
print step_mv_min
print step_mv_max

* gate voltage this corner needs at the filter's vcm, and its code
ac lin 1 1meg 1meg
let cmim = -imag(i(vcap))/(2*pi*1e6)
let rhalf_target = 318.31e-9/(2*cmim)
set rtarget = "$&rhalf_target"
dc vgx 2.2 3.0 2m
let rhalf = 10m/(-i(vhd))
let lncond = ln(-i(vhd))
let sens = deriv(lncond)
meas dc vg_need find v(gx) when rhalf=$rtarget
meas dc sens_need find sens when rhalf=$rtarget
let need_code = 32 + (vg_need - op6.vg32)/op6.tap_step
let need_margin = min(need_code, 63 - need_code)
let f0_step_pct = 100*sens_need*op6.tap_step
print vg_need
print need_code
print need_margin
print f0_step_pct
.endc
.end
