Calibration transient cost, attempt 1: a charge tolerance
=========================================================

Change
   ``option chgtol=1e-12`` in the calibration transient's control block, so that the step
   control stops resolving the sub-femtofarad logic nodes while every filter and replica
   capacitor (4 pC and more) keeps its tolerance. 5e-13 and 2e-13 were tried as well.

Run
   The calibration deck of the circuit as it stood before the input diversion (decks.transient
   of that revision), tt, no mismatch, ngspice 45 in batch with ``rusage all``. A one-shifter
   deck (levelshift into a 36 um switch gate, 20 edges) was run first.

Result
   One shifter: 9,676 transient iterations without the option, 3,321 with 1e-12. Whole circuit
   without the option: 95,213 iterations, code 29. With 1e-12 the transient stopped at 12.63 us
   with "Timestep too small" (trouble with node vref) after 30,364 iterations; with 5e-13 at
   15.38 us after 51,514; with 2e-13 at 11.13 us. Not adopted.
