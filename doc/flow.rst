Logic flow
==========

espel_ctrl is placed and routed by the stock OpenROAD flow for sg13g2_stdcell. ``make flow``
(part of ``make all``) runs flow/flow.tcl, which runs the flow with flow/config.mk on the
project's own synthesised netlist (build/synth/espel_ctrl.v) and writes the routed netlist, its
SPEF and a report into build/flow. flow/gates2spice.tcl then turns the routed Verilog into a
transistor netlist, every added cell included, with the extracted capacitance of net clk as one
capacitor to ground. The flow bench of signoff/espel.toml reads the report of that run
(benches/flow_figures.tcl) and does not run the flow again.

Clock gate
----------

CLK drives exactly one cell, the instance clock_gate (sg13g2_and2_1), whose second input comes
from a latch that is open while the gated clock is low. The synthesis script and the flow bench
both fail if any other cell loads CLK. The kit's integrated clock gate (sg13g2_lgcp_1) was not
used because its internal clock inverters switch all through power-down: with the logic alone at
ff, 105 C and PD high, the running clock cost 345 nA with it and 1.8 nA with the and2 cell. A
wake-up while CLK is high opens the gate at once and shortens the first gated high phase, which
only the synchroniser's first stage sees.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - 20 MHz on CLK, tree built on gclk only (buf_1, at most 8 sinks a leaf)
   * - Corners
     - slow and fast, each with a 5 percent derate (late 1.05, early 0.95)
   * - Ports
     - not buffered, port nets and the gate don't-touch, loads of 3 to 25 fF (the SDC)
   * - Floorplan
     - die 140 by 140 um, core 100 by 100 um, placement density 0.65
   * - Fill
     - sg13g2_fill cells only, placed before detailed routing

Results
-------

From ``make flow`` and ``signoff sim signoff/espel.toml flow`` on 23 December 2026 (the tree of
buf_1 cells, the logic mapped without two-stage cells):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Setup slack
     - 9.219 ns
     - 9.687 ns
   * - Hold slack
     - 0.267 ns
     - 0.114 ns

There are no violations (setup, hold, slew, capacitance, fanout, routing DRC and antenna). The flow
turns 118 synthesised cells into 743, of which 614 are fill cells. The 11 added cells are the
clock tree's eight buf_1 and three fanout buf_1 on active and the count bits. CLK carries 6.2 fF
of wiring.

Power-down on the routed netlist
--------------------------------

The powerdown and detection benches run the routed netlist. At ff and 105 C the macro draws
1.760 uA in power-down (``signoff sim signoff/espel.toml powerdown --corner ff``, extracted core,
routed logic), against the specification's 2 uA. The first routed netlist gave 2.291 uA, and the
section on power-down over the limit in the design failures says what was changed.
