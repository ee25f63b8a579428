Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each finding is
kept below with the test or run that covers it. A second set of cases (S1 to S3) came from a
later reading of the plan, again without simulation.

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
     - replica bench: decay constant against R_rep C_rep / 2 (1.9 % at tt against 1 %, from the
       distributed gate-channel capacitance; open); calibrate bench at tt.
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
     - Divert iin away from n1 until done. Not built yet.
     - calibrate cases with 10 uA DC and AC at the input from power-up. Not made yet.
     - no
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
