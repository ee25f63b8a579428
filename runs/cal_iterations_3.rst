Calibration transient cost, attempt 3: looser step control without a charge floor
================================================================================

Change
   ``set xtrtol=14``, ``option reltol=3e-4`` and a 20 ns step ceiling in place of 7, 1e-4 and
   5 ns. Each was first run alone: xtrtol 14 gave 80,865 iterations at tt (code 29 and vg
   2.5862 V, as before); a 20 ns ceiling saved 8 % of the iterations to 11.5 us.

Run
   As attempt 1, at tt and ss_cold; then the circuit with the input diversion and the parked
   replica through ``signoff sim signoff/biquad.toml calibrate --corner tt``.

Result
   The earlier circuit stopped with "Timestep too small" at 17.13 us at tt (node vref) and at
   1.21 us at ss_cold, during the supply ramp. The later circuit ran through at tt in 53,082
   iterations with code 29 and vg 2.5862 V, as before. A setting that stops at two corners of
   the earlier circuit was not adopted.

Where the iterations go
   With the level shifters replaced by behavioural sources (a diagnostic run only), the first
   11.5 us took 18,713 iterations against 27,066, so the shifters take about a third. Every
   half period with a control edge costs 110 to 180 accepted time points, and one without
   costs 33. Each of the 24 decisions has nine such edges (top switches, three plate moves,
   two run-clock edges and arm, the comparator clock, the code), and the sequence needs each.
   The transient keeps its first options: 92,362 iterations at tt with one run-clock pulse
   in the settle periods instead of four.
