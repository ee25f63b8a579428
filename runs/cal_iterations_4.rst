Calibration transient cost, attempt 4: step ceiling, trtol, KLU and fewer devices
=================================================================================

Change
   ``set xtrtol=14``, ``option klu`` and a 20 ns step ceiling in the calibration transient's
   control block, with reltol left at 1e-4. One plate select line of five instead of two
   (five level shifters fewer) and 14 kick-divider units instead of 138.

Run
   The calibration deck through ``signoff sim signoff/biquad.toml calibrate`` at every corner,
   first with the options alone on the circuit before the device changes (tt, ss_cold, ss_hot,
   ff_cold, no mismatch, ngspice 45 in batch with ``rusage all``), then with the devices changed
   at every corner with four mismatch samples.

Result
   Options alone, before the device changes: 71,810 iterations at tt (92,362 before) with code
   27 and vg 2.576704 V as before; 65,735 at ss_hot with code 53 (54 before); 75,333 at ff_cold
   with code 8 as before. With KLU as well: 73,462 at tt in 310 s against 357 s with Sparse,
   both while six runs shared the machine, at the same code and vg. After the device changes,
   in the clean-clone CI run on commit 3d7d50f: 73,769 at tt, 74,717 at ss_cold, 68,127 at
   ss_hot and 77,632 at ff_cold without mismatch, 67,898 to 85,855 over the samples' first
   attempts, with codes 28, 19, 55 and 9. ss_cold sample 2 and ff_cold sample 4 stopped in the
   supply ramp and took 95,797 and 104,825 with the careful second run. The row (45,000) is
   still missed.

   reltol 3e-4 from the start stopped with a timestep too small at ss_cold (0.74 us) and
   ff_cold (0.47 us), during the supply ramp, with and without 5 pF on vref, and with a 1 Gohm
   shunt on every node. Run from the ramp's end state (ramp at 1e-4), ff_cold stopped at
   14.13 us in a decision. At tt and ss_hot it ran through in 52,668 and 51,363 iterations.
