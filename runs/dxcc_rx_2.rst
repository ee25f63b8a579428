DXCCII Rx, attempt 2: compensation retuned for phase margin, then gain
======================================================================

Change
   On the first conveyor's undegenerated outputs: zero resistors 15 kohm, floating class-AB
   devices and their bias copies twice as wide, folded-branch mirrors 2/1 um instead of 4/2 um,
   and the Miller capacitors split by loop, 0.3 pF on Xp and 0.5 pF on Xn.

Run
   As attempt 1, and the crossings ss transistors with bcs passives at -40 and 85 C and ff at
   85 C with 3.0 and 3.6 V for dxcc_step; dxcc_lin with four mismatch samples at tt; the filter
   core alone at tt with an ideal vg for the noise.

Result
   Rx 98, 83, 145 and 63 ohm at tt, ss_cold, ss_hot and ff_cold; overshoot within 8 % at every
   corner and crossing. This is the lowest Rx reached with the overshoot row met, and it still
   misses at ss_hot. The LP noise stayed at 10.8 and 10.4 nA per conveyor (flicker 9.0 nA), and
   Zp against -Zn read 2.2 to 8.5 % apart in the four samples, so the conveyor's noise and
   matching budgets were not met.
