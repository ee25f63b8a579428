30-sample mismatch run
======================

Run
   ``CALIBRATE_SENSOR=off signoff sim signoff/biquad.toml calibrate --corner tt --samples 30 -j 6``
   on commit d083e01 (the first command of ``make mismatch``), schematic, then
   ``python3 benches/mismatch_table.py --samples 30`` on its output. Each sample is one
   calibration transient from the supply ramp and the static runs at its code, as in CI. The
   sensor runs were left out (their four rows print "not measured" in this run).

   The same run at ff_cold (``CALIBRATE_SENSOR=off signoff sim signoff/biquad.toml calibrate
   --corner ff_cold --samples 30 -j 3``, the second command of ``make mismatch``) was started on
   commit 30aa974 and stopped after the nominal run and two samples, for want of time: with other
   runs sharing the machine each ff_cold transient took 12 to 20 minutes, and sample 4 stopped
   at 0.97 us, in the supply ramp, and ran again. The three that finished gave codes 10, 11 and 9,
   f0 1.0142, 1.0177 and 1.0121 MHz, Q 0.975, 0.982 and 0.982 and LP gain -0.004, -0.068 and
   -0.114 dB, each within one code of the static search, in 60,373 to 61,741 iterations. The
   30-sample record at ff_cold is still missing.

Result at tt
   Every sample calibrated and gave its figures. BP f0 0.991 to 1.023 MHz (mean 1.0054, sigma
   0.0066), Q 0.980 to 1.013 (mean 0.994, sigma 0.0066), LP gain -0.218 to +0.154 dB (sigma
   0.085 dB): the rows bp_f0 (+-5 %), bp_q (+-10 %) and the LP gain within +-0.5 dB hold in all
   30, and the LP gain within the +-0.2 dB that the plan designs for in all but one sample
   (-0.218 dB, sample 1). The calibration transient cost 104,784 iterations at tt without
   mismatch.

   ======  ===========  ==========  ============
   Sample  f0 (MHz)     Q           LP gain (dB)
   ======  ===========  ==========  ============
   1       1.0030       0.9837      -0.218
   2       0.9906       0.9943      -0.017
   3       1.0083       0.9895      0.010
   4       1.0032       0.9871      0.142
   5       1.0011       0.9923      0.019
   6       1.0005       0.9801      0.002
   7       1.0121       0.9962      0.047
   8       1.0050       0.9880      0.041
   9       0.9993       0.9941      0.082
   10      0.9996       0.9970      0.057
   11      1.0060       0.9945      0.154
   12      1.0043       0.9997      0.006
   13      1.0002       1.0001      -0.018
   14      1.0037       0.9847      0.090
   15      1.0011       1.0020      0.060
   16      1.0113       1.0127      -0.090
   17      1.0030       0.9901      0.043
   18      1.0210       0.9958      -0.071
   19      1.0148       0.9843      -0.100
   20      1.0074       0.9942      -0.163
   21      0.9995       0.9909      0.071
   22      1.0017       0.9991      0.018
   23      1.0095       0.9880      0.003
   24      1.0043       0.9982      0.088
   25      1.0118       0.9967      -0.080
   26      1.0020       0.9973      -0.075
   27      1.0002       0.9915      0.006
   28      1.0228       0.9897      -0.053
   29      1.0076       0.9959      -0.092
   30      1.0061       1.0008      0.047
   ======  ===========  ==========  ============
   min     0.9906       0.9801      -0.218
   max     1.0228       1.0127      0.154
   mean    1.0054       0.9936      0.000
   sigma   0.0066       0.0066      0.085
   worst   1.0228 (28)  0.9801 (6)  -0.218 (1)
   ======  ===========  ==========  ============
