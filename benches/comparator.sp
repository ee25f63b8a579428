comparator: decision time for 1 mv and idle current

.param tp=250n
vsup vdd 0 {vdd}
vlog vddd 0 {vddd}
vss vss 0 0

* inputs held on the replica's 8 pf capacitors, 1 mv apart, swapped before each decision
* the first decision sets the latch, the next two are timed
vp p0 0 pwl(0 1.1995 {2*tp} 1.1995 {2*tp+5n} 1.2005 {4*tp} 1.2005 {4*tp+5n} 1.1995)
vn n0 0 1.2
rp p0 inp 2k
rn n0 inn 2k
cp inp 0 8p
cn inn 0 8p

* clock as a level shifter gives it
vck ck0 0 pwl(0 0 {tp} 0 {tp+1n} {vdd} {1.5*tp} {vdd} {1.5*tp+1n} 0 {3*tp} 0 {3*tp+1n} {vdd} {3.5*tp} {vdd} {3.5*tp+1n} 0 {5*tp} 0 {5*tp+1n} {vdd} {5.5*tp} {vdd} {5.5*tp+1n} 0)
rck ck0 clk 200
vz zero 0 0
xdut inp inn clk out vdd vddd vss comparator
xld out vss cparasitic c=20f

.tran 0.2n 2.2u
.meas tran t_rise trig v(clk) val='vdd/2' rise=2 targ v(out) val='vddd/2' rise=1 td='2.9*tp'
.meas tran t_fall trig v(clk) val='vdd/2' rise=3 targ v(out) val='vddd/2' fall=1 td='4.9*tp'
.meas tran t_decide_ns param='max(t_rise,t_fall)*1e9'
.meas tran iidle avg i(vsup) from=1.6u to=2.2u
.meas tran idle_ua param='abs(iidle)*1e6'
.end
