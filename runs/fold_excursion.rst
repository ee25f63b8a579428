The replica's sample edge and the folding nodes
===============================================

In the 30-sample calibration record at ff_cold on the circuit before this change
(runs/mismatch_30.rst) the row cal_fold_excursion (at most 0.3 V) read 0.303 to 0.307 V in
samples 7, 8, 14 and 23. The largest excursion was on the second conveyor's fa2 at 14.13 us, the
first sample edge of the second pass; in the first pass the same edges lifted the first
conveyor's fa2 by about 0.25 V.

What moves
   m1 and m2 jumped by about 0.18 V at every sample edge.

   * The top switches' gates rose in 0.3 ns, straight from the level shifter. Their overlap and
     channel charge (a few tens of femtocoulombs) lands on the midpoints, which hold only about
     0.1 pF of their own and sit behind the resistor halves; the top plates and the kick divider
     float on the bottom-plate switches and have little capacitance to ground, so the whole
     assembly rose with them, taps included. With the gate slowed the jump fell to about 0.1 V.
   * Each bottom plate steps from its threshold tap to its sample tap, (1 - k) dV within a pass
     and (1 + k) dV at the change of pass, while the top switches close. The top plate must end
     at m1 with its bottom on the sample tap, so about 1.2 pC (1.6 pC at the change of pass)
     passes into m1 or m2 whatever the order of the two moves. Halving dV, and that charge with
     it, moved the jumps by 3 to 19 mV, so it is not most of what is left after the slow gate;
     the rest is not accounted for here.

   On the scale of a nanosecond the X loops do not hold the midpoints, so the Xp pair steers fully
   until the fold clamp catches the node. A smaller defect was found on the way: the sample
   tap's switch gate came straight from its shifter and the threshold tap's through a nand and an
   inverter, so for 1.4 ns each plate held two taps and the kick divider collapsed towards its
   middle. It is not what sets the excursion.

Run
   Copies of the calibration deck of ff_cold sample 7 from the 30-sample run (its cells compared
   line by line with those of the tree before the change, and equal), stopped at 14.6 us, ngspice
   45 in batch, with the nodes above written out. Figures are the highest level of fa2 after the
   supply ramp minus its level at 14.6 us, schematic. The ramp stops on a timestep too small in
   many of these copies (runs/tran_retried.rst); such a copy was run again at a 5 ns ceiling, or
   with ``.options cshunt=1e-17`` (a 0.01 fF capacitor on every node), or at the bench's careful
   setting (xtrtol 7, 2 ns). The residual is the top plate's distance from m1 at the end of
   sampling.

   ==================================================  =========  =========  ========  =========
   circuit                                             fa2, dx2   fa2, dx1   m2 jump   residual
   ==================================================  =========  =========  ========  =========
   before the change                                   0.303 V    0.250 V    +0.216 V  0.00 mV
   top switches 2 um instead of 10 um                  0.289 V    0.223 V    +0.182 V  0.02 mV
   break-before-make tap drivers                       0.309 V    0.256 V    +0.238 V  0.00 mV
   the same and 3 kohm of rppd at each plate           0.287 V    0.230 V    +0.179 V  0.15 mV
   the same and 5 kohm                                 0.277 V    0.221 V    +0.181 V  0.47 mV
   half the divider's dV                               0.290 V    0.237 V    +0.197 V  0.00 mV
   200 kohm in the top switches' gate (a trial only)   0.267 V    0.204 V    +0.134 V  --
   gate driver 0.5/5 um PMOS, 0.5/10 um NMOS           0.271 V    0.206 V    +0.146 V  0.01 mV
   the same with 4 um top switches                     0.267 V    0.203 V    +0.137 V  0.01 mV
   gate driver 0.5/10 um both                          0.257 V    0.176 V    +0.132 V  0.01 mV
   gate driver 0.5/10 um PMOS, 0.5/20 um NMOS          0.257 V    0.170 V    +0.133 V  0.01 mV
   gate driver 0.5/10 um both, 5 kohm at each plate    0.212 V    0.084 V    +0.092 V  0.72 mV
   gate driver 0.5/10 um both, smpl threshold 1 V      0.258 V    0.175 V    +0.132 V  0.01 mV
   the same and 3 kohm at each plate                   0.232 V    0.121 V    +0.105 V  0.27 mV
   ==================================================  =========  =========  ========  =========

   The last two rows had smpl's 0.5/1 um PMOS; the other driver rows kept its 1/0.45 um PMOS,
   fed from the gate.
   The 200 kohm trial slowed the gate's fall as well, so the shared tap closed while the top
   switches still conducted, and it read 0.330 V at a kick edge; it served only to show the gate
   charge.

