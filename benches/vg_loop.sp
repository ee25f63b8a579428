vg loop: loop gain of the miller buffer into every gate it drives

* the buffer closes its loop inside the cell, so the loop gain is taken from the
* closed-loop follower response, T = H/(1-H), with the ac drive entering through vref.
* The tail's common-mode path makes this read 4 to 5 deg above a loop broken at the
* feedback gate (1 MH, 1 F) in a copy of the cell, so keep 65 deg here.
vsup vdd 0 {vdd}
vrefs vrs 0 dc 1.2 ac 1
rvref vrs vref 2k
iib ib 0 10u
rrst rst 0 1k

* code 32 to start
vb0 d0 0 0
vb1 d1 0 0
vb2 d2 0 0
vb3 d3 0 0
vb4 d4 0 0
vb5 d5 0 {vdd}
rb0 d0 b0 1k
rb1 d1 b1 1k
rb2 d2 b2 1k
rb3 d3 b3 1k
rb4 d4 b4 1k
rb5 d5 b5 1k

xdac vref vcm b0 b1 b2 b3 b4 b5 rst vg vdd 0 ib dac

* the replica's halves on vg, the filter's behind the gate filter, channels at vcm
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

* gate filter and its switches as in filter_core, gates set per state below
xrg vg vgf 0 rppd w=0.5u l=7776u
xcg vgf 0 cap_cmim w=81.65u l=81.65u
vhen hen 0 0
vlate late 0 0
vfast hvcmb 0 {vdd}
xps1 gmid hen vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf gmid hvcmb vg vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps2 vgf late gmid vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* the gate filter shorted by its pair, as after reset and just after done, then in circuit
* as through the sar and after that; each at codes 32, 4 and 59
* results cross plots as variables, because every ac run opens a new plot
let vhigh = @vsup[dc]
set hi = $&vhigh
foreach state 0 1
  if $state = 1
    alter vlate dc=$hi
  end

  alter vb0 dc=0
  alter vb1 dc=0
  alter vb2 dc=0
  alter vb3 dc=0
  alter vb4 dc=0
  alter vb5 dc=$hi
  ac dec 40 1k 1g
  let h = v(vg)/v(xdac.vin)
  let loop = h/(1-h)
  let loopmag = abs(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf32 when loopmag=1 fall=1
  meas ac ph32 find loopph when loopmag=1 fall=1
  set p32 = $&ph32
  set u32 = $&ugf32

  alter vb2 dc=$hi
  alter vb5 dc=0
  ac dec 40 1k 1g
  let h = v(vg)/v(xdac.vin)
  let loop = h/(1-h)
  let loopmag = abs(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf4 when loopmag=1 fall=1
  meas ac ph4 find loopph when loopmag=1 fall=1
  set p4 = $&ph4
  set u4 = $&ugf4

  alter vb0 dc=$hi
  alter vb1 dc=$hi
  alter vb2 dc=0
  alter vb3 dc=$hi
  alter vb4 dc=$hi
  alter vb5 dc=$hi
  ac dec 40 1k 1g
  let h = v(vg)/v(xdac.vin)
  let loop = h/(1-h)
  let loopmag = abs(loop)
  let loopph = 180/pi*cph(loop)
  meas ac ugf59 when loopmag=1 fall=1
  meas ac ph59 find loopph when loopmag=1 fall=1

  let pm4 = 180 + $p4
  let pm32 = 180 + $p32
  let pm59 = 180 + ph59
  print pm4 pm32 pm59
  let pm_least = min(pm4, min(pm32, pm59))
  let ugf_least = min($u4, min($u32, ugf59))/1e6
  set pm$state = $&pm_least
  set ugf$state = $&ugf_least
end

let pm_bypassed_deg = $pm0
let pm_filtered_deg = $pm1
let pm_deg = min(pm_bypassed_deg, pm_filtered_deg)
let ugf_mhz = min($ugf0, $ugf1)
print pm_bypassed_deg
print pm_filtered_deg
print pm_deg
print ugf_mhz
.endc
.end
