f0 and Q against the source capacitance
=======================================

Run
   ``make source_cap`` on commit d083e01 at tt, schematic, no mismatch: one calibration transient
   with the bench's sensor (1 Mohm parallel 2 pF at iin; calibration does not see it, since iin
   is diverted until done), then a static .ac run at the calibrated code with 0, 2 and 4 pF. The
   transient stopped once on a timestep too small and ran again with the careful step control
   (104,780 iterations in all).

Result
   Calibrated code 28.

   ==========  ========  ======  ============  ===============
   Source      f0 (MHz)  Q       BP peak (dB)  HP at 10 MHz (dB)
   ==========  ========  ======  ============  ===============
   0 pF        1.0433    0.9510  -1.015        -0.292
   2 pF        0.9995    0.9928  -1.019        -1.070
   4 pF        0.9603    1.0322  -1.033        -1.826
   ==========  ========  ======  ============  ===============

   f0 moves -2.08 % and Q +2.05 % per pF (least squares, relative to 2 pF). C1 is sized with the
   2 pF of the bench's sensor on n1, so a source of 0 pF puts f0 4.3 % high, near the edge of
   the +-5 % row, and one of 4 pF 4.0 % low. The HP pass-band gain falls by 0.77 dB per 2 pF,
   because the source capacitance takes its share of the current at n1 at high frequency; the BP
   peak gain hardly moves.
