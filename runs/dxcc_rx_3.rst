DXCCII Rx, attempt 3: more input-pair current in the Xp loop
============================================================

Change
   Attempt 2 with the Xp follower's input tail at 36 uA instead of 24 uA, its folding sinks and
   their degeneration widened to keep a 4 uA branch.

Run
   As attempt 2.

Result
   Rx 92, 77, 138 and 57 ohm at tt, ss_cold, ss_hot and ff_cold, against 98, 83, 145 and 63;
   the supply rose to 223 to 225 uA of the 230 allowed. The Xp overshoot at ff_cold rose to 18 %,
   because the unity-gain frequency moved up with the input pair's gm toward the same second
   pole. With the degeneration that the noise and matching budgets need (3 kohm, the conveyor in
   cells/dxcc.spice), the same loop gives about 300 ohm at tt and 440 ohm at ss_hot, so the row is
   left unmet with its best figure from the conveyor as built.
