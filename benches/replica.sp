replica: decay constant of the run against r_rep c_rep / 2

.param vgate=2.55 tp=250n tr=2n
vg vg 0 {vgate}
vm m 0 1.2
rm1 m m1 4k
rm2 m m2 4k
xw m1 vss cparasitic c=20f
vss vss 0 0
vsup vdd 0 {vdd}

* controls as the level shifters give them: 2 ns edges through 200 ohm
vsmp smp0 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vtap0 tap00 0 pwl(0 {vdd} {2.5*tp} {vdd} {2.5*tp+tr} 0)
vtap2 tap20 0 pwl(0 0 {2.5*tp} 0 {2.5*tp+tr} {vdd})
vrun run0 0 pwl(0 0 {3*tp} 0 {3*tp+tr} {vdd} {4*tp} {vdd} {4*tp+tr} 0)
rsmp smp0 smp 200
rtap0 tap00 tap0 200
rtap2 tap20 tap2 200
rrun run0 run 200
vz zero 0 0
xrep ca cb m1 m2 vg smp tap0 zero tap2 zero zero run zero vdd vss replica

* dc test of r_rep through the tops; opened before the transient
vfa fa 0 1.205
vfb fb 0 1.195
rfa fa ca 1
rfb fb cb 1
iac 0 ca dc 0 ac 1

.control
op
let vs = v(vdd)
set vsup = "$&vs"
alter @vrun[pwl] = [ 0 $vsup 1e-6 $vsup ]
alter @vsmp[pwl] = [ 0 0 1e-6 0 ]
op
let r_rep = abs((v(ca)-v(cb))/i(vfb))
set rrep = "$&r_rep"

* node capacitance of ca with the run switch open
alter @vrun[pwl] = [ 0 0 1e-6 0 ]
alter @vfa[dc] = 0
alter @vfb[dc] = 0
alter rfa = 1e12
alter rfb = 1e12
ac lin 1 10k 10k
let c_node = imag(1/v(ca))/(2*pi*1e4)
set cnode = "$&c_node"

* sample, kick and run
alter @vrun[pwl] = [ 0 0 750n 0 752n $vsup 1000n $vsup 1002n 0 ]
alter @vsmp[pwl] = [ 0 $vsup 500n $vsup 502n 0 ]
tran 0.5n 1100n
let dv = v(ca)-v(cb)
meas tran d1 find dv at=800n
meas tran d2 find dv at=950n
let tau = 150n/ln(d1/d2)
let tau_expected = $rrep*$cnode/2
let tau_ns = tau*1e9
let tau_err_pct = abs(tau/tau_expected-1)*100
let rrep_kohm = $rrep/1000
let crep_pf = $cnode*1e12
print rrep_kohm crep_pf tau_ns tau_err_pct
.endc
.end
