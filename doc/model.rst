Real-number model
=================

model/espel_model.sv is a timed model of the whole macro in SystemVerilog with real numbers and
delays and no analog solver. It instantiates the logic's own RTL (the files that mk/logic.mk lists
in LOGIC_RTL), and replaces the detectors, the comparators and the driver chain by the equations
and tables below. Its parameters are plusargs, so one image serves every corner, and each of them
comes from a block bench run at the same corner by the model bench. model/tb_espel_model.sv drives
it through one wake-up and two pad edges.

Equations
---------

While HOLD is high the accumulator of each side sits at VREF. In the START state, when Ca shares
with Cd, it takes the start level V0. The phase generator is modelled by its two enable latches:
the count enable seen while GCLK is high gates the PH2G share (Csa) of the low half that follows,
and that gate passes to the PH1G share (Csb) of the next high half. Every share moves both
accumulators by

    VACC(n+1) = L - (L - VACC(n)) ratio,    L = VS + Da (Csa, odd shares) or VS + Db (Csb)

and 2 ns after the end of the share each comparator output takes the value VACC(n+1) >= VTRIP
and holds it to the next strobe. The logic reads these outputs as the drawn core's comparators,
so it latches the count and the codes itself.

The level offsets Da and Db stand for the charge that the switches and the comparator's kickback
leave on Ca at every share. Without them the recursion towards VS counts 1 to 2 shares more than
the core at tt and ff and 2 fewer at ss (the section on model counts in the design failures). On the drawn core the two sampling capacitors also take different
steps, which the two offsets follow.

The pad floats until READY. After each DOUT edge the pad ramps linearly from the rail at the rate
of the code that sets that edge (Pcode rising, Ncode falling), placed so that it passes 20 percent
of VDDIO (rising) or 80 percent (falling) at the delay that the driver bench measured for that
code. READY enables the pad after the falling delay of the present Ncode. PD clears the sequence
and READY and holds the codes, as the RTL does, and the detectors take no share while it is high.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - vddio, vref
     - supply of the pad, detector reference (0.55 V)
     - the corner
   * - vs_n, vs_p
     - detector stack output, VS
     - core at DC, stacks enabled, HOLD high
   * - ratio_n, ratio_p
     - step ratio per share
     - core transient, steps of one capacitor two shares apart (median)
   * - v0_n, v0_p
     - start level, V0
     - core transient, accumulator when the count enable rises
   * - trip_n, trip_p
     - comparator trip, VTRIP
     - core transient, halfway between the levels before and after the latched count
   * - offset_a_n, offset_b_n, offset_a_p, offset_b_p
     - Da, Db
     - core transient, median of the level that each share of that capacitor heads for, less VS
   * - rise_vns_0 to 7, fall_vns_0 to 7
     - 20 to 80 percent rate at the 10 pF node for each code
     - driver chain, benches/driver.sp with Ncode = Pcode = code
   * - rise_ns_0 to 7, fall_ns_0 to 7
     - DOUT edge to 20 percent rising and to 80 percent falling
     - the same driver runs

Bench
-----

The command bench model (scripts/model_bench.tcl, cell espel_core with espel_ls, espel_predrv and
espel_out) runs at each corner, through signoff's header and netlist:

1. espel_core with its stacks enabled and HOLD high, for VS and VTH, read 300 ns after a supply
   ramp (ngspice finds no operating point for the core at ss, -40 C),
2. one wake-up of espel_core with the logic, the order bench's deck stopped at 1.6 us and given
   the top level's wiring estimates on the core's control and comparator nets, with the
   accumulators read at every strobe,
3. the driver chain at the eight codes,
4. the model in Icarus, at the corner's VDDIO and with those parameters,
5. the whole circuit (spice/espel.spice) for one wake-up and two edges on the model's timeline: PD
   falls at 0.4 us, DOUT rises at 1.6 us and falls at 1.63 us, and the run stops at 1.66 us. Its time step is limited to 0.2 ns, as in the core run.

