Block benches at the corner crossings, after the clamps and the gate filter
===========================================================================

Run
   ``python3 benches/crossings.py build/crossings/table.md`` with ``--bench`` for dxcc_char,
   dxcc_step, dxcc_lin, overload, vg_loop, dac_step, runwin and replica (the blocks that the
   folding-node clamps, the gate filter and the four-period decision changed; ``make crossings
   CROSSINGS="..."`` runs the same), on commit 30aa974, schematic. dxcc_lin runs four mismatch
   samples at each point. The crossings are those of runs/crossings.rst, whose other benches
   (vg_table, levelshift, comparator, dump) were not run again.

Result
   Every run gave its figures. Beside the rows already on the pending list (dxcc_rx, dxcc_noise,
   dxcc_copy_hd2_mismatch, replica_tau), two rows miss at ff_wcs_hot (ff transistors, wcs
   passives, 85 C), which no locked corner reaches:

   * dxcc_y_range reads 98.7 mV against 150 (243 mV on commit d083e01). The clamp gates rest at
     0.008 to 0.027 V there, so the clamps are off; the folding nodes rest at 0.42 to 0.50 V
     and the NMOS output gates at 0.65 and 0.72 V, so the folding cascodes keep only 0.18 to
     0.30 V. Their bias comes from rppd drops on a 3 uA branch, which the wcs passives enlarge.
   * dac_settle reads 253.0 ns against 250 (249.5 ns on d083e01), with the gate filter's load.

   The overload rows hold at every crossing (0.231 to 0.286 V, 1.92 to 2.24 us), and the X
   overshoot reaches 9.53 % at ss_bcs_hot (6.46 % on d083e01). The vg loop keeps 72.6 degrees or
   more with the gate filter in circuit and 78.4 or more with it bypassed:

   ===========  ========  ========
   Crossing     bypassed  filtered
   ===========  ========  ========
   ss_cold      97.9      89.8
   ff_hot_low   78.4      72.6
   ff_hot_high  80.5      72.7
   ss_bcs_cold  89.1      80.1
   ss_bcs_hot   81.6      72.7
   ff_wcs_cold  96.4      86.3
   ff_wcs_hot   87.5      86.4
   ===========  ========  ========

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
        - 258.1 ohm (missed)
        - 347.6 ohm (missed)
        - 340.2 ohm (missed)
        - 209.7 ohm (missed)
        - 363.8 ohm (missed)
        - 236.8 ohm (missed)
        - 505.5 ohm (missed)
      * - dxcc_char, dxcc_y_range (at least 150)
        - 201.1 mV
        - 190.8 mV
        - 162.8 mV
        - 228.1 mV
        - 321 mV
        - 165.3 mV
        - 98.68 mV (missed)
      * - dxcc_char, dxcc_noise (at most 10)
        - 8.902 nV/rtHz
        - 13.02 nV/rtHz (missed)
        - 13.03 nV/rtHz (missed)
        - 9.018 nV/rtHz
        - 13.35 nV/rtHz (missed)
        - 8.618 nV/rtHz
        - 13.37 nV/rtHz (missed)
      * - dxcc_char, dxcc_supply (at most 230)
        - 207.6 uA
        - 210.9 uA
        - 213.2 uA
        - 210 uA
        - 209 uA
        - 211.5 uA
        - 214 uA
      * - dxcc_step, dxcc_overshoot (at most 10)
        - 0.11 %
        - 0.01001 %
        - 5.232 %
        - 4.72 %
        - 9.532 %
        - 0.01 %
        - 0 %
      * - dxcc_lin, dxcc_copy_err (at most 1)
        - 0.01242 %
        - 0.007875 %
        - 0.01575 %
        - 0.01704 %
        - 0.01454 %
        - 0.01039 %
        - 0.01232 %
      * - dxcc_lin, dxcc_copy_ratio (at most 2.33)
        - 1.857 %
        - 1.861 %
        - 1.813 %
        - 2.028 %
        - 1.884 %
        - 1.779 %
        - 1.535 %
      * - dxcc_lin, dxcc_copy_hd2 (at most -60)
        - -64.38 dB
        - -64.53 dB
        - -64.85 dB
        - -65.9 dB
        - -64.27 dB
        - -64.99 dB
        - -62.62 dB
      * - dxcc_lin, dxcc_copy_hd2_mismatch (at most -60)
        - -54.57 dB (missed)
        - -51.64 dB (missed)
        - -55.47 dB (missed)
        - -55.21 dB (missed)
        - -55.55 dB (missed)
        - -53.46 dB (missed)
        - -53.96 dB (missed)
      * - dxcc_lin, dxcc_lin_check_hd2 (at least -40.05, at most -39.95)
        - -40 dB
        - -40 dB
        - -40 dB
        - -40 dB
        - -40 dB
        - -40 dB
        - -40 dB
      * - dxcc_lin, dxcc_lin_check_hd3 (at least -60.05, at most -59.95)
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
      * - dxcc_lin, dxcc_lin_check_copy (at least -60.05, at most -59.95)
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
        - -60 dB
      * - overload, overload_fold_excursion (at most 0.3)
        - 0.258 V
        - 0.264 V
        - 0.25 V
        - 0.2311 V
        - 0.2862 V
        - 0.2472 V
        - 0.2548 V
      * - overload, overload_recovery (at most 2.5)
        - 2.244 us
        - 1.936 us
        - 1.92 us
        - 2.165 us
        - 1.981 us
        - 2.058 us
        - 1.94 us
      * - vg_loop, vg_loop_pm (at least 60)
        - 89.83 deg
        - 72.61 deg
        - 72.66 deg
        - 80.13 deg
        - 72.71 deg
        - 86.27 deg
        - 86.38 deg
      * - dac_step, dac_step_f0 (at most 2)
        - 1.515 %
        - 1.055 %
        - 1.059 %
        - 1.465 %
        - 0.929 %
        - 1.711 %
        - 1.069 %
      * - dac_step, dac_settle (at most 250)
        - 227.8 ns
        - 217.8 ns
        - 218.2 ns
        - 191.6 ns
        - 217.7 ns
        - 229.2 ns
        - 253 ns (missed)
      * - dac_step, sar_settle (at most 500)
        - 110.5 ns
        - 82.29 ns
        - 83.65 ns
        - 81.55 ns
        - 87.5 ns
        - 107.6 ns
        - 115.6 ns
      * - dac_step, vref_current (at most 5)
        - 3.963 uA
        - 3.992 uA
        - 4.008 uA
        - 3.991 uA
        - 3.996 uA
        - 3.995 uA
        - 3.999 uA
      * - runwin, runwin_window (at most 0.75)
        - 0.07138 ns
        - 0.06795 ns
        - 0.05856 ns
        - 0.06715 ns
        - 0.08276 ns
        - 0.04967 ns
        - 0.06244 ns
      * - runwin, runwin_edges (at most 1)
        - 0.2154 ns
        - 0.2171 ns
        - 0.1914 ns
        - 0.1999 ns
        - 0.2533 ns
        - 0.1586 ns
        - 0.2074 ns
      * - replica, replica_tau (at most 1)
        - 1.755 % (missed)
        - 2.445 % (missed)
        - 1.774 % (missed)
        - 1.526 % (missed)
        - 1.939 % (missed)
        - 1.375 % (missed)
        - 1.714 % (missed)
