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
   calibrations. Both runs were made again on commit 2ffb7ee, after the replica's top switches got
   their gate driver (ff_cold with ``-j 5``, tt with ``-j 4``); those results are the last two
   below.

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

Result at ff_cold with the replica's gate driver (commit 2ffb7ee)
   Every sample calibrated and gave its figures. BP f0 1.0054 to 1.0352 MHz (mean 1.0182, sigma
   0.0084), Q 0.964 to 1.014 (mean 0.981, sigma 0.012), LP gain -0.157 to +0.198 dB (sigma 0.077
   dB): bp_f0, bp_q and the LP gain hold in all 30. The folding nodes' largest excursion after the
   ramp is 0.206 to 0.261 V (0.254 to 0.307 V before), so cal_fold_excursion holds in all 30 with
   39 mV to spare. f0 lies 0.6 % higher on average than before, because the replica's decay
   constant moved 0.3 % nearer R_rep C_rep / 2, and the calibrated code lies two above the static
   search's code in 7 samples (1, 15, 20, 21, 23, 25 and 27; 2 of 30 before); the code_error row
   judges the nominal run (10 against 9). 15 of the 30 calibrations stopped once (sample 27 twice)
   in or just after the supply ramp (0.64 to 2.05 us) and ran again; a transient cost 63,029 to
   67,079 iterations where it ran through, and 73,540 to 107,538 with retries.

   ======  ==========  ===========  ============
   Sample  f0 (MHz)    Q            LP gain (dB)
   ======  ==========  ===========  ============
   1       1.0352      0.9890       -0.140
   2       1.0096      0.9732       -0.134
   3       1.0225      0.9782       0.055
   4       1.0208      0.9813       0.198
   5       1.0097      0.9735       -0.121
   6       1.0147      0.9717       -0.055
   7       1.0092      1.0031       -0.072
   8       1.0135      0.9786       -0.080
   9       1.0225      0.9876       -0.017
   10      1.0226      0.9760       0.042
   11      1.0219      0.9796       0.011
   12      1.0122      0.9828       -0.122
   13      1.0057      0.9784       -0.026
   14      1.0203      0.9640       0.009
   15      1.0346      0.9796       -0.157
   16      1.0109      0.9740       0.042
   17      1.0149      0.9765       -0.017
   18      1.0220      0.9742       0.053
   19      1.0054      0.9761       0.031
   20      1.0265      1.0138       -0.046
   21      1.0267      0.9771       -0.062
   22      1.0143      0.9788       0.027
   23      1.0261      0.9787       -0.054
   24      1.0113      0.9713       0.047
   25      1.0298      1.0056       0.005
   26      1.0193      0.9744       0.005
   27      1.0300      1.0079       -0.030
   28      1.0126      0.9735       0.017
   29      1.0128      0.9792       -0.105
   30      1.0071      0.9643       0.064
   ======  ==========  ===========  ============
   min     1.0054      0.9640       -0.157
   max     1.0352      1.0138       0.198
   mean    1.0182      0.9807       -0.021
   sigma   0.0084      0.0120       0.077
   worst   1.0352 (1)  0.9640 (14)  0.198 (4)
   ======  ==========  ===========  ============

Result at tt with the replica's gate driver (commit 2ffb7ee)
   Every sample calibrated and gave its figures, and none of the 31 calibrations stopped on a
   timestep too small (57,861 to 60,844 iterations). BP f0 0.9964 to 1.0225 MHz (mean 1.0102,
   sigma 0.0071; mean 1.0054 on d083e01), Q 0.978 to 1.003, LP gain -0.165 to +0.175 dB: bp_f0,
   bp_q and the LP gain hold in all 30. The folding nodes' largest excursion after the ramp is
   0.210 to 0.282 V. The calibrated code lies within one of the static search's code in 26
   samples and two above it in samples 1, 12, 15 and 20; the code_error row judges the nominal
   run (29 against 29).

   ======  ==========  ===========  ============
   Sample  f0 (MHz)    Q            LP gain (dB)
   ======  ==========  ===========  ============
   1       1.0225      1.0026       -0.138
   2       1.0160      0.9902       -0.127
   3       1.0115      0.9912       0.045
   4       1.0125      0.9962       0.175
   5       1.0042      0.9864       -0.121
   6       1.0079      0.9839       -0.054
   7       0.9980      0.9915       -0.052
   8       1.0050      0.9939       -0.082
   9       1.0107      0.9990       -0.030
   10      1.0097      0.9913       0.036
   11      1.0119      0.9924       0.002
   12      1.0186      0.9960       -0.122
   13      1.0118      0.9944       -0.033
   14      1.0104      0.9796       0.014
   15      1.0222      0.9948       -0.165
   16      1.0005      0.9885       0.040
   17      1.0079      0.9889       -0.015
   18      1.0118      0.9878       0.047
   19      0.9984      0.9899       0.026
   20      1.0200      0.9939       -0.044
   21      1.0152      0.9901       -0.060
   22      1.0065      0.9928       0.024
   23      1.0123      0.9920       -0.055
   24      1.0012      0.9860       0.047
   25      1.0172      0.9944       -0.016
   26      1.0123      0.9888       0.007
   27      1.0141      0.9911       -0.035
   28      1.0030      0.9867       0.018
   29      1.0173      0.9939       -0.104
   30      0.9964      0.9775       0.055
   ======  ==========  ===========  ============
   min     0.9964      0.9775       -0.165
   max     1.0225      1.0026       0.175
   mean    1.0102      0.9909       -0.024
   sigma   0.0071      0.0052       0.073
   worst   1.0225 (1)  0.9775 (30)  0.175 (4)
   ======  ==========  ===========  ============
