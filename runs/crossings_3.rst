Block benches at the corner crossings, after the mirror cascode and sink changes
===============================================================================

Run
   ``make crossings CROSSINGS="dxcc_char dxcc_step dxcc_lin overload"`` (``benches/crossings.py``
   with ``--bench`` for each) on commit 3352c72, schematic: the benches of the conveyor, the
   only block changed since runs/crossings_2.rst (xpcb1 at 8/1 um, the follower xnhb1 on pb1, the
   sinks' degeneration at 0.2 V). dxcc_lin runs four mismatch samples at each point. The table
   below is build/crossings/table.md, set out by crossing. vg_loop, dac_step, runwin, replica,
   vg_table, levelshift, comparator and dump were not run again: their blocks did not change.

Result
   Every run gave its figures. The Y range at ff transistors, wcs passives and 85 C, 98.7 mV in
   runs/crossings_2.rst, reads 183.1 mV, and no crossing reads under 183 mV. The X overshoot
   is at most 9.36 % (ss, bcs passives, 85 C; 9.53 % in runs/crossings_2.rst) and 7.13 % at ff,
   bcs passives, 85 C and 3.6 V (5.23 % before). The overload rows hold at every crossing (0.223
   to 0.287 V, 1.93 to 2.24 us). The rows that miss are those already on the pending list:
   dxcc_rx (209.5 to 413.1 ohm), dxcc_noise at the 85 C crossings (13.19 to 13.78 nV/rtHz) and
   dxcc_copy_hd2_mismatch (-51.6 to -55.5 dBc).

   .. list-table::
      :header-rows: 1

      * - Bench, row (limit)
        - ss_cold
        - ff_hot_low
        - ff_hot_high
        - ss_bcs_cold
        - ss_bcs_hot
        - ff_wcs_cold
        - ff_wcs_hot
      * - dxcc_char, dxcc_rx (at most 100)
        - 258 ohm (missed)
        - 346.7 ohm (missed)
        - 339.3 ohm (missed)
        - 209.5 ohm (missed)
        - 363.9 ohm (missed)
        - 236.6 ohm (missed)
        - 413.1 ohm (missed)
      * - dxcc_char, dxcc_y_range (at least 150)
        - 200.4 mV
        - 261.7 mV
        - 208.7 mV
        - 234 mV
        - 309.3 mV
        - 197.4 mV
        - 183.1 mV
      * - dxcc_char, dxcc_noise (at most 10)
        - 9.14 nV/rtHz
        - 13.38 nV/rtHz (missed)
        - 13.37 nV/rtHz (missed)
        - 9.279 nV/rtHz
        - 13.78 nV/rtHz (missed)
        - 8.836 nV/rtHz
        - 13.19 nV/rtHz (missed)
      * - dxcc_char, dxcc_supply (at most 230)
        - 208.3 uA
        - 210.8 uA
        - 213.1 uA
        - 211.1 uA
        - 209.5 uA
        - 212 uA
        - 211.3 uA
      * - dxcc_step, dxcc_overshoot (at most 10)
        - 0.12 %
        - 0.4402 %
        - 7.131 %
        - 5.401 %
        - 9.362 %
        - 0.04 %
        - 0 %
      * - dxcc_lin, dxcc_copy_err (at most 1)
        - 0.01305 %
        - 0.007831 %
        - 0.01573 %
        - 0.01821 %
        - 0.01506 %
        - 0.01073 %
        - 0.01067 %
      * - dxcc_lin, dxcc_copy_ratio (at most 2.33)
        - 1.445 %
        - 1.597 %
        - 1.563 %
        - 1.587 %
        - 1.531 %
        - 1.447 %
        - 1.434 %
      * - dxcc_lin, dxcc_copy_hd2 (at most -60)
        - -65.02 dB
        - -64.54 dB
        - -65.05 dB
        - -66.68 dB
        - -64.79 dB
        - -65.42 dB
        - -62.55 dB
      * - dxcc_lin, dxcc_copy_hd2_mismatch (at most -60)
        - -54.54 dB (missed)
        - -51.59 dB (missed)
        - -55.4 dB (missed)
        - -55.19 dB (missed)
        - -55.5 dB (missed)
        - -53.45 dB (missed)
        - -53.84 dB (missed)
      * - overload, overload_fold_excursion (at most 0.3)
        - 0.2513 V
        - 0.2644 V
        - 0.2496 V
        - 0.2233 V
        - 0.287 V
        - 0.2409 V
        - 0.2569 V
      * - overload, overload_recovery (at most 2.5)
        - 2.244 us
        - 1.942 us
        - 1.928 us
        - 2.162 us
        - 1.981 us
        - 2.072 us
        - 1.961 us
