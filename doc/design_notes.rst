Design notes
============

Each failure met while the first circuit was built, with its cause and fix. Figures come from
schematic simulations at the corner named.

Comparator
----------

PMOS-input StrongARM decided with the wrong sign at ss_hot
   The cross-coupled PMOS pair had its wells on VDD, so with its sources near 2.2 V the body
   effect kept it off until both input drains had charged to the tail voltage, and the
   differential was lost before regeneration. An NMOS-input StrongARM replaced it: its tail
   switch sits in triode, so the input pair still conducts with inputs at 1.05 V at ss_cold.

Latch state biased the decision
   A NAND latch hung directly on the StrongARM outputs loaded them unequally, depending on the
   state it held, and 1 mV inputs always resolved the same way. Equal inverters now buffer both
   outputs ahead of a NOR latch.

Input drains collapsed before regeneration
   With a 20 um tail switch both input drains discharged in under 1 ns and the latch resolved
   on residue. The tail is now a weak 2/1 um device, so the pair integrates for a few ns first.

Whole-circuit transient
-----------------------

A free-running level-shifted clock dominated the CPU time
   XSPICE devices force trtol to 1, and every clock edge through the level shifter and the
   run-window flip-flop cost about 200 time points, 85 % of the run. The controller now sends
   the analog side a gated run clock that carries only the two rising edges that bound each run
   window. Both edges still pass the same gate and shifter, so the window stays one period.
   The first 6 us of the transient dropped from 162 s to 38 s of CPU (tt).

Replica
-------

Decay constant 1.9 % off R_rep C_rep / 2
   The replica bench compares the run's decay constant with the product of the DC resistance of
   the four halves and the capacitance seen at one top plate. They differed by 1.65 % at tt and
   1.90 % at ss_hot while the top switches' gates took the level shifter's 0.3 ns edges, which
   was put down to the halves' distributed gate-channel capacitance. Part of it follows the top
   switches' opening instead. With their gate driver (below) the difference is 1.30 % at tt and
   1.53 % at ss_hot; a driver that also opened them slowly, over about 13 ns, brought it to 0.29
   and 0.90 %, and the calibrated f0 rose by about a code with it, but that driver made most
   calibration transients stop at the kick (runs/fold_excursion.rst). A fast opening leaves more
   of the switches' gate charge on the plates, which moves their common level and with it the
   halves' resistance through the run; the bench does not separate the two effects.

Whole circuit
-------------

Controller skipped a phase now and then
   The clock reached Icarus through an adc_bridge with two thresholds, 0.5 and 0.7 V. Between
   them the bridge outputs an unknown, and Icarus takes both 0 to x and x to 1 as a posedge, so
   whenever the analog time step separated the two events a decision lost a period (seen at tt,
   in the first decision of the second pass). Every adc_bridge now has one threshold.

Static runs found a wrong operating point
   The first static deck fed ibias from the same ramp as the transient, which is 0 A at the
   operating point, so the DAC came up at vg = 2.04 V and f0 read 6 kHz. The static deck now
   feeds 10 uA DC.

Static run finds no operating point in some mismatch samples
   After calibration the AC, noise and THD runs start from a fresh operating point. In six of
   the sixteen mismatch samples (tt sample 3, ss_cold samples 1 and 4, ff_cold samples 2 to 4)
   gmin stepping, source stepping and the transient fallback all failed, and tt sample 3 first
   reported a singular matrix at the compensation node of the second conveyor. 1 Tohm and
   1 Gohm shunts on every node did not help. The calibration transient now writes its end
   state (wrnodev), and the static runs of the calibrate and sensor benches take it as node
   sets. With the nodes inside the ip alone the operating point still needed gmin stepping
   (2,300 iterations, 25 s at tt) and failed in four samples with trouble at vref. The Newton
   iterates ran away past the rppd model's vmax from the pins at 0 V, and at such voltages the
   resistors lose their conductance, so the node between a Miller capacitor and its rppd was
   reported singular. With vref, ibias, iin and cmp in the node sets as well, ss_cold samples 1
   and 3 converge in seconds. tt sample 3 (after the code is altered) and ff_cold sample 3 still
   fail. A study of the six samples that failed first found one operating state in each. A
   ramped transient of the static deck reached it every time, and the operating point from
   that transient's end state converged. No second or latched state of a conveyor was found.

