Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it
(headroom, range, start-up, sequences, budgets and CPU time). Each finding below was shown with a
failing case, and the plan was changed before design work began. A second reading of the plan added
the cases S1 to S4, and a reading of the built circuit and of the plan for the drawn core added R10
to R14. A third reading, of the landed design and of the plan beyond the specification (drawn
driver, receive path and output enable, the macro drawn whole), added R15 to R23, some from runs of
the landed design at points and in states that no bench covered. The last column names the test or
run that covers the case in this release, or says that its step is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two sg13_hv diode drops above the zero-TC point take about 2.5 V, so at VDDIO 3.0 V the
       stack output lies below the reference and the PMOS code is stuck at 7.
     - blocking
     - One diode per detector. The diode foot sits 1.0 to 1.6 V above ground.
     - Detector sweep (doc/det_sweep.csv), startup bench (stack outputs at every corner), order
       bench, top bench at VDDIO 3.0 V.
   * - R2
     - A 4-bit count with Cs:Ca of 2:16 either merges tt and ff or saturates at tt and 3.0 V.
     - blocking
     - 5-bit step counter saturating at 24, Cs:Ca 2:32, VREF 0.55 V, V0 = 32/41 of VREF. The
       sweep gives counts of 4.2 to 19.2 over every condition.
     - Detector sweep, order bench, edge-rate rows at both VDDIO ends.
   * - R3
     - With one diode and the first divider, VS reached 1.19 V, above VDD, and forward-biased the
       well of an sg13_lv sampling switch.
     - degrading
     - The divider is set so that VS stays at or below 0.96 V over every condition, under
       VDD - 0.1 V = 0.98 V at the lowest VDD.
     - The project's own row stack_headroom (startup bench, VDD - 0.1 V less the higher VS) at
       every corner, with the planted fault divider_leg_rhigh; detector sweep.
   * - R4
     - An NMOS diode near its zero-TC density moves VS by under half a count from -40 to 105 C,
       while the output stage loses a quarter of its drive.
     - degrading
     - The diodes run at about 1.3 V of overdrive, where VGS rises by 0.2 V from -40 to 105 C.
       The divider is rppd alone; see the note on the rhigh leg below.
     - Edge-rate rows at -40 and 105 C at every corner.
   * - R5
     - Flip-flops, gates, the clock gate and a phase generator on the raw clock draw 2.1 to 3.2 uA
       in power-down at ff and 105 C.
     - blocking
     - One clock gate at the pin, phases on the gated clock, one shared counter, at most 20
       flip-flops.
     - Powerdown bench with the synthesised logic in transistors at every corner; the top bench
       counts a strobe while PD is high as a fault.
   * - R6
     - READY cleared only by PD can power up high, and the OE shifter can settle high when VDDIO
       rises first, so the pad drives before READY.
     - blocking
     - RESETB clears the sequence and READY. Every level shifter powers up with its output low.
     - Top bench ramps VDDIO before VDD and counts pad drive before READY; reset test in Icarus.
   * - R7
     - Ca floats during power-down and sits below 0.4 V for the first 100 ns after PD falls.
     - blocking
     - Ca is held at its reference while PD is high.
     - Row accumulator_low over the top run.
   * - R8
     - The first strobe sees V0 and the last decision is registered a cycle later, so the count
       phase is two cycles longer than planned.
     - minor
     - The count phase is budgeted as saturation plus two cycles, 33 cycles in all.
     - Logic bench checks the latched code against the table at ceil(n*) for n* near 1, 12 and 24.
   * - R9
     - The first CI time estimate was about five times too low.
     - degrading
     - CPU time of one tt run of each bench is recorded (doc/cpu_time.rst); the clock stops after
       READY and decks save only the nodes they measure.
     - doc/cpu_time.rst; CI prints its wall time.
   * - R15
     - Once signoff/espel.toml names espel_drv's layout, every driver simulation takes the
       extraction, so the planted width slip in spice/espel_out.spice moves no model figure and is
       no longer caught.
     - blocking
     - The model fault is a slip in layout/espel_drv.tcl (drv_bit2_enable_slip, built by
       ``make layout``). A width slip could not be drawn in place (doc/failures.rst), so the slip
       takes the bit-2 NG half's enable from the base enable line. The schematic slip stays as an
       LVS fault.
     - Faults drv_bit2_enable_slip (row model_edge_rate, signoff/espel.toml) and
       driver_leg_width_slip (LVS, signoff/driver.toml), both in CI.
   * - R16
     - A receive measurement that fails inside the top bench voids its binding rows.
     - degrading
     - Receive measures start at a sentinel and are listed in may_fail, or run in a deck of their
       own.
     - Covered. The top bench measures the receiver after its last wake-up: OE falls, IE rises, a
       switch connects the 50 ohm source 150 ns later, and every receive measure starts at a
       sentinel and is in may_fail. Rows rx_threshold_rise, rx_threshold_fall, rx_hysteresis,
       rx_delay and rx_delay_match were met at the 20 conditions beside the binding rows in the
       clean-clone CI of commit 30586e7. ``make rx-off`` runs the top bench at tt with IE held
       low (tests/cases/receiver_off.patch on a copy): the receive figures stayed at their
       sentinels and were printed as missed, and every other row was met.
   * - R17
     - The extracted driver and the later configurations push CI past 30 minutes.
     - degrading
     - Each step times one top run with its new extraction before anything is trimmed, and decks
       are shortened where they idle.
     - doc/cpu_time.rst (top run with the extracted driver at tt); CI prints its wall time. With
       KLU and a 0.25 ns PRBS step the clean-clone CI of commit 07649fd took 2003 s, and that of f873d00
       1931 s. Unmet after three attempts, out of reach with these benches on this machine (on the pending list).
   * - R18
     - A floating pad in the powerdown deck settles near 0.7 V, where a receiver that fails to cut
       off hardly conducts.
     - minor
     - A bench source that ramps with VDDIO holds the pad at VDDIO/2 through a high resistance.
     - Covered. The powerdown bench keeps IE high and OE high and holds the pad from its own
       source through 2 kohm (10 kohm left the pad still charging in the second window,
       doc/failures.rst); the pad sat at 0.49 to 0.50 VDDIO in both windows. powerdown_current
       was 1.868 uA at ff in the CI of 30586e7, and row rx_powerdown_vdd holds the receiver's VDD
       cells to 50 nA (26.4 nA at ff, 105 C).
   * - R19
     - The whole macro can't pass LVS with five buffers outside espel_ctrl, and its flat extraction
       breaks the top bench's probes.
     - blocking
     - The buffers move into espel_ctrl or are placed by the script, and the macro row has a deck
       of its own.
     - Not built yet (macro step).
   * - R20
     - The powerdown bench held PD high from power-up, and after a full wake-up the same netlists
       draw more (1.7876 uA at ff).
     - degrading
     - The powerdown bench measures from power-up and again after a full wake-up with PD raised,
       and prints the larger.
     - Row powerdown_current at every corner, in CI. In the clean-clone CI of commit 07649fd the
       state after a wake-up gave 1.828 uA at ff against 1.777 uA from power-up. The deck runs with
       KLU and gear and 50 fF on each input pin, without which the wake-up at ss, -40 C did not
       finish (doc/failures.rst).
   * - R21
     - The datasheet gave no minimum or maximum for VREF or the CLK frequency.
     - degrading
     - VREFN and VREFP 0.54 to 0.56 V, CLK 16 to 24 MHz, each shown by top runs at its ends at the
       conditions of least margin.
     - sweeps/ranges.tcl and doc/ranges.csv, outside CI (doc/datasheet.rst, Operating conditions).
   * - R22
     - scripts/ held every kind of tool, and the model bench sourced sweep scripts.
     - degrading
     - Bench commands and their measurement scripts sit in benches/, sweeps and fits in sweeps/,
       plots in plots/, the flow's scripts in flow/, and the shared procedures in benches/lib.tcl.
       No bench sources a sweep.
     - CI after the move, with every row as before.
   * - R23
     - ``make typical`` ran five conditions for 6.4 minutes and printed neither the codes nor the
       edges at tt.
     - degrading
     - ``make typical`` runs the top bench at tt, 27 C, 3.3 V alone and ends with a summary of the
       counts, codes, READY time and both edge rates (benches/top_summary.tcl).
     - The summary's own tests in tests/run.tcl (known answer, missing and garbled logs);
       ``make typical`` in a fresh clone.
   * - S1
     - After one wake-up, READY and the done state were never cleared, so a later wake-up drove the
       pad with old codes without measuring, and a PD rise during counting froze the stacks on.
     - blocking
     - PD high clears the sequence, the synchroniser, READY and DET_EN at once, but not the codes.
     - Top bench: a wake-up interrupted during counting, a full one, then PD high and a third
       wake-up that must measure again; logic bench.
   * - S2
     - One edge-rate figure stood for two edges against a two-sided limit, so an edge outside the
       window could hide behind the other.
     - degrading
     - The top bench's edge_vns is the rising or falling rate farthest from 1.5 V/ns.
     - Own tests of the edge selection with unequal edges in both orders.
   * - S3
     - Power-down current judged on the synthesised netlist misses the cells that the flow adds
       (clock-tree, port and hold buffers).
     - degrading
     - The powerdown bench must run on the routed netlist once the flow exists.
     - The powerdown bench runs the routed netlist (make flow) with every added cell and the
       wire load on CLK, at every corner. The first routed netlist gave 2.291 uA at ff, 105 C,
       and the logic was made to leak less (doc/failures.rst).
   * - S4
     - Encoder tables fitted to schematic counts can put a boundary where the extracted core
       counts one less, which moves the edge rate out of its window unseen.
     - degrading
     - The tables must be refitted to the extracted core's counts, and the edge-rate conditions
       rerun with the extracted core's codes.
     - ``make core-counts`` on the extracted core (doc/core_counts.csv), the tables fitted to
       it, and the edge-rate rows on the extracted core.
   * - R10
     - Per unit of log edge rate the count weighs VDDIO three to six times more than process, so
       the encoder plateaus and the worst edge margin was 2 percent (1.024 V/ns at ss, 105 C,
       3.6 V).
     - degrading
     - Two shares a clock period, a comparator threshold that rises with VDDIO (0.06 VDDIO +
       0.64 VREF), and encoder tables fitted for the largest worst-case margin to 1.0 to 2.0 V/ns.
     - Edge-rate rows at every condition on the extracted core; ``make mismatch`` (top bench, 6
       seeds at the three conditions of least margin, every sample inside the window), recorded in
       doc/mismatch.rst.
   * - R11
     - CLK loads the clock-gate latch and its AND gate, so the stock clock-tree step buffers the
       free-running clock, which toggles through power-down.
     - blocking
     - The clock gate is one instantiated cell and the tree is built on the gated net.
     - The clock gate is one sg13g2_and2_1 (the kit's integrated clock gate toggles inside
       through power-down), the synthesis script and the flow bench fail if any other cell loads
       CLK, and rows flow_setup_slack, flow_hold_slack and flow_violations. Power-down on the
       routed netlist is under S3.
   * - R12
     - ss, tt and ff at 27 C lay 0.9 and 0.6 count apart, so their order rested on where an
       integer fell.
     - blocking
     - Two shares a clock period, which doubles every count in the same time.
     - The project's own row process_gap (order bench, smallest fractional gap, at least one
       share) and row codes_ordered, both on the extracted core. Under mismatch the order bench
       at tt ran three draws of 10 samples (``make mismatch`` and its -seed option); the encoder
       fit reads the first and keeps every pair apart over its spread, and no sample of the
       three draws breaks the order (doc/mismatch.rst).
   * - R13
     - The plain equation's counts miss the transistors' by one count, so a refit on them moves
       edges by up to 12 percent.
     - degrading
     - The tables are fitted to counts from a transient of the core that reads the accumulator
       at each strobe (sweeps/core_counts.tcl), which also gives the step ratio, V0 and VTH.
     - doc/core_counts.csv and the edge-rate rows; the model bench takes the step ratio, V0 and
       trip from the same core run at each corner, and row model_agreement (doc/model.rst).
   * - R14
     - The benches did not fit 30 minutes of CI on 8 cores once the core is extracted.
     - degrading
     - One extracted top run at tt is timed first, idle stretches of the decks are cut and no
       row is dropped.
     - doc/cpu_time.rst; CI prints its wall time.

The rhigh leg of the divider
----------------------------

The plan put rppd over rhigh so that the divider ratio falls when hot. The detector sweep showed
that the ratio then also moves with the resistor corner, and the corners pair ff with res bcs and ss
with res wcs. At ff the rhigh leg lowers VS and the count reads the device as weaker, against the
direction of the process shift. With both legs of rppd the ratio holds at every resistor corner,
and the diodes' own overdrive supplies the temperature slope.
