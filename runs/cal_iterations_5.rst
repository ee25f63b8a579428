Calibration transient cost, attempt 5: four periods a decision
==============================================================

Change
   A decision takes four clock periods instead of six, and rclk, cclk, smp and tap change on
   both clock edges, so a decision has five edges that move an analog control (the code step
   with the start of sampling, the kick, the opening and the closing of the run window, and the
   comparator clock). The run window is a gate of rclk and arm instead of a flip-flop. The
   calibration ends 17.1 us after reset release instead of 23.3 us. The transient's step control
   is unchanged (Sparse, xtrtol 14, 10 ns ceiling).

Run
   The calibrate bench through ``signoff sim signoff/biquad.toml calibrate`` at every corner,
   schematic, on commit afb2b3a with the step control as committed there (xtrtol 40) and then at
   xtrtol 14, up to eight transients sharing the machine. The time points of a tt transient (the
   one with the event-driven clock, 52,263 iterations) were written out with ``wrdata`` and
   counted against the clock edges.

Result
   54,436 iterations at tt, 54,505 at ss_cold, 50,325 at ss_hot and 57,499 at ff_cold without
   mismatch, with codes 29, 19, 55 and 9, and 50,426 to 54,251 in the first mismatch samples, with
   no retry. Of the 10,500 accepted time points written out, 9,020 fall in the decisions, and of those
   about 7,600 fall in the 25 ns after the five control edges: 112 to 167 points an edge,
   against about 2.5 points in every further 25 ns, where the 10 ns ceiling rules. Within an edge
   the steps shrink to 10 to 20 ps from 2.3 to 3.2 ns after it, where the bridges' 2 ns ramps
   cross the level shifters' thresholds and the shifters' latches flip. The row (45,000) is
   still missed.

   xtrtol 28 and 40 took the tt transient to 46,040 and 42,102 iterations at the same code, and
   40 took ss_hot to 42,662, also at the same code. At 40, three of five transients (ff_cold at
   0.69 us in the supply ramp, the first tt and ss_hot samples at 13.1 and 14.1 us) stopped on a
   timestep too small with trouble at vref and needed the careful second run, so the transient
   stays at 14. A 20 ns ceiling gave 52,597 at tt and moved the code by one; slower bridge edges
   (6 ns) gave 59,793.

   With about 120 points an edge, 45,000 iterations at 3.7 iterations a point need fewer than
   four edges a decision, or cheaper edges.
