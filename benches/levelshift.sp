levelshift: delay and idle current into the switch gates it drives

vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}

* controller output: 1.2 V logic, 2 ns edges, 1 kohm
vin ain 0 pulse(0 {vddd} 20n 2n 2n 198n 400n)
rin ain a 1k

xls a y yb vddd vdd 0 levelshift

* load: one switch gate and its wire on each output
xgy 0 y 0 0 sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xgyb 0 yb 0 0 sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xwy y 0 cparasitic c=20f
xwyb yb 0 cparasitic c=20f

.tran 20p 400n

* delay from a to each output at half its swing, worst of the four edges
.meas tran y_rise trig v(a) val='vddd/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran y_fall trig v(a) val='vddd/2' fall=1 targ v(y) val='vdd/2' fall=1
.meas tran yb_rise trig v(a) val='vddd/2' fall=1 targ v(yb) val='vdd/2' rise=1
.meas tran yb_fall trig v(a) val='vddd/2' rise=1 targ v(yb) val='vdd/2' fall=1
.meas tran delay_ns param='max(max(y_rise, y_fall), max(yb_rise, yb_fall))*1e9'

* rails reached
.meas tran y_high min v(y) from=150n to=215n
.meas tran y_low max v(y) from=350n to=400n
.meas tran yb_high min v(yb) from=350n to=400n
.meas tran yb_low max v(yb) from=150n to=215n

* idle current from both supplies in each state, from the transient
.meas tran idd_high avg i(vsup) from=150n to=215n
.meas tran idd_low avg i(vsup) from=350n to=400n
.meas tran iddd_high avg i(vlogic) from=150n to=215n
.meas tran iddd_low avg i(vlogic) from=350n to=400n
.meas tran ileak_ua param='max(abs(idd_high) + abs(iddd_high), abs(idd_low) + abs(iddd_low))*1e6'
.end
