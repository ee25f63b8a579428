Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each finding is
kept below with the test or run that covers it. A second set of cases (S1 to S3) came from a
later reading of the plan, again without simulation. After the first circuit ran, its
measurements were read against the plan once more (R11 to R21), and a third time after the
conveyor was redesigned (R22 to R29).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 18 6

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - R1
     - Two floored SAR passes err by -1 to +0.5 code; at 2.5 %/code f0 lands 2.25 % low.
     - blocks bp_f0
     - Each pass trips a quarter code above the exact code and the mean is rounded half up, so the
       error stays within 0.75 code (S2). Taps sit on a diode-connected copy of a resistor half
       whose source is vref, so they track VT, at most 1.63 % of f0 per code.
     - Controller unit bench (Icarus, behavioural replica and comparator); dac_step prints the tap
       step at every corner.
     - yes
   * - R2
     - A run window made of a rising and a falling edge through a slow shifter is ~8 ns short at
       ss_cold (f0 +3.2 %).
     - blocks bp_f0
     - runwin forms the window from two rising edges of one level-shifted clock in the 3.3 V domain.
     - runwin bench: window minus T at every corner.
     - yes
   * - R3
     - The 2 pF sensor and the second Z output load n1 only, so C1' > C2' (f0 0.954 MHz, Q 1.05).
     - blocks function_tt
     - C1 and C2 are sized so that C1' = C2' as simulated. The conveyors' Z copies carry the
       X nodes' capacitive current, which outweighs the source, so C1 ended larger than C2
       (20.7 against 20 pF) for Q = 1.00 at tt.
     - calibrate bench with the 2 pF source. The run of f0 and Q against 0, 2 and 4 pF is not
       made yet.
     - partly
   * - R4
     - vcm noise enters like noise at Y; a string tap as vcm would take most of the noise budget.
     - blocks dynamic_range
     - vcm comes from vref through an on-chip RC filter with a bypass during reset.
     - noise bench prints the LP noise by source (resistors, vcm, each conveyor) at every corner.
     - yes
   * - R5
     - With the bottom plates on two divider taps during the run, the divider sits in series
       with the replica (f0 = 1.09 MHz).
     - blocks function_tt
     - Both bottom plates sit on one shared node through the run, each through its own switch.
     - replica bench: decay constant against R_rep C_rep / 2 (1.30 % at tt and 1.53 % at ss_hot
       against 1 %, 1.65 and 1.90 % before the top switches' gate driver; part of it follows the
       switches' opening; open); calibrate bench at tt.
     - yes
   * - R6
     - With 7.4/4 um halves, ss_hot needs vg above what the buffer can give at 3.0 V.
     - blocks code_margin
     - Halves widened to 9.5/4 um; the vg table is the first bench.
     - vg_table bench at every corner (vg needed and its headroom); the locked code_margin row.
     - yes
   * - R7
     - A translinear class-AB input stage runs out of headroom at ss_cold.
     - risks lp_thd
     - Local loop with common-source push-pull outputs; PMOS wells at their sources.
     - dxcc_char bench: Y range at every corner.
     - yes
   * - R8
     - 29.6 um2 halves give 1.1 % of f0 at 3 sigma from mismatch.
     - risks bp_f0
     - Halves of 38 um2.
     - The locked bp_f0 rows (4 samples at 4 corners). The 30-sample run is not made yet.
     - partly
   * - R9
     - Rx at both ends of each resistor and alpha, beta drift were left out of the f0 budget.
     - risks bp_f0, bp_q
     - Rx <= 100 ohm per X; alpha and beta within 0.25 % of their tt value.
     - dxcc_char bench prints Rx, alpha and beta at every corner.
     - yes
   * - R10
     - Calibration transients at a forced 0.2 ns step would take CI past its time.
     - risks CI time
     - Each calibration transient is limited to 3 minutes of CPU, no forced step below 1 ns.
     - calibrate bench prints cpu_s (515 s at ss_hot to 1657 s at ss_cold, against 180 s; open);
       the README records the CI duration.
     - yes
   * - S1
     - A 10 uA sensor current present from power-up moves m2 off its resistor's common mode,
       so the replica is biased 6 mV low and f0 settles ~2 % low.
     - risks bp_f0
     - iin is steered into a dump node until done (R18).
     - sensor bench at tt and ss_cold.
     - yes
   * - S2
     - A half-code skew with a rounded mean errs by up to one code for a comparator offset of
       half a code.
     - risks bp_f0
     - Quarter-code skew with round-half-up bounds the error to 0.75 code.
     - Controller unit bench: a sweep of true code against offset.
     - yes
   * - S3
     - The THD and dynamic-range rows could pass on the schematic core.
     - risks lp_thd, dynamic_range
     - Both rows stay on the pending list until the extracted core runs them in the drawn core's
       own configuration.
     - Pending list.
     - yes
   * - R11
     - The replica's plates stayed on m1 and m2 after done. The midpoints move by about
       v^2/(2 Vov) at twice the signal frequency, and 8.35 pF there gave HD2 -42.4 dBc at tt.
     - blocks lp_thd
     - The top switches open at done and stay open, and small NMOS devices park the top plates
       at vss (the bottom plates rest on the unpowered divider). The static decks set the
       controls exactly as done leaves them.
     - thd bench prints hd2_db and hd3_db at the searched code at every corner (row lp_hd2,
       HD2 <= -60 dBc). The extracted m-node capacitance waits for the drawn core.
     - partly
   * - R12
     - LP noise 16.0 nA over 1 kHz to 2 MHz (DR 52.9 dB at tt): each conveyor 11 nA, mostly
       flicker of its 0.5 um output and copy devices.
     - blocks dynamic_range
     - Every output and copy device has 3 kohm of rppd in its source and is larger (NMOS 16/1.5,
       PMOS 36/0.7 um), and the class-AB quiescent current is 7 uA. Keeping Gm and cutting the
       flicker by area alone cost the Xn loop its phase margin. The lower Gm costs Rx (R21).
     - noise bench prints each conveyor's LP noise at every corner (rows lp_noise_conveyor1 and
       lp_noise_conveyor2, 6 nA at most); dynamic_range waits for the extracted core.
     - yes
   * - R13
     - One calibration transient took 89,000 to 95,000 ngspice transient iterations at tt and
       three times that at ss_cold, so CI would not land on a 2-core machine.
     - blocks every landing
     - The run clock reaches the analog side once during settling instead of four times. A 20 ns
       step ceiling, xtrtol 14 and KLU, one plate select line instead of two and a kick divider
       of 14 units took a transient from 92,362 to about 74,000 iterations and from 500 s to
       280 to 320 s. A transient that stops on a timestep too small runs again with finer step
       ceilings (5, 2 and 1 ns). KLU was dropped with the redesigned conveyor, and the 20 ns
       ceiling became 10 ns. Half the transients now stop just after the supply ramp, which
       took CI over its 2-core budget on d083e01. The sensor runs ride on the calibrate bench's
       nominal calibration. The row is still missed (design notes).
     - calibrate bench prints tran_iterations (row cal_iterations, 45,000 at most); .ci/run
       prints its wall time and its children's CPU time.
     - yes
   * - R14
     - thd and noise each ran a calibration transient.
     - risks CI time
     - Both find the code nearest 1.00 MHz by a static .ac search (two codes, interpolation in
       ln f0, then the code it gives and its neighbour). The calibrate bench prints its
       distance from the calibrated code.
     - row code_error (at most one code) at every corner; unit tests of the search.
     - yes
   * - R15
     - In 6 of 16 mismatch samples the static run after calibration found no operating point.
     - blocks bp_f0, bp_q
     - The static runs start from node sets taken from the end of the calibration transient
       (wrnodev), with the ip's driven pins, moved to each run's code: the level-shifter
       latches and select lines of every changed bit are swapped with their complements, since
       node sets that hold a latch on the old side failed in four samples. Each code has a run
       of its own. An operating point that ngspice found by its pseudo-transient fails the run.
       The top plates no longer float after done. Starts with every class-AB output device off
       returned to the same state; no second state was found (design notes).
     - calibrate bench at every corner and sample; unit tests of the node sets' move to another
       code and of the pseudo-transient rule.
     - yes
   * - R16
     - Zp2 and Zn2 differed by 8.5 to 9 % in a mismatch sample (LP gain -0.77 dB); the copies
       were 4 and 12 um2 near weak inversion.
     - risks lp_gain, bp_q, bp_f0
     - The degeneration puts part of each copy's ratio on rppd, and the copies are 24 and 25 um2.
       dxcc_lin measures Zp against -Zn, each copy against the X current, and the second
       harmonic of the copy error that unequal PMOS and NMOS ratios give.
     - rows dxcc_copy_ratio (four samples at every corner, 0.2 dB), dxcc_copy_err,
       dxcc_copy_hd2 and dxcc_copy_hd2_mismatch; lp_gain_mismatch (calibrate, four samples at
       every corner); the planted fault dxcc_copy_length; the 30-sample record at tt (runs/, LP gain -0.22 to
       +0.15 dB).
     - yes
   * - R17
     - f0 after calibration read 1.5 to 2.4 % high at every corner.
     - blocks bp_f0
     - k is 10/69 instead of 6/43, which lowers the replica's trip by 1.9 % of f0.
     - bp_f0 and code_error rows; the 30-sample record at tt (runs/, 0.991 to 1.023 MHz). The
       run at ff_cold was stopped after three of its 31 runs (runs/mismatch_30.rst).
     - partly
   * - R18
     - Dumping iin into vcm (500 kohm, 20 pF) would lift vcm 0.5 V/us at 10 uA.
     - blocks function_corners with a live sensor
     - The dump node is driven by a two-stage follower of vref that sources 20 uA, sinks far
       more, and is unpowered after done.
     - dump bench (drive, phase margin, current after done) at every corner; sensor bench with
       10 uA DC and 10 uA peak at 200 kHz from power-up at tt and ss_cold.
     - yes
   * - R19
     - make on a fresh machine exited with status 2 because a row in seconds missed.
     - user-facing
     - The cost row counts iterations. make runs the calibrate bench through signoff sim,
       which exits 1 while a row of that bench misses, and cal_iterations misses today.
     - make on a fresh clone.
     - partly
   * - R20
     - BP peak gain -0.59 dB and HP pass-band gain -1.1 dB at tt: the sensor's 2 pF takes part of
       the current at n1.
     - datasheet
     - Stated with the source capacitance assumed. The HP loss is the source capacitance's; the
       BP peak loss is not (it stays within 0.02 dB from 0 to 4 pF) and comes from the conveyor
       (design notes). f0 moves -2.1 % and Q +2.0 % per pF of source capacitance.
     - calibrate prints bp_peak_db and hp_gain_db (10 MHz) at the calibrated code; the
       source_cap bench (make source_cap, outside CI) at 0, 2 and 4 pF, recorded under runs/.
     - yes
   * - R21
     - Xn overshoot 13 % at tt and 21 % at ff_cold for a 10 mV step; Rx 116 ohm at tt and 172 at
       ss_hot.
     - blocks dxcc_overshoot
     - Zero resistors 15 kohm, wider floating class-AB devices, faster folded-branch mirrors and
       Miller capacitors of 0.6 pF (Xp) and 0.8 pF (Xn). The overshoot is met with margin at
       every corner and crossing. Rx is traded for the noise and matching of R12 and R16 and
       stays unmet after three recorded attempts (runs/dxcc_rx_1 to 3); its effect on f0 and Q is
       measured and recentred by C1 and C2.
     - dxcc_step and dxcc_char at every corner (rows dxcc_overshoot and dxcc_rx); crossings
       record (make crossings).
     - partly
   * - R22
     - Folded cascodes that can be over-driven. The Xp follower's 24 uA tail feeds 16 uA folding
       sinks, and the Xn stage's two 48 uA tails can both steer into one 52 uA sink. Fully
       steered (after the supply ramp, or an overload at iin) the folding cascode cuts off and
       the folding node climbs about 1.3 V, then snaps back; half the calibration transients in
       CI stopped there on a timestep too small. At 20 times full scale LP came back within
       100 nA 3.04 us after the end at ss_hot.
     - blocks a 2-core CI; recovery after overload
     - Each folding node has a clamp that senses it with an NMOS gate and mirrors the excess over
       a threshold into an NMOS clamp to vss; the folding cascodes take their bias from a branch
       that sets the clamps' margin with NMOS thresholds and rppd alone. The overload moves no
       folding node by more than about 0.29 V. The replica's top plates follow m1 and m2 from
       reset, so the first sample no longer dumps their power-up charge into the filter. After
       the supply ramp fb1 fell 0.3 to 0.4 V; the folded branch's mirror cascode is now twice as
       wide and a follower from vdd, off at rest, feeds the folding cascode once pb1 collapses.
       The sinks' degeneration is 0.2 V, which brought the Y range at ff, wcs passives and 85 C
       from 99 to 183 mV (runs/crossings_3.rst). Calibration transients still stop on a timestep
       too small in some runs, in the supply ramp or at the clamps' first trip, and run again
       (runs/tran_retried.rst, pending list). The replica's sample edge kicked fa2 by 0.25 to
       0.31 V (over 0.3 V in 4 of 30 ff_cold samples, runs/mismatch_30.rst): the top switches'
       fast gate edge and the bottom plates' step to the sample tap both landed on m1 and m2. The
       top switches now have a gate driver that turns them on over about 15 ns and still off
       within a nanosecond (runs/fold_excursion.rst).
       The largest excursion in the calibrations is now 0.276 V (ss_hot), and 0.206 to 0.261 V
       in the 30-sample run at ff_cold.
     - overload bench at every corner (rows overload_fold_excursion and overload_recovery);
       calibrate's cal_fold_excursion and tran_retried rows over every transient, each with
       four mismatch samples and a twin row without them.
     - partly
   * - R23
     - A calibration transient cost 73,300 to 76,200 iterations without a retry, against 45,000,
       and ``make`` exited 2 on that row. Each control edge costs about 120 time points.
     - blocks the 2-core CI; user-facing
     - Four clock periods per decision instead of six, with the controls on both clock edges
       (five analog edges a decision) and the calibration 17.1 us instead of 23.3 us; the run
       window formed as rclk and not arm. Every calibration still starts from the supply ramp.
       A transient costs 50,000 to 61,000 iterations, still over the row (runs/cal_iterations_5).
       At the cold corners Sparse's pivot tolerance made every transient four to five times
       slower for the same iterations; the calibration transient now sets it to 1e-20. Some
       transients still stop in or just after the supply ramp and run again
       (runs/tran_retried.rst).
     - cal_iterations and sar_settle rows at every corner; tran_retried at every corner and in
       the bench's four mismatch samples; ``make`` on a fresh clone; ``.ci/run`` on two cores
       (README).
     - partly
   * - R24
     - Dynamic range judged at its best: measured at the searched code while calibration may
       land two codes away, and without the sensor DC, under which noise on vg modulates R2.
     - blocks dynamic_range on the extraction
     - The noise bench takes the worst of the searched code and two codes either side, with and
       without 10 uA DC at iin. The filter's resistor gates sit behind a 4 kHz rppd-MIM low-pass,
       shorted while vcm is held fast and for about 2 us after done. Each conveyor's 4.5 nA is
       out of reach with this loop (runs/lp_noise_conveyor.rst), so the 60 dB rows stay open.
     - noise bench at every corner (rows lp_noise_conveyor1 and 2 at 4.5 nA, dr_schematic,
       dr_sensor_dc); vg_loop with the filter bypassed and in circuit.
     - partly
   * - R25
     - Capacitance on the replica's top plates that is not MIM lengthens tau' and raises f0 by
       Cp/Ca (+1.2 % for 100 fF), unseen by the calibration.
     - risks bp_f0 on the extraction
     - ca and cb short and symmetric in the drawn core, at most 50 fF each beyond the
       schematic's; f0 recentred on the extraction.
     - not built yet: the drawn core and its extraction.
     - no
   * - R26
     - The conveyors' loop nodes carry no wire load, and the Z copies carry each X node's
       capacitive current (about -1 % of Q per 0.15 pF).
     - risks dxcc_overshoot and bp_q on the extraction
     - Each output drawn in one row with its copies beside its resistor halves; Cc, C1 and C2
       retuned on the extraction.
     - not built yet: an overshoot row on the drawn conveyor, bp_q on the extraction.
     - no
   * - R27
     - The input pin is C1's node: f0 moves -2.08 % and Q +2.05 % per pF of source capacitance,
       which the calibration can't see.
     - user-facing
     - The datasheet states the pin capacitance over which each row holds.
     - not built yet: the datasheet (the source-capacitance record exists).
     - no
   * - R28
     - Once calibrated, f0 drifts about -0.31 %/C with temperature at a held code.
     - user-facing
     - The datasheet states the drift and when to calibrate again.
     - not built yet: a record of f0 and Q against temperature at a held code, the datasheet.
     - no
   * - R29
     - The distortion is mostly even order from the class-AB crossover; a model with only a
       third-order term would read about 18 dB too good.
     - model; datasheet
     - The model carries an even-order term fitted to the thd bench as well as a3.
     - not built yet: the model and its bench rows.
     - no
   * - R36
     - The gate voltage that 1.00 MHz needs rises with vref nearly volt for volt, so the figures
       hold at vref 1.20 V only.
     - user-facing
     - The README states the reference of every figure.
     - none: every bench runs with vref or vcm at 1.20 V.
     - no
