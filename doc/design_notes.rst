Design notes
============

Each failure met while the first circuit was built, with its cause and fix. Figures come from
schematic simulations at the corner named.

Comparator
----------

PMOS-input StrongARM decided with the wrong sign at ss_hot
   The cross-coupled PMOS pair had its wells on VDD, so with its sources near 2.2 V the body
   effect kept it off until both input drains had charged to the tail voltage, and the
   differential was lost before regeneration. An NMOS-input StrongARM replaced it: its tail
   switch sits in triode, so the input pair still conducts with inputs at 1.05 V at ss_cold.

Latch state biased the decision
   A NAND latch hung directly on the StrongARM outputs loaded them unequally, depending on the
   state it held, and 1 mV inputs always resolved the same way. Equal inverters now buffer both
   outputs ahead of a NOR latch.

Input drains collapsed before regeneration
   With a 20 um tail switch both input drains discharged in under 1 ns and the latch resolved
   on residue. The tail is now a weak 2/1 um device, so the pair integrates for a few ns first.

Whole-circuit transient
-----------------------

A free-running level-shifted clock dominated the CPU time
   XSPICE devices force trtol to 1, and every clock edge through the level shifter and the
   run-window flip-flop cost about 200 time points, 85 % of the run. The controller now sends
   the analog side a gated run clock that carries only the two rising edges that bound each run
   window. Both edges still pass the same gate and shifter, so the window stays one period.
   The first 6 us of the transient dropped from 162 s to 38 s of CPU (tt).

Replica
-------

Decay constant 1.9 % longer than R_rep C_rep / 2
   The replica bench compares the run's decay constant with the product of the DC resistance of
   the four halves and the capacitance seen at one top plate. The halves' gate-channel
   capacitance is distributed along the channel and counts only in part, so the two definitions
   differ by 1.9 % at tt. The filter's own resistors carry the same distributed capacitance, and
   the divider ratio k is centred on the whole-circuit result at tt.
