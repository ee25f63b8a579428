DXCCII Rx, attempt 1: smaller Miller capacitors
===============================================

Change
   The four Miller capacitors of the first conveyor (0.4 pF, 10 kohm zero resistors) at 0.25 pF,
   everything else as on commit a4dd3a8.

Run
   Copies of dxcc_char and dxcc_step through ``signoff sim signoff/biquad.toml`` at tt, ss_cold,
   ss_hot and ff_cold, and the Xp and Xn loop gains broken at their feedback gates (1 H, 1 F),
   schematic, no mismatch.

Result
   Rx (worse of Xp and Xn) 82, 70, 121 and 53 ohm at tt, ss_cold, ss_hot and ff_cold, against
   116, 100, 173 and 74 ohm before; the loop gain at 1 MHz rose by 3.7 dB. The overshoot of a
   10 mV step rose to 34, 25, 25 and 44 % (Xn), with phase margins of 33 to 51 degrees. The LP
   noise of each conveyor was unchanged (11.3 and 10.9 nA at tt). Rx still misses at ss_hot, and
   the locked overshoot row fails at every corner.
