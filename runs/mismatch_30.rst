30-sample mismatch run
======================

Run
   ``CALIBRATE_SENSOR=off signoff sim signoff/biquad.toml calibrate --corner tt --samples 30 -j 6``
   on commit d083e01 (the first command of ``make mismatch``), schematic, then
   ``python3 benches/mismatch_table.py --samples 30`` on its output. Each sample is one
   calibration transient from the supply ramp and the static runs at its code, as in CI. The
   sensor runs were left out (their four rows print "not measured" in this run).

   The ff_cold run is ``CALIBRATE_SENSOR=off signoff sim signoff/biquad.toml calibrate --corner
   ff_cold --samples 30 -j 5 --out build/signoff/mismatch_ff_cold`` (the second command of ``make
   mismatch``) on commit 3352c72, schematic, then ``python3 benches/mismatch_table.py --samples 30
   build/signoff/mismatch_ff_cold``; its result is below the tt one. The tt record was not made
   again on this commit. An earlier start at ff_cold on commit 30aa974 was stopped after three
   calibrations.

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

Result at ff_cold
   Every sample calibrated and gave its figures. BP f0 0.9998 to 1.0289 MHz (mean 1.0118, sigma
   0.0077), Q 0.963 to 1.017 (mean 0.981, sigma 0.012), LP gain -0.155 to +0.196 dB (sigma 0.077
   dB): bp_f0 (+-5 %), bp_q (+-10 %) and the LP gain within +-0.5 dB hold in all 30, and the LP
   gain within +-0.2 dB in all 30. The calibrated code lies within one of the static search's code
   in 28 samples and two above it in samples 25 and 27 (12 against 10, 11 against 9); the
   code_error row judges the nominal run only (10 against 9). 16 of the 30 calibrations stopped
   once or twice in or just after the supply ramp (0.70 to 1.87 us) and ran again
   (runs/tran_retried.rst); a transient cost 60,458 to 63,911 iterations where it ran through, and
   up to 107,682 with two retries. The folding nodes' largest excursion after the ramp was 0.254
   to 0.307 V, over 0.3 V in samples 7, 8, 14 and 23 (the cal_fold_excursion row), each a rise of
   fa2 (the second conveyor's, the first's in sample 14) at 14.13 us, where the replica's top
   switches close with a code step and the plates' charge kicks m1 and m2.

   ======  ===========  ===========  ============
   Sample  f0 (MHz)     Q            LP gain (dB)
   ======  ===========  ===========  ============
   1       1.0175       0.9871       -0.138
   2       1.0051       0.9726       -0.134
   3       1.0101       0.9780       0.056
   4       1.0135       0.9810       0.196
   5       1.0131       0.9739       -0.121
   6       1.0102       0.9711       -0.055
   7       1.0001       0.9918       -0.067
   8       1.0141       0.9791       -0.081
   9       1.0149       0.9858       -0.017
   10      1.0086       0.9757       0.042
   11      1.0177       0.9798       0.012
   12      1.0156       0.9834       -0.123
   13      1.0069       0.9781       -0.026
   14      1.0034       0.9627       0.010
   15      1.0166       0.9776       -0.155
   16      1.0110       0.9733       0.042
   17      1.0106       0.9770       -0.017
   18      1.0047       0.9754       0.057
   19      1.0072       0.9775       0.031
   20      1.0204       1.0133       -0.046
   21      1.0036       0.9753       -0.061
   22      1.0052       0.9797       0.028
   23      1.0146       0.9778       -0.054
   24      1.0031       0.9703       0.046
   25      1.0289       1.0165       0.005
   26      1.0223       0.9753       0.004
   27      1.0272       1.0079       -0.030
   28      1.0051       0.9721       0.016
   29      1.0230       0.9800       -0.106
   30      0.9998       0.9656       0.067
   ======  ===========  ===========  ============
   min     0.9998       0.9627       -0.155
   max     1.0289       1.0165       0.196
   mean    1.0118       0.9805       -0.021
   sigma   0.0077       0.0124       0.077
   worst   1.0289 (25)  0.9627 (14)  0.196 (4)
   ======  ===========  ===========  ============