Operating point at another code than the node sets
   In the CI run on 3d7d50f the four samples without figures (tt, ss_cold and ff_cold sample 3,
   ff_cold sample 4) failed at the reset code, 32, not at the calibrated one. ngspice's error
   lines reach the log ahead of the buffered figures, so they seemed to belong to the first
   code. The static run altered the code from the calibrated one to 32 and kept the node sets
   of the transient's end state. A later run also failed at the calibrated code's neighbours
   (ff_cold sample 3, codes 8 and 10 from 9). Runs of these samples by hand (folders copied
   from those runs, ngspice 45, one thread each):

   * a run of its own at code 32 with the same node sets failed after gmin stepping, source
     stepping and the pseudo-transient (150 to 160 s each), and so did one at code 8;
   * stepping the code one at a time from the calibrated one, with an operating point at each,
     failed at some of the steps and at code 32 itself (tt sample 3, ff_cold sample 4);
   * node sets from the static deck's supply ramp at code 32, ended at 4 us with vcm 55 mV
     above its settled value (its 500 kohm and 20 pF take 10 us), failed at tt and ss_cold
     sample 3 and converged at both ff_cold samples; with vcm_fast high until 3 us, as the
     controller holds it in reset, all four converged;
   * with 1 Tohm shunts on every node tt sample 3 "converged" by the pseudo-transient to a
     point with vcm at 0.91 V and read f0 2.06 MHz: a transient of a few microseconds is not
     a settled operating point.

   Cause: each code bit reaches the DAC through a level shifter, which is a cross-coupled latch,
   and a select buffer. The node sets held every latch and select line of a changed bit at the
   old code's levels, so the solver had to flip a regenerative latch against them. Fix: a
   static run at another code takes the node sets with each changed bit's latch nodes, shifter
   outputs and select lines swapped with their complements and its input inverter at the other
   rail (decks.nodesets_at_code), and each code has a run of its own, since an alter keeps the
   first code's node sets. All ten failed cases (codes 32, 27 and 29 of tt sample 3; 32, 18 and
   20 of ss_cold sample 3; 32 of ff_cold sample 3; 32, 8 and 10 of ff_cold sample 4) then
   converged in 4 to 5 s with no gmin stepping, and code 32 read 1.047, 1.193, 1.391 and 1.369 MHz,
   as from the settled ramps. A static run whose operating point comes from the pseudo-transient
   now fails (run.ngspice). The ramp that gives the thd and noise benches their node sets now
   holds vcm_fast high until 3 us, starts from zero supply with uic (the operating point at zero
   supply that it skips had failed at the cold corners) and ends at 4 us instead of 6.
   In the clean-clone CI run on 4a853bd every calibrate run at every corner and sample gave its
   figures; its 80 static runs took 3 to 7 s each, none with gmin stepping.

   One state: the failures above are the solver's, from node sets on the wrong side of a latch or
   with vcm unsettled. From node sets with the class-AB output gates of both conveyors (kap, kbp
   at vdd; kan, kbn at 0 V, every output device off) and the rest from the settled ramp, tt sample
   3 and ff_cold sample 4 at code 32 converged to the same state and f0 as from the ramp (1.0466
   and 1.3689 MHz). With the conveyors' bias lines (vbn, vbn2, vbnc, vabn, xabn at 0 V; vbpc,
   vabp, xabp at vdd) and vg at 0 V as well, ff_cold sample 4 again reached the same state; tt
   sample 3 found no operating point at all. No second or zero-current state of the conveyors was
   found. The failed runs leave no node voltages (ngspice prints nan), so what the solver held at
   xdx2.kap when it reported that node singular (ff_cold sample 4, true gmin stepping) is not
   known; the singular node in every other failure was an rppd's internal node past the model's
   vmax.

Run-window flip-flop and comparator latch in the static runs
   With no clock the run window's flip-flop and the comparator's output latch keep either
   state. The ramp of the static deck powered both up set (run high), where done leaves run low.
   The replica is off the midpoints and its plates parked at vss, so neither touches the filter,
   but the static state was not the one done leaves. The ramped static deck now gives the run
   clock one pulse after the ramp, which clocks arm (low) in, as the controller does.

Top plates left on m1 and m2 after done
   Done closed the top switches again, so Ca and Cb (8.35 pF each) stayed on the resistor
   midpoints. A balanced triode's midpoint moves by about v^2/(2 Vov) at twice the signal
   frequency, and that capacitance turned it into an even-order current (HD2 -42.4 dBc at
   10 uA, tt). The top switches now stay open after done and two 1/0.45 um NMOS devices on enb
   park the top plates at vss, so no replica node floats. HD2 is -64.8 dBc at tt and -61.9 dBc
   at ff_cold (thd bench).

Operating point failed with the replica's nodes floating
   After done the top switches were open and both plates had no tap, so Ca, Cb and the replica
   halves formed an island with no DC path, and gmin and source stepping failed. The controller
   then left the top switches closed, which put the plates on the midpoints (see above). The
   park devices now give the island its DC path instead.

Run-window flip-flop powered up set
   With the run clock gated, the flip-flop kept its power-up state until the first decision, so
   the replica resistor was on through the first sample. The first sampling period of the
   settle time now passes one run-clock pulse with arm low. Four pulses were passed at first,
   and each further edge cost about 120 time points of the transient.

f0 read 1.5 to 2.4 % high after calibration
   The replica trips where exp(-T/tau') = k, and the terms it cannot see (Rx at both ends of
   each resistor, node capacitance, the switches) left f0 high at every corner. k went from
   6/43 to 10/69, which lowers ln(1/k), and with it the trip's f0, by 1.9 %. The divider's
   units went from 4 to 6.4 um wide (31 ohm), so dV is unchanged.
   The 138 units of 31 ohm were then replaced by 14 units of 306 ohm (2/2.12 um) at k = 1/7,
   which raises f0 by 0.7 % against 10/69 and takes 124 resistors out of every whole-circuit
   run. The calibrated code now equals the searched one at tt (28) and ss_cold (19).

Looser step control stopped the calibration transient
   The transient took 92,362 iterations at tt. A charge tolerance of 1e-12 C, trapezoidal
   integration, and reltol 3e-4 with xtrtol 14 and a 20 ns step ceiling each cut the count by
   30 to 70 %, and each stopped with a timestep too small at some corner, mostly with trouble at
   vref and once during the supply ramp. The records are under runs/.

