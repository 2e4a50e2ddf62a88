Real-number model
=================

model/espel_model.sv is a timed model of the whole macro in SystemVerilog with real numbers and
delays and no analog solver. It instantiates the logic's own RTL (the files that mk/logic.mk lists
in LOGIC_RTL), and replaces the detectors, the comparators and the driver chain by the equations
and tables below. Its parameters are plusargs, so one image serves every corner, and each of them
comes from a block bench run at the same corner by the model bench. model/tb_espel_model.sv drives
it through one wake-up, two pad edges and a received triangle.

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

The pad is driven while READY and OE are both high. Otherwise it takes the level of the input
pad_in, which stands for what the board puts on the pad. After each DOUT edge the pad ramps
linearly from the rail at the rate of the code that sets that edge (Pcode rising, Ncode falling),
placed so that it passes 20 percent of VDDIO (rising) or 80 percent (falling) at the delay that
the driver bench measured for that code. READY and OE enable the pad after the falling delay of
the present Ncode. PD clears the sequence and READY and holds the codes, as the RTL does, and the
detectors take no share while it is high.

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
   * - rx_points, rx_ratio_i
     - receiver table, points ascending in the unit ratio
     - benches/rx.sp at each code pair of the bench
   * - rx_rise_i, rx_fall_i
     - receiver thresholds, as a share of VDDIO
     - the same receiver runs, less the ramp's travel over the delay
   * - rx_rise_ns_i, rx_fall_ns_i
     - pad at half VDDIO to DIN at half VDD, rising and falling
     - the same receiver runs

Bench
-----

The command bench model (benches/model_bench.tcl, cell espel_core with espel_ls, espel_predrv and
espel_out) runs at each corner, through signoff's header and netlist:

1. espel_core with its stacks enabled and HOLD high, for VS and VTH, read 300 ns after a supply
   ramp (ngspice finds no operating point for the core at ss, -40 C),
2. one wake-up of espel_core with the logic, the order bench's deck stopped at 1.6 us and given
   the top level's wiring estimates on the core's control and comparator nets, with the
   accumulators read at every strobe,
3. the driver chain at the eight codes,
4. the receiver (benches/rx.sp) at six code pairs, Ncode 0, 1, 2, 3, 4 and 6 with Pcode 3,
5. the model in Icarus, at the corner's VDDIO and with those parameters,
6. the whole circuit (spice/espel.spice) for one wake-up, two edges and a received triangle on the
   model's timeline: PD falls at 0.4 us, DOUT rises at 1.6 us and falls at 1.63 us, OE falls and
   IE rises at 1.65 us, a 50 ohm source is switched onto the pad at 1.68 us and rises to VDDIO in
   300 ns and falls back in 300 ns, and the run stops at 2.29 us. Its time step is limited to
   0.2 ns, as in the core run.

The logic of the core and whole-circuit runs is compiled from the same files as the model's. The
model's testbench drives the same triangle into pad_in. The bench prints both runs' counts, codes,
READY time, edges and receiver thresholds side by side, and the figures below.
It fails when a simulation fails or a figure is missing. The whole circuit's thresholds start
from a sentinel, so a receiver there that never switches gives negative thresholds and fails row
model_rx_agreement, and the run still completes.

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
   * - rx_error_frac, the larger of the rising and falling threshold differences, model against
       the whole circuit, as a share of VDDIO
     - model_rx_agreement
     - at most 0.01
   * - rx_vt_rise_frac_model, the pad level at which the model's DIN rises, as a share of VDDIO
     - model_rx_threshold_rise
     - 0.55 to 0.65
   * - rx_vt_fall_frac_model, the pad level at which the model's DIN falls, as a share of VDDIO
     - model_rx_threshold_fall
     - 0.35 to 0.45

Rows model_edge_rate, model_rx_threshold_rise and model_rx_threshold_fall hold the model alone to
the specification's window, so that a circuit fault which moves model and transistors alike still
fails a row.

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
The whole-circuit run now starts first and runs beside the others, which need no result of it. At
tt with a PRBS run beside it, the bench took 134 s of wall time and 256 s of CPU time, against
about 230 s of wall time for each corner in the clean-clone CI run of commit f906c1c, where the
planted driver fault reran the bench at all five corners, four at a time, in 407 s.

``make model-bench MODEL_CORNER=tt`` runs the bench outside CI, and mk/model.mk also builds the
model's image (``make model``).

