Threshold spread with held and detected codes
---------------------------------------------

doc/rx_spread.png shows what the codes remove from the spread of the two thresholds. Every one of
the 20 sign-off conditions (five corners, -40 and 105 C, VDDIO 3.0 and 3.6 V) has four markers,
the rising and the falling threshold as a share of VDDIO, open with the codes held at their tt
values (Ncode 2, Pcode 3) and filled with the codes that the macro detected at that condition. The
limit bands (0.55 to 0.65 and 0.35 to 0.45 VDDIO) are shaded, and the detected Ncode/Pcode pair is
printed at the foot of each condition. doc/rx_spread.csv holds the same figures.

The two sides come from different testbenches. The held thresholds are simulated by the rx bench
through ``signoff sim`` (schematic receiver, extracted code level shifters). The detected ones are
not simulated again, because the top bench costs about 80 CPU minutes over the 20 conditions.
They are read from the folder of a ``signoff run`` report of signoff/espel.toml: rows
rx_threshold_rise and rx_threshold_fall of its values table, and Ncode and Pcode from the top
bench's run logs (extracted core, comparators, level shifters and driver, schematic receiver). The
report.json itself holds only the worst value of each row.

::

    make rx-spread                                   report of the last run in this clone
    make rx-spread REPORT=/path/build/signoff/espel/report.json
    tclsh plots/rx_spread.tcl -rerun 0 -report FILE  draws again from the last rx runs

The target is not part of CI. It fails when the report is absent, is not that of
signoff/espel.toml, or lacks either threshold or a run log at any of the 20 conditions. The first
line of the csv and the plot's title name the report, its verdict, and the commit whose tracked
files match the report's inputs, or the number of inputs that differ from it. The rx runs stay in
build/plots/rx_held_*, two at a time, and take about 100 s (185 s CPU).

The held figures below come from ``make rx-spread`` on the receiver and rx bench of commit
bceaafa (schematic receiver, extracted code level shifters).

.. list-table::
   :header-rows: 1

   * - Threshold, tt codes held
     - Limit (VDDIO)
     - Lowest
     - Highest
     - Spread
     - Outside the limits
   * - rising
     - 0.55 to 0.65
     - 0.546 (fs, -40 C, 3.6 V)
     - 0.704 (sf, 105 C, 3.0 V)
     - 0.158
     - 6 of 20
   * - falling
     - 0.35 to 0.45
     - 0.358 (fs, -40 C, 3.6 V)
     - 0.432 (sf, 105 C, 3.0 V)
     - 0.074
     - none

With the codes held, process sets most of the rising spread, because the rising threshold is the
ratio of NMOS input units to PMOS feedback units: fs lies lowest and sf highest (0.563 and 0.654
VDDIO at -40 C, 3.0 V). From -40 to 105 C the rising threshold climbs by 0.039 to 0.050 VDDIO at
every process and the falling one by 0.025 to 0.029 VDDIO, and VDDIO 3.6 V puts the rising
threshold 0.006 to 0.032 VDDIO lower than 3.0 V. Five conditions lie above the rising band (tt, ff
and sf at 105 C and 3.0 V, sf at 105 C and 3.6 V, sf at -40 C and 3.0 V) and one below it (fs at
-40 C and 3.6 V).

The detected side needs a ``signoff run`` of signoff/espel.toml on the present receiver, and none
has been made yet. Until then doc/rx_spread.csv and doc/rx_spread.png are not committed, and the
detected spreads are not given here.
