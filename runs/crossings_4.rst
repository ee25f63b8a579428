Replica bench at the corner crossings, after the top switches' gate driver
=========================================================================

Run
   ``make crossings CROSSINGS=replica`` (``benches/crossings.py --bench replica``) on commit
   2ffb7ee, schematic. The replica is the only block that changed since runs/crossings_3.rst (its
   top switches' gate driver); the other block benches were not run again. The table is
   build/crossings/table.md.

Result
   The row replica_tau (at most 1 %) misses at every crossing, as it does at the locked corners,
   where it stands on the pending list. It reads 1.014 to 2.126 %, against 1.375 to 2.445 % in
   runs/crossings_2.rst before the driver; the largest is again at ff transistors, bcs passives,
   85 C and 3.0 V.

   ======================================================  ===============  =======
   Crossing                                                replica_tau      Verdict
   ======================================================  ===============  =======
   ss_cold (ss, wcs passives, -40 C, 3.0 V)                1.295 %          missed
   ff_hot_low (ff, bcs passives, 85 C, 3.0 V)              2.126 %          missed
   ff_hot_high (ff, bcs passives, 85 C, 3.6 V)             1.511 %          missed
   ss_bcs_cold (ss, bcs passives, -40 C, 3.3 V)            1.014 %          missed
   ss_bcs_hot (ss, bcs passives, 85 C, 3.3 V)              1.522 %          missed
   ff_wcs_cold (ff, wcs passives, -40 C, 3.3 V)            1.073 %          missed
   ff_wcs_hot (ff, wcs passives, 85 C, 3.3 V)              1.459 %          missed
   ======================================================  ===============  =======