The planted fault drv_bit2_enable_slip is a slip in layout/espel_drv.tcl that takes the bit-2 NG
half's enable from the base leg's enable line, so the four bit-2 NMOS units switch at every Ncode.
signoff run plants it as a [[fault]] of signoff/espel.toml, rebuilds the layout and simulates the
patched extraction. In the clean-clone CI run of commit 07649fd the model's edge reached
2.13 V/ns at tt (Ncode 2 falls with ten units in place of six), and 2 of the 5 corners fell
outside 1.0 to 2.0 V/ns, so row model_edge_rate fails. The
schematic slip that it replaces (driver_leg_width_slip, one bit-1 NMOS unit typed 62u wide in
spice/espel_out.spice) no longer reaches any simulation once the driver is drawn, and stands as an
LVS fault of signoff/driver.toml, which the same CI run caught (xmn11 and xmn12 merge to 68.2 um in
the schematic against 12.4 um in the layout).

Receiver
--------

DIN follows the pad through a Schmitt stage while IE is high and PD low, also before the first
wake-up, on the codes that the latch holds. Otherwise the stage is held low and so is DIN. The
stage goes high when the pad reaches the rising threshold and low when it falls to the falling
one, and DIN follows the stage after the rising or falling delay.

The receiver's NMOS and PMOS units are enabled by the two codes, and its thresholds follow the
unit ratio (4 + Ncode) / (8 + Pcode). The model therefore reads its thresholds and delays from a
table against that ratio and interpolates it linearly at the held codes, holding the end values
beyond the table. The bench fills the table from benches/rx.sp at six code pairs, Ncode 0, 1, 2,
3, 4 and 6 with Pcode 3 (ratio 0.364 to 0.909), which spans the ratios that the detectors give
over their sweep (0.444 to 0.778, doc/core_counts.csv). rx.sp measures a threshold as the pad
level when DIN crosses half VDD on a 300 ns ramp, which includes the receiver's delay. The model
adds its delay after the threshold, so each table threshold is the measured one less the ramp's
travel over the delay (delay / 300 ns of VDDIO), and the model crosses where the receiver does on
a ramp of the same rate.

The ratio does not fix the thresholds alone. At tt, 27 C and 3.3 V the 64 code pairs of rx.sp
(schematic receiver, extracted level shifters, runs outside CI on the working tree of
24 December 2026) spread by up to 0.017 VDDIO in the rising threshold at one ratio (0.647 at
Ncode 0, Pcode 0 against 0.631 at 3, 6, both 0.500). The table at Pcode 3 came within 0.0072 VDDIO
of every code pair that the detector sweep gives, and within 0.0056 VDDIO of the codes of the five
corners, in those runs.

The figures below come from ``signoff sim signoff/espel.toml model --corner CORNER --out
build/m_CORNER`` on commit 413cc8f, the receiver as it stands, with the disabled driver on the
block bench's pad (10:19 UTC runs, tt and ss side by side with a powerdown run). The receiver runs
simulate the receiver as a schematic with the extracted level shifters and driver. The whole
circuit simulates the extracted espel_core, espel_comp, espel_ls and espel_drv and the receiver
as a schematic. Thresholds are shares of VDDIO.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (27 C, 3.3 V)
     - ss (-40 C, 3.0 V)
   * - Ncode, Pcode (model and whole circuit)
     - 2, 3
     - 4, 5
   * - Rising threshold, receiver runs at Ncode 0 / 6 (Pcode 3)
     - 0.7237 / 0.5404
     - 0.6981 / 0.5290
   * - Rising threshold, model / whole circuit
     - 0.6250 / 0.6258
     - 0.5834 / 0.5904
   * - Falling threshold, model / whole circuit
     - 0.4040 / 0.4040
     - 0.3835 / 0.3862
   * - rx_error_frac
     - 0.00075
     - 0.0070
   * - Seconds of the receiver runs / whole circuit
     - 199 / 312
     - 191 / 311

At tt the held codes (2, 3) are a point of the table, and at ss (4, 5, ratio 0.615) the model
interpolates between 2, 3 and 3, 3, where the ratio alone sets a rising threshold 0.007 VDDIO
below that of the whole circuit. The receiver runs now carry the driver, and take about 190 s
beside the whole circuit, so the bench still ends with the whole circuit. An earlier form of the
receiver, without the driver on the block bench's pad, gave rx_error_frac 0.00084 at tt and
0.00061 at ss, and the bench took 151 s (tt) and 164 s (ss) of wall time alone, against 116 s and
120 s without its receiver part.

