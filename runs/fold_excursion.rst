The replica's sample edge and the folding nodes
===============================================

In the 30-sample calibration record at ff_cold (runs/mismatch_30.rst) the row cal_fold_excursion
(at most 0.3 V) reads 0.303 to 0.307 V in samples 7, 8, 14 and 23. The largest excursion is on
the second conveyor's fa2 at 14.13 us, the first sample edge of the second pass; in the first pass
the same edges lift the first conveyor's fa2 by about 0.25 V.

What moves
   At the end of a decision the top plates sit within about 20 mV of m1 and m2, because the run
   and the threshold kick leave them there once the code is near its final value. The sample edge
   then moves each bottom plate from its threshold tap to its sample tap, a step of (1 - k) dV
   (about 0.15 V) within a pass and (1 + k) dV (about 0.19 V) at the change of pass, while the
   top switches close. The top plate must end at m1 with its bottom on the sample tap, so about
   Ca (1 - k) dV = 1.2 pC (1.6 pC at the change of pass) passes into m1 or m2 whatever the order
   of the two moves. On the scale of a nanosecond the midpoints see only their own capacitance
   and the resistor halves, so m1 or m2 follows the plate by up to 0.22 V before the conveyors'
   X loops respond, and the Xp pair steers fully until the fold clamp catches the node.

   A second, smaller effect was found on the way: the sample tap's switch gate came straight from
   its level shifter, and the threshold tap's through a nand and an inverter, so for 1.4 ns each
   plate held two taps and the kick divider collapsed towards its middle. It is not what sets the
   excursion (attempt 2).

Run
   Copies of the calibration deck of ff_cold sample 7 from the 30-sample run (its cells compared
   line by line with main's and equal), stopped at 14.6 us, ngspice 45 in batch, with the
   nodes above written out. Figures are the highest level of each fa2 after the supply ramp minus
   its level at 14.6 us, schematic. A copy that stopped on a timestep too small in the supply ramp
   was run again at a 5 ns ceiling, as the bench would.

   ==========================================  =========  =========  ====================
   circuit                                     fa2, dx2   fa2, dx1   m2 at 14.13 us
   ==========================================  =========  =========  ====================
   as on main                                  0.303 V    0.250 V    +0.216 V
   top switches 2 um instead of 10 um          0.289 V    0.223 V    +0.182 V
   break-before-make tap drivers               0.309 V    0.256 V    +0.238 V
   the same and 3 kohm of rppd at each plate   0.287 V    0.230 V    +0.179 V
   ==========================================  =========  =========  ====================

Attempt 1: clamp mirror gain
   A clamp mirror gain of 8 instead of 4, with the earlier 24/1 um mirror cascode, made the rise
   larger in tt sample 2 (0.311 against 0.303 V), so the clamp's speed is not what sets it.

Attempt 2: break-before-make tap drivers
   Every bottom-plate switch gate driven by an inverter with a 2 um NMOS and a 0.5/2 um PMOS (the
   nand for the shared tap with 1.7/2 um PMOS), and the two outer taps through two inverters, so
   that every switch turns off within a fraction of a nanosecond and on over one to three. The
   divider no longer collapses, but the excursion is unchanged, as the charge above predicts.

Attempt 3: a slower path into m1 and m2
   Top switches a fifth as wide (about 1.3 kohm), and 3 kohm of rppd between each plate and its
   switch, took off 0.014 to 0.016 V. The charge has to pass within the three half periods of
   sampling: settling to 1e-4 of a 0.19 V step in 375 ns allows a time constant of about 40 ns,
   5 kohm in all with Ca, which still lets up to 38 uA into m2 at the first instant, twice what
   the Xp follower's 16 uA sinks take. A resistor that holds the current to a few microamperes (about 20 kohm)
   would leave a tenth of the step unsettled at the end of sampling, several codes of f0.

Result
   Not met. None of these was kept. What would remove the charge is a change to the sampling
   scheme: top plates precharged from a low-impedance copy of the X common mode before they meet
   m1 and m2, or a sample tap that the bottom plates already hold at the end of a decision. Both
   change the replica's timing or its taps, and wait for the attack on the pending list once the
   specification is built. fold_excursion_mismatch stays on the pending list.
