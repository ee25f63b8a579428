replica: decay constant of the run against r_rep c_rep / 2, threshold kick and sampling

.param vgate=2.55 tp=250n tr=2n
vg vg 0 {vgate}
vm m 0 1.2
rm1 m m1 4k
rm2 m m2 4k
xw m1 vss cparasitic c=20f
vss vss 0 0
vsup vdd 0 {vdd}

* controls as the level shifters give them: 2 ns edges through 200 ohm, in the controller's
* order: top switches open and the shared tap selected on one edge, the threshold tap selected
* in the middle of the run, then sampling again from the threshold tap
vsmp smp0 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0 {5*tp} 0 {5*tp+tr} {vdd})
vtap0 tap00 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0 {5*tp} 0 {5*tp+tr} {vdd})
vtap1 tap10 0 pwl(0 0 {3.5*tp} 0 {3.5*tp+tr} {vdd} {5*tp} {vdd} {5*tp+tr} 0)
vtap2 tap20 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd} {3.5*tp} {vdd} {3.5*tp+tr} 0)
vrun run0 0 pwl(0 0 {3*tp} 0 {3*tp+tr} {vdd} {4*tp} {vdd} {4*tp+tr} 0)
rsmp smp0 smp 200
rtap0 tap00 tap0 200
rtap1 tap10 tap1 200
rtap2 tap20 tap2 200
rrun run0 run 200
vz zero 0 0
xrep ca cb m1 m2 vg smp tap0 tap1 tap2 zero zero run zero vdd vss replica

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

* sample, kick, run, threshold kick and sample again
alter @vrun[pwl] = [ 0 0 750n 0 752n $vsup 1000n $vsup 1002n 0 ]
alter @vsmp[pwl] = [ 0 $vsup 500n $vsup 502n 0 1250n 0 1252n $vsup ]
tran 0.5n 2000n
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

* threshold kick against the first kick: k of the divider, less the plates' parasitic share
meas tran d_kick find dv at=745n
meas tran d_end find dv at=998n
meas tran d_threshold find dv at=1240n
let kick_ratio = (d_threshold - d_end)/abs(d_kick)
print kick_ratio

* sampling from the threshold tap: time to settle to 0.1 % of the kick (0.05 % of f0), and
* what is left of the kick after the 1.5 periods that the controller gives it
meas tran d_sampled find dv at=1995n
meas tran d_opened find dv at=1625n
let sample_err = abs(dv - d_sampled) - 1e-3*abs(d_kick)
meas tran t_sampled when sample_err=0 cross=last from=1252n to=1990n
let sample_settle_ns = (t_sampled - 1250n)*1e9
let sample_left_pct = abs(d_opened - d_sampled)/abs(d_kick)*100
print sample_settle_ns sample_left_pct
.endc
.end
