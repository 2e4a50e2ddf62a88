Mismatch runs
=============

``make mismatch`` (sweeps/mismatch.tcl) runs the top bench with 6 fixed mismatch seeds at each of
the three edge-rate conditions of least margin, and the order bench at tt with 10 seeds, on the
extracted core and comparator (the driver and level shifters are schematic). The edge-rate figures
below come from its run of 23 December 2026, 06:36 to 07:10 UTC, with the design files of commit
adccc09; the three conditions were chosen from ``signoff sim signoff/espel.toml top`` on the same
files, whose worst edge margins were 18.8, 20.2 and 22.8 percent. The encoder tables changed after
that run (doc/detector.rst), but only at NMOS counts of 15 and 16 and a PMOS count of 14, which no
sample of these three conditions reached, so every sample's codes stand. The order figures come
from later runs, with the present tables.

Edge rate
---------

Every sample stays inside 1.0 to 2.0 V/ns. The worst is 1.175 V/ns (fs, 105 C, 3.6 V, seed 5), 17.5
percent inside the window.

.. list-table::
   :header-rows: 1

   * - Condition
     - Nominal edge (V/ns)
     - Edge over 6 seeds (V/ns)
     - Counts over 6 seeds (NMOS, PMOS)
   * - fs, 105 C, VDDIO 3.6 V
     - 1.188
     - 1.175 to 1.383
     - 11 to 12, 12 to 13
   * - ff, -40 C, VDDIO 3.0 V
     - 1.664
     - 1.233 to 1.701
     - 11 to 13, 12
   * - fs, -40 C, VDDIO 3.6 V
     - 1.228
     - 1.223 to 1.303
     - 9 to 10, 10

The figure is the rising or falling rate farthest from 1.5 V/ns. A count that moves by one share
moves the code by at most one, because neighbouring table entries differ by at most one code
except at the ends of the tables.

Order at tt
-----------

The order bench at tt ran with three draws of ten mismatch samples each, on 23 December 2026 with
the encoder tables of doc/detector.rst (NMOS steps 10, 12, 13, 15, 24, 25; PMOS steps 10, 12, 13,
15, 20, 21). The first draw is signoff's own (``tclsh sweeps/mismatch.tcl -benches order``,
samples 1 to 10), whose counts the encoder fit reads (doc/order_counts.csv); the other two
(``-seed 1`` and ``-seed 2``, samples 10001 to 10010 and 20001 to 20010, doc/order_counts_seed1.csv
and doc/order_counts_seed2.csv) are not read by the fit and check it.

.. list-table::
   :header-rows: 1

   * - Draw
     - tt counts, NMOS (fractional)
     - tt counts, PMOS (fractional)
     - Smallest process gap
     - Order violations
   * - signoff's own, read by the fit
     - 12 to 13 (10.86 to 12.30)
     - 12 to 13 (11.57 to 12.25)
     - 1.740 shares
     - 0 of 10 samples
   * - seed 1
     - 12 to 13 (10.83 to 12.55)
     - 12 to 13 (11.16 to 12.12)
     - 1.715 shares
     - 0 of 10 samples
   * - seed 2
     - 12 to 13 (11.12 to 12.35)
     - 12 to 13 (11.69 to 12.10)
     - 1.793 shares
     - 0 of 10 samples

Every nominal run gives the same counts (tt 12 and 13, ss 16 and 16, ff 10 and 10 on the NMOS and
PMOS sides), and the nominal smallest gap is 2.02 shares (row process_gap).

Before the refit, the first draw gave one order violation in each of three samples (2, 7 and 10):
the tt process counted 13 on the NMOS side, which the table of that time gave code 3, the code of
ss (16 shares, below that table's step at 17). That fit took its process pairs from the detector
sweep's full corners at 27 C and 3.3 V rather than from the order bench, and took no account of
the count's spread under mismatch (doc/failures.rst). In the twenty samples of the other two
draws, a count left the range of the first draw towards its neighbouring corner once: in one PMOS
sample of the seed 1 draw fs counts 13, where the first draw's lowest is 14. sf counts 11 in that
sample, and the PMOS table steps at 12 and 13, so the pair stays apart. The other counts outside
the first draw's ranges (ss 17 and sf 15 on the NMOS side) lie away from their neighbours.