Attempts
   1. A clamp mirror gain of 8 instead of 4, with the earlier 24/1 um mirror cascode, made the
      rise larger in tt sample 2 (0.311 against 0.303 V), so the clamp's speed is not what sets it.
   2. Break-before-make tap drivers: no change, as the charge above predicts. Not kept.
   3. A slower path into m1 and m2 (narrower top switches, rppd at each plate) and half the
      divider's dV: at most 0.026 V off. The plates' charge has to pass within the 375 ns of
      sampling, and a resistor large enough to matter leaves the plate unsettled by a fraction of
      a millivolt (0.7 mV at 5 kohm), a systematic error in every decision. Not kept.
   4. A gate driver for the top switches that is slow both ways: an inverter from smp and a second
      with 0.5/10 um PMOS and 0.5/20 um NMOS, with smpl taken from that gate through an inverter
      whose threshold is near 1 V, so that the kick still waits for the opening. In the 30-sample
      run at ff_cold (``CALIBRATE_SENSOR=off signoff sim signoff/biquad.toml calibrate --corner
      ff_cold --samples 30``, stopped after the nominal run and 22 samples had finished) the fold
      excursion read 0.207 to 0.262 V against 0.264 to 0.307 V before, and the replica bench's
      decay constant came within 0.29 to 0.90 % of R_rep C_rep / 2 at the locked corners (1.65
      to 1.90 % before; design notes). But 18 of those 23 calibrations stopped on a timestep too
      small and ran again, most of them 15 ns after a kick edge (at 10.52, 13.52, 14.52 us and so
      on), where the slow gate crosses smpl's threshold and the shared tap's nand chain and its
      36 um switches turn on slowly. The ss_cold nominal calibration took 183,440 iterations with
      its retries. The calibrated f0 also rose with the smaller decay-constant error (code 30
      against 29 at tt, 57 against 55 at ss_hot, where code_error read 2). Not kept.
   5. The same driver with a fast fall: a 2/0.45 um NMOS turns the top switches off within a
      nanosecond, so smpl (from the gate, with its earlier 1/0.45 um PMOS) rises as it did before
      and the kick follows the opening as before, while the gate still rises over about 15 ns.
      Kept. In copies of the calibration decks of ff_cold samples 7, 8, 14 and 23 of the 30-sample
      run with this replica (samples 7 and 14 stopped in the supply ramp at a 10 ns ceiling and
      ran at 5 ns) the excursion reads 0.261, 0.257, 0.228 and 0.248 V, against 0.303 to
      0.307 V before.

Result
   In the calibrate bench at the four locked corners (``signoff sim signoff/biquad.toml calibrate
   --corner C``, the nominal run and four samples each, schematic) cal_fold_excursion reads 0.232
   to 0.249 V at tt, 0.245 to 0.267 V at ss_cold, 0.265 to 0.276 V at ss_hot and 0.217 to
   0.241 V at ff_cold, against 0.279 to 0.298, 0.265 to 0.280, 0.266 to 0.280 and 0.264 to
   0.291 V in run D. At ss_hot the sample edge is not the largest event and the figure did not
   move. The calibrated codes are 29, 20, 56 and 10 (29, 19, 55 and 10 in run D; code_error 0, 0,
   1 and 1), and the nominal transients cost 53,535 to 63,410 iterations, up to 5 % more than in
   run D. In the 30-sample run at ff_cold on this commit (runs/mismatch_30.rst) it reads 0.206 to
   0.261 V, against 0.254 to 0.307 V before, so the project's pending row fold_excursion_mismatch
   is gone. The driver also raised f0 there by 0.6 % on average, with the replica's decay
   constant 0.3 % nearer R_rep C_rep / 2.
