Block benches at the corner crossings
=====================================

Run
   ``make crossings`` (benches/crossings.py) on commit d083e01, schematic, no mismatch: every block
   deck of signoff/biquad.toml once at each crossing through ``signoff sim``. The passives-against-
   transistors crossings come from the two corners of benches/crossings.toml (outside signoff/, so
   CI does not run them) at 3.3 V and 1.2 V with the temperature set by ``--at``. ff at 85 C with
   3.0 V takes vddd 1.08 V where a deck uses it. dxcc_lin, added to the script afterwards, was run
   by hand at the same seven points with four mismatch samples (below).

Crossings
   ss_cold: ss, wcs passives, -40 C, 3.0 V (the locked corner, for reference); ff_hot_low: ff, bcs
   passives, 85 C, 3.0 V; ff_hot_high: ff, bcs, 85 C, 3.6 V; ss_bcs_cold and ss_bcs_hot: ss
   transistors, bcs passives, -40 and 85 C, 3.3 V; ff_wcs_cold and ff_wcs_hot: ff transistors, wcs
   passives, -40 and 85 C, 3.3 V.

Result
   Every run gave its figures and no block stopped working. The rows missed are the three that
   already stand on the pending list at the locked corners: dxcc_rx (208 to 415 ohm), dxcc_noise
   (12.8 to 13.4 nV/rtHz at 85 C) and replica_tau (1.6 to 2.6 %). The X overshoot is within 6.5 %
   at every crossing. dac_settle reads 249.5 ns at ff_wcs_hot against 250 ns, which meets the row
   by 0.2 % and is kept as a case to watch.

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
   * - vg_table, vg_headroom (at least 0.25)
     - 0.3975 V
     - 0.5405 V
     - 1.141 V
     - 0.7598 V
     - 0.6811 V
     - 0.8461 V
     - 0.7517 V
   * - dxcc_char, dxcc_rx (at most 100)
     - 259.3 ohm (missed)
     - 347.9 ohm (missed)
     - 340.4 ohm (missed)
     - 208.3 ohm (missed)
     - 362.9 ohm (missed)
     - 238.1 ohm (missed)
     - 415.1 ohm (missed)
   * - dxcc_char, dxcc_y_range (at least 150)
     - 217.6 mV
     - 264.3 mV
     - 243 mV
     - 214.2 mV
     - 309.6 mV
     - 166.7 mV
     - 243 mV
   * - dxcc_char, dxcc_noise (at most 10)
     - 8.899 nV/rtHz
     - 12.97 nV/rtHz (missed)
     - 12.95 nV/rtHz (missed)
     - 9.008 nV/rtHz
     - 13.35 nV/rtHz (missed)
     - 8.613 nV/rtHz
     - 12.77 nV/rtHz (missed)
   * - dxcc_char, dxcc_supply (at most 230)
     - 205.1 uA
     - 204.4 uA
     - 206.3 uA
     - 207.2 uA
     - 204.2 uA
     - 207.6 uA
     - 205 uA
   * - dxcc_step, dxcc_overshoot (at most 10)
     - 0.07001 %
     - 1.311 %
     - 5.954 %
     - 3.02 %
     - 6.461 %
     - 0.03001 %
     - 0 %
   * - vg_loop, vg_loop_pm (at least 60)
     - 86.23 deg
     - 67.26 deg
     - 67.28 deg
     - 75.11 deg
     - 67.99 deg
     - 83.27 deg
     - 80.83 deg
   * - dac_step, dac_step_f0 (at most 2)
     - 1.515 %
     - 1.055 %
     - 1.059 %
     - 1.465 %
     - 0.929 %
     - 1.711 %
     - 1.069 %
   * - dac_step, dac_settle (at most 250)
     - 224.9 ns
     - 215.9 ns
     - 215.9 ns
     - 190.9 ns
     - 219.7 ns
     - 226.1 ns
     - 249.5 ns
   * - dac_step, vref_current (at most 5)
     - 3.963 uA
     - 3.992 uA
     - 4.008 uA
     - 3.991 uA
     - 3.996 uA
     - 3.995 uA
     - 3.999 uA
   * - runwin, runwin_window (at most 0.75)
     - 0.08953 ns
     - 0.05765 ns
     - 0.03726 ns
     - 0.07532 ns
     - 0.09222 ns
     - 0.03639 ns
     - 0.04596 ns
   * - runwin, runwin_edges (at most 1)
     - 0.2107 ns
     - 0.2114 ns
     - 0.1861 ns
     - 0.1954 ns
     - 0.2471 ns
     - 0.1547 ns
     - 0.202 ns
   * - levelshift, levelshift_delay (at most 20)
     - 3.373 ns
     - 3.539 ns
     - 2.752 ns
     - 2.927 ns
     - 3.766 ns
     - 2.385 ns
     - 3.117 ns
   * - replica, replica_tau (at most 1)
     - 1.904 % (missed)
     - 2.591 % (missed)
     - 2.052 % (missed)
     - 1.797 % (missed)
     - 2.144 % (missed)
     - 1.596 % (missed)
     - 1.89 % (missed)
   * - comparator, comparator_decision (at most 50)
     - 3.233 ns
     - 2.818 ns
     - 2.616 ns
     - 2.802 ns
     - 3.447 ns
     - 2.095 ns
     - 2.73 ns
   * - dump, dump_drive (at least 15)
     - 20.52 uA
     - 20.59 uA
     - 20.74 uA
     - 20.61 uA
     - 20.63 uA
     - 20.64 uA
     - 20.66 uA
   * - dump, dump_phase_margin (at least 60)
     - 85 deg
     - 77.01 deg
     - 76.95 deg
     - 78.83 deg
     - 77.02 deg
     - 85.33 deg
     - 82.58 deg
   * - dump, dump_idd_off (at most 0.1)
     - 9.583e-09 uA
     - 0.0003223 uA
     - 0.0006981 uA
     - 1.358e-08 uA
     - 2.894e-05 uA
     - 4.769e-05 uA
     - 0.0004781 uA

