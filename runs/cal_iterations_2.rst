Calibration transient cost, attempt 2: trapezoidal integration
==============================================================

Change
   ``option chgtol=1e-12 method=trap`` in the calibration transient's control block.

Run
   As attempt 1, at tt and at ss_cold.

Result
   To 16 us at tt it took 18,048 iterations against about 50,000 without the options, then
   stopped at 16.38 us with "Timestep too small" (trouble with node xbq.ib1). At ss_cold it
   stopped at 9.50 us (node vref). Not adopted.
