Drawn core
==========

espel_core is drawn by one Magic Tcl script, layout/espel_core.tcl, which places the kit's own
device generators (sg13_lv and sg13_hv MOS, cap_cmim, rppd, guard ring) and draws straight wires
between them. ``make layout`` runs it in batch Magic and writes build/layout/espel_core.gds and
build/layout/espel_comp.gds, and ``make layout-png`` draws doc/espel_core_layout.png and
doc/espel_comp_layout.png from them. Nothing under build/ is committed.

.. image:: espel_core_layout.png

Floorplan
---------

The core is 295 um by 109 um (32155 um2). Its axis of symmetry runs north to south through the
middle. The NMOS detector's capacitor array is centred 97 um west of the axis and the PMOS
detector's, mirrored, 97 um east of it. The two comparators sit either side of the axis, mirrored,
each 21 um from it and next to its detector's accumulator and threshold nodes. The phase generator
lies under them, on the axis. The control bus runs along the bottom edge and the stack supplies
(VDDIO, ENB) along the top. Each detector's thick-oxide devices (stack switch, diode, threshold
switches and the local enable inverter) sit over its array inside one guard ring and one
thick-oxide region, with the rppd divider and threshold network in rows beside them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Edge
   * - ENB, VDD, VDDIO, VSS
     - west
   * - HOLD, CLR, SHARE, GCLK, CNT, VREFN, VREFP
     - bottom
   * - CMPN, CMPP
     - top

Every port is labelled on metal in the top cell, in the schematic's order.

Matching
--------

Each detector's 43 capacitor units lie in a 7 by 7 grid with its centre on Cd, surrounded by a ring
of 32 dummy units. Every unit pairs with its image through the centre: Ca takes 16 pairs, Cd the
centre and 4 pairs, Csa and Csb one pair, and 3 pairs are dummies. Every bottom plate is on one
Metal5 sheet at VSS, and the dummies' top plates are at VSS too. The assignment is one table in
the script. Cd's units lie nearer the centre than Ca's (mean squared radius 4.0 against 9.8
units), so a gradient that is not linear does not cancel between them. Csa and Csb, one unit each,
form a pair about the centre, so a linear gradient makes their steps differ in opposite
directions and averages out over two shares.

Each comparator's input pair is a common-centroid cross-quad of four 2-finger halves (A B over
B A). Its drain tracks swap places between the two rows, so each lies once next to the tail and
once next to the gates, and the extraction gives 8.80 and 8.80 fF on the two gates and 7.37 and
7.39 fF on the two drains. The latch tracks that cross the axis leave 6.25 against 6.16 fF on the
latch nodes. The input pair has no dummy fingers at its ends and no guard ring of its own, and its
substrate taps are the VSS rails 4 to 8 um away.

Checks
------

The kit's KLayout deck reports no DRC error on espel_core, and LVS matches 352 devices and 13
ports, as ``signoff run signoff/core.toml`` reports them. On espel_comp alone the same checks give
no DRC error and a match of 51 devices and 6 ports (a trial configuration of the comparator alone,
not in CI). Density and antenna rules are not run. Extraction is capacitance only. Two planted
faults in signoff/core.toml are caught by LVS: a resistor of the wrong material in the schematic
(divider_leg_rhigh) and one capacitor unit of the wrong group in the layout script's table
(capgrid_unit_typo).

Extracted capacitance
---------------------

The extraction adds 1266 fF of wiring to the core. On the detector nodes it adds the figures
below, the same on both sides (total capacitance of the net, to VSS and to other nets, from
``signoff extract signoff/core.toml espel_core``). A cap_cmim unit is 41.3 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - Added
     - Share of its capacitor
   * - csa
     - 8.30 fF (3.63 fF to VSS, 1.58 fF to ACC)
     - 20 percent of Csa
   * - csb
     - 8.31 fF (3.23 fF to VSS, 3.10 fF to ACC)
     - 20 percent of Csb
   * - ACC
     - 94.9 fF
     - 7 percent of Ca
   * - cd
     - 40.0 fF
     - 11 percent of Cd
   * - VTH
     - 16.4 fF
     - 20 percent of its two decoupling units

The added capacitance on Csa and Csb is above the 15 percent that the plan allowed. About half of
it lies inside the array, where the Cs lines run beside the Ca and Cd lines, and half at the
switches' source and drain straps. Two trial changes that left the array in place saved under
0.1 fF, so the encoder tables absorb it instead. The phase lines carry 28 to 45 fF each and the
strobe line 36 fF, against the 10 fF and 8 fF that the schematic assumed.

On the extracted core the steps of the accumulator alternate between the two sampling capacitors
(12.5 and 9.1 mV at the start of a wake-up at tt, 27 C, 3.3 V), where the schematic gives equal
steps. The step ratio over two shares is 0.969 per share, as the capacitor counts give.

Counts
------

``make core-counts`` ran one wake-up of the core with the logic at every condition of the detector
sweep, once on the schematic with the estimated wire loads that it carried before the core was
drawn (doc/core_counts_schematic.csv) and once on the extracted core
(``CORE_NETLIST=build/extracted/espel_core.spice``, doc/core_counts.csv). The extracted core counts
3 to 10 percent fewer shares, 7 percent on average, mostly because of the wiring on Csa and Csb.
The encoder tables in rtl/espel_ctrl.sv are fitted to the extracted counts.

.. list-table::
   :header-rows: 1

   * - Condition
     - NMOS, schematic
     - NMOS, extracted
     - PMOS, schematic
     - PMOS, extracted
   * - ss, 27 C, 3.3 V
     - 15 (14.73)
     - 14 (13.67)
     - 15 (14.71)
     - 14 (13.64)
   * - tt, 27 C, 3.3 V
     - 13 (12.67)
     - 12 (11.88)
     - 13 (12.75)
     - 13 (11.97)
   * - ff, 27 C, 3.3 V
     - 12 (11.36)
     - 11 (10.57)
     - 12 (11.39)
     - 11 (10.58)
   * - sf, 27 C, 3.3 V
     - 15 (14.26)
     - 14 (13.11)
     - 12 (11.57)
     - 11 (10.68)
   * - fs, 27 C, 3.3 V
     - 12 (11.67)
     - 11 (10.82)
     - 15 (14.48)
     - 14 (13.45)
   * - ss, 105 C, 3.0 V
     - 27 (26.91)
     - 25 (24.55)
     - 28 (27.10)
     - 25 (24.67)
   * - ff, -40 C, 3.6 V
     - 9 (8.81)
     - 9 (8.27)
     - 9 (8.81)
     - 9 (8.27)

Each entry is the latched count and, in parentheses, the fractional share count at which the
accumulator crosses VTH. On the extracted core the gaps at 27 C and 3.3 V are 1.79 shares (ss to
tt) and 1.31 shares (tt to ff) on the NMOS side and 1.67 and 1.39 shares on the PMOS side.