The planted fault rx_segment_bit_slip wires the enable of the receiver's 2-unit NMOS segment to
Ncode bit 2 in place of bit 1 in spice/espel_rx.spice. Ncode 2 and 3 then enable two NMOS units
fewer, and Ncode 4 and 5 two more, than they select. The receiver has no layout yet, so the slip
reaches the receiver runs and the whole circuit alike, and row model_rx_threshold_rise holds the
model's own threshold to its window. With the patch applied to a copy of the earlier form of the
receiver (the same command at tt and ss, 08:55 to 09:00 UTC), the model's rising threshold
reached 0.7210 VDDIO at tt (Ncode 2, Pcode 3, with 4 NMOS units in place of 6) against
0.7219 in the whole circuit, and 0.6509 at ss, so the row fails at both corners. At ss the whole
circuit's codes (4, 5) carry the misplaced segment and its threshold fell to 0.5413, while the
model interpolates between the table's points at Ncode 2 and 3, which lack it, so
model_rx_agreement failed there as well (0.1097 VDDIO).

Logic testbench
---------------

verif/tb_espel_ctrl.sv runs espel_ctrl inside the model, so the counts that it checks come from
the model's own accumulators and comparators. Before each wake-up it sets the detector parameters
of each side (VS, ratio, V0, Da, Db and trip) to one of five sets: close to the model's tt, ss and
ff parameters, one without level offsets, and one whose trip lies below V0. The trip is either the
set's own or placed halfway between the levels around a target share. The testbench works out
the expected count from the recursion above and the code from the encoder tables, and checks the
control sequence, READY, the clock gate and the codes in 27 cases (24 whole wake-ups, two cut
short by PD, one reset during the count), with every code from 0 to 7 on both sides. The
model's remaining plusargs come from verif/tb_espel_ctrl.plusargs, which benches/icarus_bench.tcl
passes to vvp, among them the grid's receiver table (below). The testbench holds OE high and IE
low, so DIN stays low. The reset test (verif/tb_reset.sv) still drives the bare logic with its own
strobed comparator levels.

Long records
------------

``make model-grid`` runs the model over a dense grid of temperature and VDDIO at every process
corner (tt, ss, ff, sf and fs): -40 to 105 C in 5 C steps and 27 C, and VDDIO 3.0 to 3.6 V in
50 mV steps, so 403 points at each process and 2015 in all. sweeps/model_grid.tcl runs the grid
and writes doc/model_grid.csv, and plots/plot_grid.tcl draws doc/edge_grid.png from that file
with gnuplot. The grid is not part of CI.

No transistors are simulated at the grid points. Each point takes its parameters from three
committed sweeps at the same process, interpolated bilinearly in temperature and VDDIO between
the nine sweep conditions (-40, 27 and 105 C at 3.0, 3.3 and 3.6 V). Every sweep ran at the
process's own VDD.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Sweep
     - Netlist
   * - vs_n, vs_p
     - doc/det_sweep.csv, detector stacks at DC
     - schematic
   * - ratio, v0, trip and the level offset of each side
     - doc/core_counts.csv, one wake-up of espel_core with the logic
     - extracted core
   * - rise_vns and fall_vns of each code, interpolated in their logarithm
     - doc/driver_sweep.csv, benches/driver.sp with Ncode = Pcode = code
     - extracted level shifter and driver

No sweep holds the receiver and the grid reads no receiver figure, so every grid point passes the
model the same two-point receiver table, the ends of the model bench's table in the tt run of
the section on the receiver (schematic receiver).

The sweeps keep neither the level of each sampling capacitor nor the driver delays. One offset
therefore serves both capacitors (Da = Db), chosen so that the recursion from V0 crosses the core
run's VTH at the fractional share count that the run found, and every delay is set to zero, which
moves the edges in time but leaves their rates unchanged. Every figure in this section is the
model's, not the transistors'.

The compensated rate (codes detected) is the model's own edge with the codes that it detects at
the point. The uncompensated rate (codes held) keeps the codes that the model detects at tt, 27 C
and 3.3 V (Ncode 2, Pcode 3), and is the interpolated driver rate of those codes at the point.
The model's edges match the interpolated driver rate of their own code within 0.004 percent, so
the two compare like with like.

The figures below come from one ``make model-grid`` run on the working tree of 24 December 2026,
after the driver sweep on the NMOS output units of three contact columns, in which the model, its
testbench and the logic were as at commit dd0d9c7. All 2015 model runs completed and none failed.
The run took 152 s (443 s of CPU time) with three Icarus runs at once. Rates are 20 to 80 percent
into the 10 pF node, in V/ns, and a point counts as outside when its rising or its falling edge
lies outside 1.0 to 2.0 V/ns.

