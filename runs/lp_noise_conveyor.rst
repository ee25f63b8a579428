Conveyor LP noise at 4.5 nA: attempts
=====================================

Start
   Commit 2c60b7f. The noise bench at ss_hot (code 54 searched, 56 the worst of 52 to 56) gives
   5.97 nA for conveyor 1 and 5.92 nA for conveyor 2, 8.77 nA in all and 58.13 dB (57.87 dB with
   10 uA DC at iin). dxcc_char gives Rx 309 ohm at tt and 459 ohm at ss_hot, dxcc_step an Xn
   overshoot of 5.69 % at ff_cold.

Run
   Copies of the noise bench's static deck at ss_hot, code 54, and of the dxcc_char and
   dxcc_step decks at their corners, run by hand with ngspice; they reproduce the figures above
   exactly. The Xp and Xn loop gains were broken at the feedback gates of xpia and xpib2a
   (1 H, 1 F) with the step bench's loads. Schematic, no mismatch. The bench's row takes the
   worst of codes 52 to 56, about 0.06 nA above code 54.

Where the noise is
   In conveyor 1 (5.91 nA at code 54) the Xp output stage gives 25 % of the power, the Zp copy
   25 %, the Zn copy 18 %, the Xn output stage 17 %, the input pairs 10 % and the folding sinks
   and mirrors 4 %. By kind: channel thermal 44 %, the degeneration resistors 26 %, flicker 15 %
   and the PSP gate-induced term 14 %, which is white over 1 kHz to 2 MHz. Conveyor 2's input
   pairs give 21 %.

Attempts
   .. list-table::
      :header-rows: 1

      * - Change
        - Conveyor 1, 2 (nA)
        - Rx tt, ss_hot (ohm)
        - What broke
      * - output and copy degeneration 3 to 6 kohm
        - 5.30, 5.35
        - 378, 583
        - Xn overshoot 22.5 % at ff_cold
      * - output and copy widths halved
        - 5.69, 5.72
        - 339, 522
        - overshoot 10.5 % at ff_cold
      * - 6 kohm with Miller capacitors 0.45 and 0.6 pF to hold Rx
        - 5.33, 5.37
        - 307, 458
        - overshoot 68 % at ff_cold, 22 degrees
      * - Xp input pair twice as wide
        - 5.85, 5.80
        - 271, 409
        - Xp overshoot 22 % at ff_cold
      * - degeneration 12 kohm
        - 4.60, 4.78
        - 517, 850
        - loops ring; Y range 141 mV at ss_hot
      * - larger Xp-loop outputs for flicker
        - 5.86, 5.82
        - 364, 536
        - overshoot 23 % at ff_cold
      * - output quiescent current halved
        - 4.54, 4.78
        - 519, 849
        - loops ring
      * - the same with Miller capacitors 1.5 times larger
        - 4.50, 4.73
        - 770, 1273
        - overshoot 18.6 % at tt
      * - 6 kohm, smaller Miller capacitors and a faster folding mirror
        - 5.34, 5.39
        - 308, 457
        - 3 degrees gained; overshoot 20 % at ff_cold

   None is in the design.

Result
   The white noise current of a degenerated device is 4kT Gm (gamma + gm Rs)/(1 + gm Rs), 0.9 to
   1.0 times 4kT Gm for any degeneration, so the output stages' noise falls only with their
   effective transconductance Gm. Rx at 1 MHz is 1/(Gm T), and T(1 MHz) is about the loop's
   unity-gain frequency over 1 MHz. That frequency can't rise, because the second pole sits near
   twice it and falls with Gm. A fit of the runs at tt gives conveyor 1's noise squared as
   0.9 + 10,500/Rx (nA squared, ohm), so 4.5 nA needs Rx near 540 ohm with a loop that stays
   stable at that Gm, which none of the attempts found. Conveyor 2 stays at 4.7 to 4.8 nA in
   every trade because of its input pairs. More loop gain at 1 MHz at the same unity-gain
   frequency (a third stage with nested Miller compensation), or a filter of lower impedance, are
   the ways left.