The logic of the core and whole-circuit runs is compiled from the same files as the model's. The
bench prints both runs' counts, codes, READY time and edges side by side, and the figures below.
It fails when a simulation fails or a figure is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - edge_error_pct, the larger of the rising and falling errors of the model, in percent of the
       whole circuit's rate
     - model_agreement
     - at most 10
   * - edge_vns, the model's rising or falling rate, whichever lies farther from 1.5 V/ns
     - model_edge_rate
     - 1.0 to 2.0 V/ns

Row model_edge_rate holds the model alone to the specification's window, so that a circuit fault
which moves model and transistors alike still fails a row.

Results
-------

The figures below come from ``signoff sim signoff/espel.toml model --corner CORNER --out
build/h2_CORNER`` on the working tree of 23 December 2026 (12:10 UTC runs, parent commit 3cd4a05).
They are the model against the extracted espel_core and espel_comp, with the level shifters,
pre-driver and output stage as schematics. Rates are in V/ns.

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors
     - tt (27 C, 3.3 V)
     - ss (-40 C, 3.0 V)
     - ff (105 C, 3.6 V)
   * - NMOS count, shares
     - 12 / 12
     - 18 / 18
     - 11 / 11
   * - PMOS count, shares
     - 13 / 13
     - 20 / 20
     - 11 / 11
   * - Ncode, Pcode
     - 2, 3 / 2, 3
     - 4, 5 / 4, 5
     - 1, 1 / 1, 1
   * - READY after PD falls, us
     - 0.700 / 0.701
     - 0.850 / 0.851
     - 0.650 / 0.651
   * - Rising rate
     - 1.5514 / 1.5445
     - 1.4876 / 1.4827
     - 1.4091 / 1.4052
   * - Falling rate
     - 1.3716 / 1.3654
     - 1.5579 / 1.5480
     - 1.2551 / 1.2524
   * - edge_error_pct
     - 0.453
     - 0.637
     - 0.278
   * - edge_vns
     - 1.3716
     - 1.5579
     - 1.2551

The model's parameters in the same runs:

.. list-table::
   :header-rows: 1

   * - Parameter, NMOS / PMOS
     - tt
     - ss
     - ff
   * - VS, V
     - 0.7649 / 0.7634
     - 0.6648 / 0.6515
     - 0.8471 / 0.8588
   * - ratio
     - 0.96876 / 0.96937
     - 0.96110 / 0.96249
     - 0.96945 / 0.96935
   * - V0, V
     - 0.4332 / 0.4332
     - 0.4229 / 0.4228
     - 0.4343 / 0.4343
   * - VTRIP, V
     - 0.5450 / 0.5522
     - 0.5323 / 0.5343
     - 0.5659 / 0.5696
   * - Da, Db, mV
     - 82.3, -16.8 / 87.3, -12.1
     - 1.4, -48.1 / 9.2, -42.0
     - 129.4, -14.4 / 129.5, -14.1
   * - Worst level error against the core run up to the count, mV
     - 0.69 / 0.56
     - 0.98 / 0.71
     - 0.52 / 0.54

A bench run took 160 to 190 s of CPU time (/usr/bin/time around signoff sim, one ngspice thread,
three corners at once on this design machine): about 2 s for the DC run, 42 to 49 s for the core
run, 27 s for the eight driver runs, under 1 s for the model and 89 to 110 s for the whole circuit.

``make model-bench MODEL_CORNER=tt`` runs the bench outside CI, and mk/model.mk also builds the
model's image (``make model``). ``make model-grid`` (scripts/model_grid.tcl) runs the model over
-40 to 105 C in 5 C steps and VDDIO 3.0 to 3.6 V in 50 mV steps at every process, with parameters
interpolated bilinearly (rates in their logarithm) between the 3 by 3 conditions of the committed
detector, core-count and driver sweeps, and writes doc/model_grid.csv. It has not been run yet.
