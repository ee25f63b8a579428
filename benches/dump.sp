dump: drive, offset, loop phase margin and supply current of the dump follower

vsup vdd 0 {vdd}
vss vss 0 0

* reference 1.20 v through 2 kohm
vrefs vrs 0 1.2
rvref vrs vref 2k

* bias: the bias cell's cascoded 10 ua sink, which stops at vss once the follower opens its path
bib ib 0 i = 10u*(1 - exp(-v(ib)/0.1))
rib ib 0 10meg

* enables as the level shifter gives them, calibrating
ven en 0 {vdd}
venb enb 0 0

xdut vref out fb en enb ib vdd vss dump

* The loop is broken at the feedback gate: 1 MH carries the dc level from out, 1 F injects the ac.
lfb out fb 1meg
cfb fb inj 1
vinj inj 0 dc 0 ac 0

* dump switch on, filter switch off (n1 rests at vcm), wires
vsw swg 0 {vdd}
vfilt fg 0 0
vn1 n1 0 1.2
xsdump out swg pin 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsfilt pin fg n1 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwout out 0 cparasitic c=30f
xwpin pin 0 cparasitic c=20f

* sensor: 1 mohm parallel 2 pf, returned to 1.2 v, and a load current for the drive sweep
vsens sens 0 1.2
rsens pin sens 1meg
csens pin sens 2p
iload pin 0 dc 0

.control
* offset and supply current, calibrating
op
let offset_mv = abs(v(out) - v(vref))*1e3
let idd_on_ua = abs(i(vsup))*1e6
let vout_low = v(out) - 0.05
let vout_high = v(out) + 0.05
set vout_low = "$&vout_low"
set vout_high = "$&vout_high"
print offset_mv
print idd_on_ua

* drive: load current through the switch until out has moved 50 mv
dc iload 0 100u 0.1u
meas dc i_source find i-sweep when v(out)=$vout_low
let source_ua = abs(i_source)*1e6
set source_ua = "$&source_ua"

* The class-a output sinks far more than it sources: sink_ua reads 500 when out stays
* within 50 mv to the end of the sweep.
dc iload 0 -500u -0.5u
let sink_ua = 500
if v(out)[length(v(out)) - 1] > $vout_high
  meas dc i_sink find i-sweep when v(out)=$vout_high
  let sink_ua = abs(i_sink)*1e6
end
let source_ua = $source_ua
let drive_ua = min(source_ua, sink_ua)
print source_ua sink_ua
print drive_ua

* loop gain into the sensor, then with the dump switch open
alter vinj acmag=1
ac dec 40 10k 10g
let loop = -v(out)/v(fb)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_sensor when loopmag=1 fall=1
meas ac ph_sensor find loopph when loopmag=1 fall=1
set ph_sensor = $&ph_sensor
set ugf_sensor = $&ugf_sensor
alter vsw dc=0
ac dec 40 10k 10g
let loop = -v(out)/v(fb)
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf_open when loopmag=1 fall=1
meas ac ph_open find loopph when loopmag=1 fall=1
let pm_sensor_deg = 180 + $ph_sensor
let pm_open_deg = 180 + ph_open
let ugf_sensor_mhz = $ugf_sensor/1e6
let ugf_open_mhz = ugf_open/1e6
let pm_deg = min(pm_sensor_deg, pm_open_deg)
print ugf_sensor_mhz ugf_open_mhz pm_sensor_deg pm_open_deg
print pm_deg

* supply current after done, switches handed over
alter vinj acmag=0
let vhigh = @vsup[dc]
set hi = $&vhigh
alter vsw dc=0
alter vfilt dc=$hi
alter ven dc=0
alter venb dc=$hi
op
let idd_off_ua = abs(i(vsup))*1e6
let out_off_v = v(out)
print idd_off_ua
print out_off_v
.endc
.end
