Calibration transients that stop and run again
==============================================

The row tran_retried (at most 0) counts the retries of every calibration transient of the
calibrate bench, at every corner and in its four mismatch samples. A transient that stops on a
timestep too small runs again with a smaller step ceiling; the figure is the worst count.

What stops
   Every stop seen is a step cut down to 1.25e-20 s (6.25e-21 s once), at one of three kinds of
   event, and the log names "trouble with node vref" or "cause unrecorded":

   * in the supply ramp at 0.97 us (vdd 1.45 to 1.75 V, vddd 0.52 to 0.64 V), where the 3.3 V
     inverters of the run window and the level shifters' latches come alive (ss_cold sample 3,
     ff_cold sample 4);
   * at 1.16 us in the ramp (ff_cold with rshunt);
   * at 2.34 to 2.83 us, where a folding-node clamp of the second conveyor first trips after the
     ramp (its gate gkb1 leaving 0 V while fb1 rises; ss_cold samples 3 and 4).

   With ``option itl4=30`` and ``itl4=100`` (also as ``.options``) five stopping decks ran to the
   same time point in exactly the same number of iterations, so the Newton iteration limit plays
   no part. Which run stops moves with any change to the matrix or the step sequence.

Attempt 1: wiring on the clamp nets (commit 59e5275)
   2 fF on each of the twelve clamp nets passed the ss_cold nominal run at its first trip; 3 to
   5 fF still stopped ss_cold sample 3 at 2.83 us, and 5 fF took the overload row at ss_hot to
   0.318 V. Kept at 2 fF. The CI run on 2683b83 retried ss_cold samples 3 and 4 and ff_cold
   sample 4 once each.

Attempt 2: pivot tolerance (commit 7e7a816)
   ``option pivtol=1e-20`` in the calibration transient, mainly for cost (design notes, "Cold
   corners spent the transient reordering the matrix"). Copies of the CI decks: ss_cold samples 3
   and 4 ran through at the 10 ns ceiling (codes 21 and 19, as their retries in CI); ff_cold
   sample 4 still stopped at 0.97 us. ``rshunt=1e12`` on top stopped ff_cold (1.16 us) and
   ss_cold sample 4 (2.82 us), which had run through, so it is not used.

Attempt 3: a 5 ns ceiling from the first try
   ff_cold sample 4 ran through at 5 ns (64,435 iterations). In a calibrate run of the bench at
   every corner with the 5 ns first try (signoff sim, commit with xpcb1 at 24/1 um), 12 of the
   13 transients that finished ran through and ss_cold sample 3 stopped at 0.97 us in the ramp;
   the ceiling cost about 7 % more iterations against the cal_iterations row. The first try is
   back at 10 ns.

Further trials on the five stopping decks (3.5 us copies, each stop reproduced at its time)
   abstol 1e-10 passed two and stopped three (one at a new point, 2.34 us); abstol 1e-11 passed
   two and stopped three; gmin 1e-11 and 1e-13 left ff_cold sample 4 stopping where it did;
   method=trap passed that one deck, the only one tried with it. It would change the integration
   of every node of the transient against all the project's other decks (gear), and one deck is
   no evidence, so it was not pursued.

Copies of the first microsecond (after run D)
   The stops in the supply ramp come back in copies of the calibration deck stopped at 1.0 to
   1.5 us, which take 30 to 40 s: ff_cold samples 14 and 23 of the 30-sample run stop at 0.958 and
   0.962 us as they did there, and sample 7 stops at 0.973 us with a 5 ns ceiling where it runs
   through at 10 ns. In the last three steps before the sample 7 stop (vdd 1.75 V) the first
   conveyor's Xn output gates nb and pb and its folding node fb2 rise 0.15 to 0.18 V: the
   class-AB loop of the Xn output stage comes on there.

   The comparator output follows vddd and crosses the input bridge's threshold (half the final
   vddd) just after 1.0 us, so the bridge was suspected. With the bridge's comparator input tied
   to 0 V, two of five stopping copies ran through and three stopped at exactly the same time
   points; with a threshold band of 0.3 to 0.7 of vddd on that input alone, the three copies tried
   stopped at the same points. The bridge is not the cause. With ``.options cshunt=1e-17`` or
   ``1e-16`` (0.01 or 0.1 fF on every node) two of three stopping copies ran through, and ff_cold
   sample 23 stopped at 0.695 or 0.963 us instead: the option moves the stops as the others do.

A slow opening of the replica's top switches
   A gate driver that opened the top switches over about 13 ns (runs/fold_excursion.rst, attempt
   4) made 18 of 23 ff_cold calibrations of a 30-sample run stop, most of them 15 ns after a kick
   edge, where the slow gate crosses smpl's threshold and the shared tap's nand chain switches
   slowly; the ss_cold nominal calibration took 183,440 iterations with its retries. The driver
   that was kept opens them within a nanosecond, and in the calibrate bench at the locked corners
   with it (four samples each) only ss_cold sample 2 (2.82 us) and ff_cold sample 2 (1.17 us)
   stopped, both in or just after the supply ramp; the nominal runs, the ss_cold sensor run with
   DC among them, ran through.

Result
   Not met. The retries stay in the bench (10 ns, then 5 ns at xtrtol 14, then 2 and 1 ns at
   xtrtol 7), each counted in the cal_iterations row, and tran_retried stays on the pending list
   with the CI run's figure (README).