CI ran past its 120 minutes
   Twenty-six calibration transients of 87,000 to 102,000 iterations, at about 5 ms an
   iteration, made CI need about 27,000 s of CPU, which a 2-core machine cannot give in two
   hours. Load time was 73 % of each run (PSP evaluations, about 4.8 us a device) and matrix
   factoring 18 % (5,955 equations). Four changes took the cost of one transient from 92,362
   iterations and 500 s on a quiet core to about 74,000 iterations and 280 to 320 s with eight runs
   sharing the machine (runs/cal_iterations_4):

   * xtrtol 14 and a 20 ns step ceiling, with reltol left at 1e-4. The code and vg at tt are
     unchanged to the last printed digit, and ss_hot moved by one code.
   * KLU in the calibration transient only (the static runs keep Sparse, which .noise and
     .nodeset need), about 15 % less time for each iteration at the same code.
   * Plate b's bottom tap is always the mirror image of plate a's, so one select line of five
     serves both plates: five level shifters (50 PSP devices) and five bridges are gone.
   * The kick divider's 138 rppd units became 14.

   With these options the supply ramp of two mismatch samples in twenty (ss_cold sample 2 at
   1.01 us, ff_cold sample 4 at 0.47 us) stopped on a timestep too small, and the same decks, run
   again, passed that point, so the failure sits on a knife edge that small numerical
   differences between runs decide. A transient that stops that way now runs again with the first
   step control (Sparse, xtrtol 7, 5 ns), which every corner and sample has passed, and both
   attempts count in tran_iterations; tran_retried says which runs needed it.

   The sensor runs ride on the calibrate bench's nominal calibration at tt and ss_cold, which
   saves the sensor bench's own two runs without input, and the THD transient spans three
   periods of 200 kHz instead of five (the same THD within 0.1 dB at tt and ff_cold).

Operating point of the thd and noise benches failed at tt
   With one select line and the 14-unit divider, the .ac search's first operating point (no
   calibration before it) failed at tt in the thd and noise benches, after gmin and source
   stepping. Both benches now run the static deck from a 2 us supply ramp to 6 us and take its
   end state as node sets, which a study of the failed mismatch samples had found to converge.