dxcc_lin at the crossings
   Nominal, then the range over four mismatch samples. Worst copy-error HD2 (dBc), worst copy
   error against the X current (%), and Zp against -Zn (%).

.. list-table::
   :header-rows: 1

   * - Crossing
     - copy HD2
     - copy HD2, samples
     - copy error, samples
     - Zp against -Zn, samples
   * - ss_cold
     - -64.9
     - -65.6 to -56.3
     - 0.57 to 0.91
     - 0.56 to 1.65
   * - ff_hot_low
     - -64.5
     - -64.9 to -53.7
     - 0.71 to 1.15
     - 0.57 to 2.26
   * - ff_hot_high
     - -63.3
     - -65.1 to -58.0
     - 0.68 to 1.12
     - 0.56 to 2.22
   * - ss_bcs_cold
     - -66.4
     - -67.6 to -57.2
     - 0.63 to 0.99
     - 0.60 to 1.78
   * - ss_bcs_hot
     - -63.8
     - -65.6 to -58.2
     - 0.67 to 1.03
     - 0.56 to 2.06
   * - ff_wcs_cold
     - -64.8
     - -65.4 to -55.2
     - 0.58 to 0.87
     - 0.55 to 1.75
   * - ff_wcs_hot
     - -62.1
     - -63.9 to -56.1
     - 0.62 to 1.03
     - 0.51 to 2.05

   The nominal copy-error HD2 meets -60 dBc at every crossing and Zp against -Zn stays within
   2.33 % in every sample. With mismatch the copy-error HD2 reaches -53.7 dBc (ff_hot_low), as at
   the locked corners (pending row dxcc_copy_hd2_mismatch), and the copy error against the X
   current reaches 1.15 % in a sample, which the dxcc_copy_err row (1 %, no mismatch) does not
   judge.