.. list-table::
   :header-rows: 1

   * - Process
     - Codes
     - Lowest rate (edge, temp, VDDIO)
     - Highest rate (edge, temp, VDDIO)
     - Points outside, of 403 (rising, falling)
   * - tt
     - detected
     - 1.221 (falling, 65 C, 3.60 V)
     - 1.618 (falling, 0 C, 3.00 V)
     - 0
   * - tt
     - held
     - 1.010 (falling, 105 C, 3.00 V)
     - 1.978 (rising, -40 C, 3.60 V)
     - 0
   * - ss
     - detected
     - 1.169 (rising, 70 C, 3.60 V)
     - 1.703 (falling, -40 C, 3.20 V)
     - 0
   * - ss
     - held
     - 0.911 (falling, 105 C, 3.00 V)
     - 1.563 (rising, -40 C, 3.60 V)
     - 25 (10, 25)
   * - ff
     - detected
     - 1.208 (falling, 100 C, 3.50 V)
     - 1.731 (rising, -30 C, 3.05 V)
     - 0
   * - ff
     - held
     - 1.112 (falling, 105 C, 3.00 V)
     - 2.353 (rising, -40 C, 3.60 V)
     - 84 (84, 0)
   * - sf
     - detected
     - 1.220 (rising, 27 C, 3.25 V)
     - 1.671 (falling, -35 C, 3.05 V)
     - 0
   * - sf
     - held
     - 0.960 (falling, 105 C, 3.00 V)
     - 2.172 (rising, -40 C, 3.60 V)
     - 33 (26, 7)
   * - fs
     - detected
     - 1.149 (falling, 100 C, 3.50 V)
     - 1.609 (rising, 40 C, 3.00 V)
     - 0
   * - fs
     - held
     - 1.059 (falling, 105 C, 3.00 V)
     - 1.810 (falling, -40 C, 3.60 V)
     - 0

With the detected codes every one of the 2015 points lies within 1.0 to 2.0 V/ns, and the least
margin is 0.149 V/ns at fs (falling, 100 C, 3.5 V). With the tt codes held, 142 points fall
outside. The rising edge exceeds 2.0 V/ns at ff from 3.3 V at -40 C (up to 60 C at 3.6 V) and at
sf from 3.45 V at -40 C (up to 10 C at 3.6 V). The falling edge drops below 1.0 V/ns at ss from
60 C at 3.0 V (up to 3.15 V at 105 C), where the rising edge follows from 75 C, and at sf from
85 C at 3.0 V (up to 3.05 V at 105 C).

The plot gives the rates against temperature at the two ends of VDDIO for each process, with the
detected codes as solid lines and the tt codes held as dashed lines. The steps of the solid lines
are the code changes. The black lines are the limits.

.. image:: edge_grid.png

Model count
~~~~~~~~~~~

The figures of this part come from the same ``make model-grid`` run. The model's counts over the
grid run from 9 to 25 shares, as the extracted core's do at the sweep conditions. At the 45 sweep
conditions the model's count equals the latched count of doc/core_counts.csv on both sides (90 of
90). The level offset is fitted to those same core runs,
so this agreement checks the fit and the model's strobe timing rather than predicting the count.
Between the sweep conditions the count rests on the interpolated parameters alone.

The model's count against temperature and VDDIO is given below at tt beside the transistor-level
sensitivity of doc/count_sensitivity.csv (plots/vth_shift.tcl, not rerun for this section). The
model's count is a whole number of shares, so its slope is given both as the least-squares slope
over the grid line and between the end points of the transistor record. The transistor figures are
fractional shares at VTH from the same core runs, so the difference at the end points is the
rounding to whole shares.

.. list-table::
   :header-rows: 1

   * - Sensitivity at tt
     - Model, least squares (NMOS / PMOS)
     - Model, end points (NMOS / PMOS)
     - Transistors (NMOS / PMOS)
   * - Temperature, -40 to 105 C at 3.3 V, per 10 K
     - +0.286 / +0.223
     - +0.276 / +0.207
     - +0.251 / +0.216
   * - VDDIO, 3.0 to 3.6 V at 27 C, per 100 mV
     - -0.780 / -0.956
     - -0.833 / -1.000
     - -0.825 / -1.020
   * - Threshold of the detectors' sg13_hv devices, per 10 mV
     - not modelled
     - not modelled
     - +0.162 / +0.203

At the other processes the model's temperature slopes lie between +0.14 and +0.29 shares per 10 K
and its VDDIO slopes between -0.65 and -1.45 shares per 100 mV (least squares). The grid has no
threshold axis, because none of the three sweeps moves the threshold. doc/vth_shift.csv counts
with the plain recursion towards VS, without the level offsets, and so gives 14 and 15 shares at
zero shift where the core and the model latch 12 and 13 at tt, 27 C and 3.3 V. Its slope therefore
belongs to that recursion and has not been checked against the model.