Noise breakdown counted each rppd twice
   The rppd model prints its noise parts with spaces in their names ("nr1_body thermal
   noise"), which the reader of the noise log did not take, so it kept the device line, which for
   the kit's models is not the sum of the parts. With rppd in the conveyors' sources the
   conveyors' parts added to 10.3 nA against a printed total of 8.3 nA (tt). The reader now
   takes names with spaces, and the parts of every group add up to the printed total. The vcm
   figure of earlier runs (0.65 to 0.80 nA) was overstated in the same way, since the vcm filter
   is rppd: 0.45 nA at tt with the reader mended.

Static ramp stopped at ss_cold
   With an intermediate conveyor the supply ramp of the noise bench's static deck stopped at
   2.73 us with a timestep too small at vref, under 2, 3 and 5 ns ceilings, and ran through under
   10 ns. A stopped ramp now runs again with a 10 ns ceiling; the final conveyor did not need it
   in the runs by hand.

reltol 3e-4 after the supply ramp
   Since reltol 3e-4 first failed during the supply ramp, the ramp was run alone at 1e-4 and
   the calibration continued from its end state at 3e-4. ff_cold then stopped at 14.13 us, at
   a decision where six level shifters switch together. An option changed between stop and
   resume has no effect in ngspice 45 (an RC test gave the same time points), so the two
   phases would need two decks. Not adopted.

First decision started from the power-up charge
   One and a half periods of sampling did not recharge Ca and Cb from their power-up state,
   which left 4.5 mV on the first decision. The plates now sit on their sample taps, with the
   top switches closed, for the last four settle periods.

Decision and calibration sequence in a double run
   A .control block with run after a .tran line ran the calibration twice, the second time with
   the controller already past done. The transient is now started only from the .control block.

Q read 0.93
   The Z copies also carry the capacitive current that leaves each X node through its
   compensation and wiring capacitance, which acts as extra capacitance on n2 and between the
   nodes. C1 was raised from 17.7 pF to 20.7 pF, which brings Q to 1.00 at tt, so C1 is now drawn
   larger than C2 although n1 carries the 2 pF source.

LP gain moves with mismatch
   The LP DC gain is the ratio of Zp2, a copy of the Xp stage, to Zn2, a copy of the Xn stage
   that carries the same current into n1. Their class-AB splits move apart with mismatch, and
   one tt sample read -0.77 dB against -0.005 dB without mismatch. The locked row is judged
   without mismatch; the conveyor redesign should degenerate the copies.

DXCCII
------

Xn slope error at the range ends
   With both differential-difference pairs in deep weak inversion the Xn slope was 1.3 % off at
   +-150 mV and 5 % at ss_cold, because both pairs are nearly fully steered there. The pairs now
   run near moderate inversion (90/1.2 um, 48 uA tails); the slope stays within 0.4 %.

Tail cascodes raised the slope error
   Cascoding the differential-difference tails made the slope error worse (0.981 at 1.05 V). The
   tails are plain, and linearity comes from the pair sizing.

Compensation into the cascode node oscillated
   With the capacitor into the folding node and a 4 uA branch, a 100 mV step became a rail-to-
   rail oscillation, because the capacitor current cut off the folding cascode. Miller
   compensation from X to the output gates with 10 kohm in series replaced it.

Slow output gate nodes
   Output devices at L = 1 um with three copies on each gate node put a second pole at 20 to
   40 MHz. The outputs are now 0.5 um long with a 4 uA branch.

Step bench hid the loop
   The first dxcc_step bench drove Y through 1 kohm into its 20 pF, a 20 ns edge that the X loop
   follows without overshoot at any corner. The bench now steps Y by 10 mV through 50 ohm (a 1 ns
   edge) and takes the worse of Xp and Xn: 13 % at tt and 21 % at ff_cold, on Xn. The
   redesigned conveyor below brought it within 7 %.

Rx against the quadrature current
   Each X sees 15.9 kohm to the other X, so Rx <= 100 ohm at 1 MHz needs about 44 dB of loop gain
   there, which needs a large Miller capacitor, and that capacitor adds the quadrature current
   in the Z copies. The first conveyor had 116 ohm at tt and 172 ohm at ss_hot.

The figures in the notes below come from schematic runs by hand while the conveyor was
redesigned: copies of the dxcc benches through ``signoff sim`` at the four corners and at four
crossings (ss transistors with bcs passives at -40 and 85 C, ff at 85 C with 3.0 and 3.6 V), the
Xp and Xn loop gains broken at the feedback gates with 1 H and 1 F, and filter_core alone with an
ideal vg set for f0 = 1 MHz and the noise split by device. Final figures are in the README.

Flicker of the output and copy devices
   The LP noise was 16 nA, 11 nA from each conveyor, of which 9.5 nA was flicker of the 0.5 um
   output and copy devices (the 8/0.5 um NMOS devices gave 5 nA each) and 5.2 nA their channel
   thermal noise. Longer devices at the same width (0.5 to 1 um) cut the flicker to 5 nA but
   took the phase margin of the Xn loop from 55 to 35 degrees. Now every output and copy device
   has 3 kohm of rppd in its source (gm Rs about 0.4), the NMOS devices are 16/1.5 um and the
   PMOS 36/0.7 um, and the class-AB quiescent current is 7 uA instead of 8. The conveyor's LP
   noise at ss_hot went to 5.7 nA (flicker 2.2, thermal 4.8).

Copies mismatched by up to 8 %
   dxcc_lin with four mismatch samples at tt read Zp against -Zn 2.1 to 8.2 % apart on the first
   conveyor, enough for -0.77 dB of LP gain. The degeneration puts part of each copy's ratio on
   rppd and the larger devices cut the VT spread: 0.2 to 2.1 % with the same samples. Copies of
   48 and 64 um2 without degeneration matched as well but the gate load took Rx to 200 ohm and the
   overshoot to 40 % at ff_cold.

Compensation of the redesigned loop
   Degeneration alone (5 kohm) left the Xp and Xn loops with no phase margin, and larger output
   gates slowed the folding node of the Xn stage. Four changes restored it: the zero resistors
   went from 10 to 15 kohm, the floating class-AB devices and their bias copies were doubled in
   width, which ties pa to na at high frequency, the folded branches' mirrors went from 4/2 to
   2/1 um, and the Miller capacitors became 0.6 pF on Xp and 0.8 pF on Xn. The overshoot is now
   within 7 % at every corner and at the four crossings, against 13 % at tt and 26 % at ss
   with bcs passives at 85 C before. Wider zero resistors (20 kohm) raised the Xp overshoot again
   through the coupling of the two loops through the filter resistor.

Rx is traded for noise and matching
   The loop gain at 1 MHz is about gm1 / (2 pi f Cc), and Rx is 1 / (Gm2 times that gain). The
   output stage's thermal noise grows with Gm2, and the second pole that sets the usable Cc
   falls with Gm2 and with the gate capacitance, so in this topology Rx and the LP noise cannot
   both be met within the conveyor's 230 uA. Three attempts are recorded under runs/
   (dxcc_rx_1 to 3). The redesigned conveyor has about 300 ohm at tt and 440 ohm at ss_hot. At the
   filter level the cost is small: with an ideal vg the f0 = 1 MHz point moved by 5 to 8 mV of
   vg and Q by about 3 %, which C1 and C2 recentre (below); the replica does not see Rx and the
   bp_f0 rows hold it.

Q fell 3 % with the new conveyor
   With the larger Miller capacitors and the higher Rx, Q at the f0 = 1 MHz point read 0.957 to
   0.995 over the corners (filter_core alone, ideal vg). C1 went from 20.7 to 21.3 pF and C2
   from 20 to 19.4 pF, which keeps C1 C2 and gives 0.979 to 1.021. The calibration at tt then
   read f0 0.992 MHz, one code below the code nearest 1.00 MHz, since the replica does not see
   the higher Rx, so both capacitors were made 0.85 % smaller (21.1 and 19.3 pF) to centre f0
   at tt again.

BP peak and HP pass-band gains
   The bench's sensor (1 Mohm parallel 2 pF) is assumed throughout, and C1 is sized with its
   2 pF on n1. At tt the calibrate bench reads a BP peak gain of -1.02 dB and an HP gain at
   10 MHz of -1.07 dB. The HP loss is the source capacitance's: it takes its share of the current
   at n1 above f0, and the source_cap record reads -0.29, -1.07 and -1.83 dB at 0, 2 and 4 pF.
   The BP peak gain hardly moves with the source (-1.015 to -1.033 dB over 0 to 4 pF), so it is
   not the source's, as first assumed. With filter_core alone and an ideal vg the first conveyor
   gave -0.64 dB at 2 pF and at 0 pF, the redesigned one -0.98 dB with the same capacitors and
   -1.02 dB with C1 and C2 recentred. The BP output is a Z copy of the first conveyor's X
   current, which also carries the current into the Miller capacitors and the X node; the loss
   was not split further. f0 moves -2.1 % and Q +2.0 % per pF of source capacitance.

KLU and the degenerated NMOS outputs
   With the new conveyor every calibration transient spent about 200,000 iterations in the
   first 0.55 us of the supply ramp (about 80 a time point) and stopped with a timestep too small
   at vref. Ideal resistors in place of the NMOS-side degeneration, or Sparse in place of KLU,
   each brought the first microsecond from 135,000 iterations to under 2,000; the resistor's
   orientation, its width and its body terminal made no difference. Without KLU a 20 ns ceiling
   stopped at 2.4 us, just after the ramp, at xtrtol 7, 10 and 14. The fast step control is now
   Sparse, xtrtol 14 and a 10 ns ceiling: 76,000 iterations at tt and in tt sample 2.

Calibration transients stop just after the supply ramp
   At the end of the ramp the filter's integrators come off the rails, and the folding node of
   the second conveyor's Xp follower (xdx2.fa1) snaps from 1.9 V to 0.6 V as its input pair
   leaves full steering. In the CI run on d083e01, 12 of the 24 calibration transients stopped
   there (2.2 to 2.7 us) with the fast step control, and 7 of those again with a 5 ns ceiling;
   a 1 ns ceiling ran them through at up to 168,713 iterations in all, and CI took 18,701 s of
   CPU (about 9,400 s on 2 cores, over the 7,200 s allowed). Trapezoidal integration, gmin,
   reltol, abstol, rshunt and maxord changes did not pass the point at ff_cold; a 2 ns ceiling
   passed it in all five failing runs tried to 3.2 us, and now comes before the 1 ns one; the
   whole ff_cold transient at 2 ns took 119,118 iterations against 145,378 at 1 ns. The
   folding nodes now have clamps (below), and the snap is gone, but the clamps' first trip
   after the ramp still stops two ss_cold mismatch samples at 2.34 us.

Folding nodes climbed under overload
   At 200 uA into iin for 2 us the first conveyor's fa1 climbed 1.6 V at ss_hot, and LP came back
   within 100 nA 3.04 us after the overload. Each folding node now has a clamp that senses it with
   a small NMOS gate (a fraction of the diode xnqf that sets the folding nodes' rest level),
   mirrors the sense current twice, and passes what exceeds a threshold of 1.5 uA (Xn) or 3 uA
   (Xp) into an NMOS clamp from the node to vss. The clamps trip 0.06 to 0.14 V above rest over
   the corners, and the overload moves no folding node by more than 0.29 V (overload bench).

Clamp conductance took the Y range
   The first clamps were PMOS devices with the gate at vss and the source on the folding node.
   They carried 0.1 uA at rest at ff and 85 C, and the Y range there was 132 mV (152 mV without
   them). An ideal 150 nA sink in their place cost only 3 mV, so it was the clamp's conductance
   that mattered: it shunts the folding node under the cascode and lowers the Xn loop's DC gain.
   The sense device's gate puts no conductance on the node. The Y range at ff and 85 C is 163 mV.

A detector on the folding node was slow or leaky
   A PMOS detector on the folding node that charged the gate of an NMOS clamp from its own
   current let fb2 rise 0.39 V before the clamp turned on. A quarter of that current kept the Y
   range but let the node rise 0.34 V. The sense current is now mirrored into the clamp's own
   mirror diode.

Thin-oxide clamps leaked
   sg13_lv_nmos clamps of 2/0.25 um were fast enough, but with the gate at vss their leakage and
   drain conductance at ff and 85 C cost 12 mV of Y range. The clamps are HV devices.

Clamp rang at a mirror gain of 32
   With the sense current mirrored four times into a clamp mirror of eight, fb2 oscillated
   between 0.34 and 0.82 V while clamping, because the PMOS mirror at a few hundred nA put its
   gate pole near the clamp loop's crossover. The gain is 4 (Xp) and 8 (Xn).

Sense margin moved between corners
   With the folding nodes resting on a PMOS-based level and NMOS sense devices, the trip margin
   ran from +0.03 V at ff_cold to +0.13 V at ss_cold, and the fb1 clamp was on at rest at ff.
   The rest level now hangs 54 kohm of rppd above the NMOS diode xnqf, of which the sense devices
   are fractions. Each sense device has a cascode, because DIBL with 2.8 V on its drain switched
   a clamp on at ff and 85 C. In the four mismatch samples at ff_cold and ss_hot the clamp gates
   rest at 0.002 to 0.034 V.

Bare clamp nets stopped the ss_cold calibration
   With nothing but a femtofarad of gate and junction on the clamps' mirror nodes, the ss_cold
   calibration stopped on a timestep too small at 2.23 us, when the clamps first tripped after
   the supply ramp, and ran again with the careful step control. Each of those nodes now carries
   2 fF of wiring, which the drawn clamps will have at least. 5 fF on every node slowed the
   clamps, and the overload moved fa1 by 0.318 V at ss_hot; 5 fF on the PMOS mirror diodes alone
   still stopped at 2.23 us. With 2 fF the overload moves fa1 by 0.287 V at ss_hot, against
   0.265 V with bare nets.

Retry row judged the runs without mismatch only
   tran_retried first carried no samples, so it judged the four nominal calibrations and the
   sensor runs, which all ran through, while ss_cold samples 3 and 4 and ff_cold sample 4 had
   run again. The six-core clean-clone run on 2683b83 ended SIGNOFF FAIL because its pending row
   had nothing under it. The row now holds the bench's four mismatch samples at every corner.

Rows with samples judged the samples alone
   With samples = 4 on tran_retried and cal_fold_excursion, run D judged the sixteen sample
   calibrations only: the ss_cold sensor run with DC, which ran again, counted in no row. Each
   row now has a twin without samples over the runs without mismatch (tran_retried_nominal,
   cal_fold_excursion_nominal), added after run D; by that run's logs the first reads 1 at
   ss_cold and the second 0.271 to 0.283 V.

Crossing table refused two benches
   vg_loop prints each figure twice (filter bypassed and in circuit), which signoff sums up as a
   range, and dxcc_lin prints a second summary line for its mismatch samples. The crossings
   script took both as garbled output. It now reads a range as (lowest, highest) and the
   nominal line of a bench with samples, with test cases for both and for a reversed range.

Careful retry took half an hour
   The two ss_cold samples that stop at the clamps' first trip ran again at xtrtol 7 with a 5 ns
   ceiling, and each retry was still running after 30 minutes, which alone would have put CI on
   two cores past its limit. With xtrtol 14 and a 5 ns ceiling sample 3 passed the point and
   reached 3.5 us in 6,504 iterations, about the first attempt's pace, so the first retry now
   keeps xtrtol 14; the xtrtol 7 runs with 2 and 1 ns ceilings stay as the later tries.

fb1 fell after the supply ramp
   When both Xn pairs of the second conveyor steer into fb2 after the ramp, fb1's sink draws its
   52 uA through the folded branch, whose mirror cascode xpcb1 (4/1 um) passed about 8 uA. pb1
   collapsed to 0.29 V, the folding cascode entered triode and fb1 fell 0.30 V below rest at tt
   and 0.40 V at ss_cold. A 24/1 um xpcb1 held the fall to 0.16 V at ss_cold (16/1 um: 0.16 V at
   tt), but the X step overshoot rose from 5.2 to 11.5 % at ff, bcs passives, 85 C and 3.6 V
   (dxcc_step at that crossing): the overshoot follows pb1's node and xpcb1's size (12/0.5 um,
   half the area of 24/1 um, gave 11.3 %), and 12/1 um kept 7.8 % but let fb1 fall 0.35 V at
   ss_cold once the sinks had less degeneration (below). xpcb1 is now 8/1 um, and an NMOS follower
   xnhb1 (1/0.5 um) from vdd with its gate on vbpc, 0.72 V below pb1 at rest at tt and so off,
   feeds the folding cascode once pb1 has fallen a threshold below vbpc. In 3.5 us copies of the
   calibration deck fb1 falls 0.24 V at ss_cold (0.16 V at tt with xpcb1 still 4/1 um), and the
   overshoot reads 7.1 % at that crossing and 9.4 % at ss, bcs passives and 85 C (9.5 % before).
   With a 4/0.5 um follower, about 3 fF more on pb1, the latter read 10.4 %.

The replica's sample edge kicked the folding nodes
   In every calibration a folding node of the Xp stage rose 0.25 to 0.31 V at a sample edge:
   the first conveyor's fa2 in the first pass, the second conveyor's at 14.13 us, the first edge
   of the second pass, where m1 and m2 jumped by about 0.18 V. The top switches' gates rose in
   0.3 ns straight from the level shifter, and their overlap and channel charge landed on the
   midpoints, which hold about 0.1 pF, and on the plates and the kick divider, which float on their
   switches with little capacitance to ground; with the gate slowed the jump fell to about 0.1 V.
   Each bottom plate also steps from its threshold tap to its sample tap while the top switches
   close, which passes 1.2 to 1.6 pC into m1 or m2 whatever the order of the moves, but halving
   the divider's dV, and that charge with it, moved the jumps by 3 to 19 mV, so most of what is
   left after the slow gate is not accounted for. Before the X loops respond the Xp pair steers fully,
   and the fa2 clamp caught the node about 6 ns later. The first account here named the code step
   and the plates' charge alone. Twice the clamp mirror's gain made the rise larger; break-before-make tap
   drivers, narrower top switches, rppd at each plate and half the divider's dV moved it by at
   most 0.026 V, because the plates' charge has to pass within the 375 ns of sampling
   (runs/fold_excursion.rst). The top switches now have their own gate driver, an inverter from
   smp and a second with a 0.5/10 um PMOS, so the gate rises to where the switches conduct in
   about 15 ns, and a 2/0.45 um NMOS, so they still open within a nanosecond. smpl, which lets
   the shared tap close for the kick, is taken from that gate, so the kick still follows the
   opening. A slow opening as well (0.5/20 um NMOS) took the excursion lower still, but the
   shared tap's nand chain then switched slowly and most calibration transients stopped there
   on a timestep too small. In the calibrate bench at the locked corners (four samples each,
   schematic) the largest excursion after the ramp is now 0.249, 0.267 and 0.241 V at tt, ss_cold
   and ff_cold, against 0.298, 0.280 and 0.291 V in run D, and 0.276 V at ss_hot, where the sample
   edge is not the largest event; in the 30-sample run at ff_cold it reads 0.206 to 0.261 V
   (0.254 to 0.307 V before). The same driver brought the replica's decay constant 0.30 to
   0.46 % nearer R_rep C_rep / 2 (above), which raised the calibrated f0 at ff_cold by 0.6 % on
   average over those samples.

Follower fall clamps took the Y range
   A first fix put an NMOS follower from vdd on each Xn folding node, twice the cascode's density
   with its gate 0.15 V below the cascode's (a 50 kohm rppd under vbnfb). It held fb1's fall to
   0.16 V at tt and ss_cold and carried only 0.05 to 0.15 uA at rest, but the Y range at tt fell
   from 241 to 176 mV: the follower's 1/gm (about 230 kohm) sits under the folding cascode, in
   place of the degenerated sink's far higher output resistance, and the Xn loop lost DC gain,
   as the PMOS clamps had before. The 50 kohm alone kept 241 mV. Both were taken out again.

Cold corners spent the transient reordering the matrix
   The same 57,000 iterations took 1,286 s at ss_cold and 820 s at ff_cold against 334 s at tt,
   and the factorisation alone 876 and 428 s against 66 s. Sparse rejects a pivot below its
   absolute tolerance (1e-13 S) and reorders; at the cold corners the off devices' conductances
   are that small. With pivtol 1e-20 the ss_cold transient took 230 s (34 s factorising) and
   the ff_cold one 287 s, at the same codes (19 at ss_cold, 10 at ff_cold, 21 and 19 in ss_cold
   samples 3 and 4) and within 0.3 % of the iterations. rshunt 1e12 on top of it moved the stops
   elsewhere (ff_cold at 1.16 us, ss_cold sample 4 at 2.82 us), so it is not used.

A 10 ns ceiling stopped three mismatch samples
   With the pivot tolerance the ss_cold samples 3 and 4 ran through at a 10 ns ceiling, but
   ff_cold sample 4 still stopped at 0.97 us in the supply ramp, and a copy of the ss_cold deck
   with trial fall clamps stopped at 2.80 us where the clamps first tripped. Each stop is a
   Newton failure down to a 1.25e-20 s step, and which run stops moves with any change to the
   matrix. Both ran through with a 5 ns ceiling, for about 7 % more iterations, so the first
   attempt now uses it; xtrtol 7 with 2 and 1 ns ceilings stay as the retries.

Y-range sweep ended inside the range
   After the mirror cascode change the low side of the Y range at ss_hot stayed within 1 % of
   the ideal slope down to 0.8 V, the end of the sweep, and the measure found no edge, so
   dxcc_char gave no figure there. The sweep now runs 0.6 V each way from vcm.

Y range lost at ff with wcs passives
   At the crossing of ff transistors, wcs passives and 85 C the Y range read 98.7 mV, against
   243 mV before the clamps. The clamps are off there (gates at 0.008 to 0.027 V). The folding
   nodes' rest level follows the NMOS diode xnqf and falls about 0.1 V at ff and 85 C, as do
   the NMOS output gates above the folding cascodes, but the sinks' degeneration drop stayed at
   0.30 V: fb2 rested at 0.42 V over rb2 at 0.30 V, which left the 52 uA sink 0.12 V (0.24 V at
   tt), and fa2's sink 0.16 V. The sinks and their reference xrb now drop 0.2 V (128 um of rppd
   instead of 184). By dxcc_char at that crossing the Y range is 184 mV, and at tt 282 mV (245
   before); the conveyor's input noise reads 11.34 nV/rtHz at tt against 11.01, and the noise
   bench at ss_hot gives 5.91 and 5.89 nA for the two conveyors against 5.89 and 5.84, DR
   58.19 dB against 58.23 (commit 7e7a816 against the CI run on 2683b83).

DAC
---

Phase margin 35 to 42 degrees
   The output pole (eight gates, about 1.5 pF) sat close to the unity-gain frequency. Load and
   output PMOS went to 1 um, Rz to 15.5 kohm and Cc to 1.0 pF.

One-code settling of 860 ns
   Switch charge landed on a string 190 kohm above the diode. Minimum switches (0.3/0.45 um) and
   4 uA through a string of half the resistance brought it to 220 to 290 ns, and two buffered
   select phases, a wider input pair and a retuned Rz Cc brought ss_hot to 232 ns.

Phase margin read from the closed loop
   The buffer's loop closes inside the cell, so vg_loop derives the loop gain from the closed-
   loop response, T = H / (1 - H). A scratch copy of the cell with its feedback broken at the
   input gate (1 MH, 1 F) gave 4 to 5 degrees less: 68.7 degrees at ff_cold, 72.8 at tt, 76.5 at
   ss_hot and 82.3 at ss_cold, all above 60.

String current 7 % low at the slow corners
   The string's PMOS source lost saturation with 0.1 V across it. A wide 200/3 um diode and an
   80/3 um source keep it saturated at 0.13 V, and a lower offset lowers the top of the string.

Drain capacitance of the string source
   One-finger junction areas on an eight-finger device overstated its drain capacitance, which
   sets the string's slowest mode. Junction areas now follow the kit's multi-finger formulas.

Tap placement
   The taps sit on a diode-connected copy of a resistor half whose source is the vref pin, so the
   string only spans the overdrive that the corners need, about 0.2 V. The rppd spread moves the
   string with the corners the right way (wcs at the slow corners). A 4.7 mV step leaves about
   10 codes of margin at ff_cold and ss_hot and keeps every corner at or below 1.63 % of f0 per
   code.

Noise on vg modulated R2 under sensor DC
   With 10 uA DC at iin, R2 carries the DC and noise on vg modulates it: the DAC's share of the
   LP noise rose from 0.63 to 3.76 nA at ss_hot (string source 2.47 nA, bias 1.50 nA), and DR
   fell to 57.2 dB. The filter's resistor halves now take their gate from vgf, behind 16 rppd
   units (4 Mohm) and a 10 pF MIM capacitor (4 kHz). The replica still takes vg itself, so the
   SAR steps are not filtered. The DAC's share under DC fell to 0.016 nA.

Gate filter started from 0 V
   The first filter had an always-on 200 kohm bypass. vgf started at 0 V after the ramp, and the
   tt calibration ended at code 22 instead of 28, because the filter resistors were far from the
   replica's during the sampling. A PMOS pair on hvcmb now shorts the filter while vcm is held
   fast, so vgf follows vg through the settle periods.

Weak bypass slowed the DAC
   A weak switch left across the filter through the SAR loaded vg and pushed the one-code
   settling to 253.8 ns at ss_hot, over the 250 ns row. It was removed.

Low-resistance bypass through the SAR
   Shorting the filter through the whole SAR put 10 pF on the buffer and took the one-code
   settling to 295 ns. The filter stays in circuit through the SAR and is shorted again only
   after done.

Bypass after done too short at ff_cold
   The bypass after done lasts as long as late, enb through 1 Mohm and 2 pF. With 1 us vgf was
   still 0.53 mV from vg at ff_cold when the switch opened; at about 2 us it is within 0.07 mV at
   tt.

Gate filter's load at ff with wcs passives
   With the gate filter's switches and capacitor on vg, the one-code settling reads 253.0 ns at
   ff transistors, wcs passives and 85 C, against 250 ns (249.5 ns before). Not mended yet
   (pending list).

Input diversion
---------------

Single-stage follower could not hold the dump node
   The first dump follower, a PMOS-input five-transistor OTA with a 50 uA tail and a 40/1 um
   pair, let its output move 50 mV at 11 uA of load (tt). At 25 uA a device the thick-oxide pair
   runs at a gm/Id of about 9 /V, far from weak inversion, so 50 mV steers only a fifth of the
   tail. A class-A output stage now follows the pair. Its 20 uA PMOS source sets the current the
   follower can source, and the loop gain holds the output within 7 mV until that current runs
   out (15 mV at 0.5 mA of sink). The drive is 20.5 to 20.7 uA at every corner on 41 uA of
   supply.

Tail squeezed at ss_cold
   With a 4/4 um pair at 10 uA a side, the pair's sources sat at 2.74 V at ss_cold, which left
   0.26 V across the tail at 3.0 V. The tail now carries 10 uA from PMOS mirrors at 2.5 uA per
   5 um finger, and the pair is 8/4 um, which leaves 0.64 V.

Singular matrix at the compensation node
   With the zero resistor on the first-stage output and the capacitor on out, ngspice reported
   a singular matrix at the node between them at ss_cold and ff_cold before gmin stepping. The
   capacitor now sits on the first-stage output and the resistor on out. The warning is gone
   and the phase margin is the same within 0.1 degree.

Controller and 3.3 V logic
--------------------------

Plate selects on both clock edges
   The sample taps were due at a rising edge and the kicks at falling edges. All plate selects
   are falling-edge registers, and the sample taps return at t = 0.5 periods.

Settle time half a period short
   Periods were counted through the reset synchroniser; they are now counted from the first
   rising edge after release.

Level-shifter latch margin at low vddd
   With 1 um cross-coupled PMOS the pull-down barely won at 0.85 V (79 ns). At L = 2 um it
   switches in 3.4 ns at 1.08 V.

Run-window slave keeper
   The slave keeper fed back inverted data through a single inverter; a second inverter was
   added before any simulation.

Six periods a decision cost most of the transient
   A calibration transient spent about 200 time points a clock period in the decisions, most of
   them in the 10 ns after each edge that moved a control, and 72 decision periods made the bulk
   of its 73,000 iterations. A decision now takes four periods. The code step and the start of
   sampling share the rising edge at 0, the top switches open and the plates move to the shared
   tap at 1.5 periods, the run window opens at 2 and closes at 3, and the comparator is clocked
   at 3.5. rclk, cclk, smp and tap each change on both edges, as the exclusive or of a rising-edge
   and a falling-edge register, so neither register glitches the output. The replica orders the
   plate moves within a shared edge: the shared tap closes only once smp is low, and the
   threshold taps wait for the end of run. The run window is rclk and not arm, formed by a gate
   instead of the flip-flop, with both inputs through equal shifters. The 32-code SAR step
   settles to a quarter code within 79 to 119 ns against the 500 ns before the run, and the
   replica's sampling leaves 0.04 to 0.16 % of the kick after 1.5 periods (0.08 % of f0 at
   ss_hot). The calibration takes 17.1 us after reset release instead of 23.3 us, at the same
   codes within one (29, 19, 55 at tt, ss_cold and ss_hot, against 28, 19, 56).

Event-driven clock put Icarus ahead of ngspice
   A d_osc clock instead of the analog pulse source saved about 2,000 iterations at tt, but
   d_cosim cannot abandon a time step. When ngspice rejected the time point of a clock edge
   Icarus had already run to it, and the log read "time reversal" in two of the first eight
   transients (tt at 10.0 and 16.0 us). The clock is the analog pulse through the input bridge
   again.

First sample dumped the plates' power-up charge into the filter
   The replica's top plates started at 0 V and first met m1 and m2 at the end of the fast vcm
   settling. The 8.3 pF on each dragged the filter's resistor midpoints, and every folding node
   of both conveyors swung by up to 0.6 V at 7.0 us. The controller now closes the top switches
   from reset on, on the first pass's sample tap, so the plates ride up with the filter during
   the supply ramp.

Looser truncation error stopped at vref
   With xtrtol 40 the tt transient took 42,100 iterations and 28 gave 46,000, against 54,400 at
   14, all at the same code. At 40 three of five transients (ff_cold in the supply ramp, tt and
   ss_hot samples in the decisions) stopped on a timestep too small with trouble at vref, so the
   transient stays at 14.
