Mismatch runs
=============

``make mismatch`` (scripts/mismatch.tcl) runs the top bench with 6 fixed mismatch seeds at each of
the three edge-rate conditions of least margin, and the order bench at tt with 10 seeds. The
figures below come from its run of 23 December 2026, 06:36 to 07:10 UTC, with the design files of
commit adccc09, on the extracted core and comparator (the driver and level shifters are
schematic). The three conditions were chosen from ``signoff sim signoff/espel.toml top`` on the
same files, whose worst edge margins were 18.8, 20.2 and 22.8 percent.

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

Over 10 seeds the tt process counts 12 or 13 shares on both sides. The fractional counts at the
threshold spread over 10.86 to 12.30 shares (NMOS) and 11.57 to 12.25 shares (PMOS), and the
smallest process gap of any sample is 1.74 shares (row process_gap, nominal: 2.02 shares).

Three of the ten samples (seeds 2, 7 and 10) give one order violation each: the tt process counts
13 on the NMOS side, which the table gives code 3, the code of ss. The nominal run counts 12 at tt
and 16 at ss on the NMOS side, but the NMOS table steps from code 2 to code 3 at 13 shares,
one share above tt. The encoder fit places each step between neighbouring process corners where
the edge margin is largest, and takes no account of the count's spread under mismatch. This is a
design miss, listed in signoff/pending (order_under_mismatch). The fix is a fit that keeps each
such step at least one share away from the nominal count of both corners where their gap allows.
