Espel datasheet
===============

Espel is a 3.3 V GPIO output driver hard macro on IHP SG13G2. It drives its pad with 4 to 11
sg13_hv output units on each side, and it chooses the number at every wake-up from a measurement
of its own NMOS and PMOS strength. The 20 to 80 percent edge rate into the specified load then
stays between 1.0 and 2.0 V/ns at every process corner, supply and junction temperature, as long as
VDDIO and the junction temperature stay where they were at the last wake-up. The macro has no trim
and needs no calibration data.

Design
------

Two switched-capacitor detectors, espel_ndet and espel_pdet, each pass the current of one
diode-connected sg13_hv device of the output stage's type and length through an rppd divider. The
divider tap VS falls when the device is strong, when the die is cold or when VDDIO is high. Two
sampling capacitors of one unit each take VS in turn and share their charge with the accumulator
Ca, two shares in every CLK period. Before the first share, Ca is held at VREF and then shares with
Cd, which gives the start level V0 = VREF Ca/(Ca + Cd). After n shares

    VACC(n) = VS - (VS - V0) (Ca/(Ca + Cs))^n

A StrongARM comparator is strobed after every share and reads the accumulator against a threshold
that rises with VDDIO (VTH = 0.06 VDDIO + 0.64 VREF). The count is the number of shares taken before
the comparator first reads above. A weak device, a hot die or a low VDDIO gives a large count.

The logic, espel_ctrl, runs the wake-up sequence and counts the shares of both detectors at once.
When a comparator first reads above, the logic turns that side's count into a 3-bit code through
its encoder table and latches it. Ncode enables NMOS segments and so sets the falling edge, and
Pcode enables PMOS segments and sets the rising edge. Nine cross-coupled level shifters carry DOUT,
READY, the detector enable and the six code bits to VDDIO. A break-before-make pre-driver then
drives the eleven units of each side, four base units and binary segments of 1, 2 and 4 units.

The receiver, espel_rx, is a Schmitt stage on VDDIO whose input and feedback devices come in units
that the same VDDIO-side code bits enable, so its thresholds follow the strength of the devices as
the edge rate does (Receive path, below).

The detectors, both comparators and the phase generator form espel_core, and the pre-driver and
the output stage form espel_drv. Every analog cell (espel_core, espel_comp,
espel_ls and espel_drv) is drawn in Magic, and every whole-circuit testbench simulates their
extraction. The wires between the cells keep estimated loads until the macro is drawn whole. The
logic runs as RTL under ngspice's d_cosim with Icarus, except in the
current testbenches, where it runs as its routed sg13g2 netlist in transistors, with every cell
that the flow added.

.. figure:: espel_core_layout.png

   Layout of espel_core (295 um by 109 um) as ``make layout`` draws it, pictured by
   ``make layout-png``.

.. figure:: espel_drv_layout.png

   Layout of espel_drv (97.9 um by 48.5 um), pre-driver legs above and below the output rows and
   the PAD bus between them (doc/layout.rst).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - DOUT
     - in
     - VDD
     - Data to the pad, followed while READY and OE are high
   * - PD
     - in
     - VDD
     - Power-down, active high. Holds the codes. A falling edge starts a wake-up.
   * - RESETB
     - in
     - VDD
     - Reset, active low. Sets both codes to 4. A rising edge with PD low starts a wake-up.
   * - CLK
     - in
     - VDD
     - Detection clock, 16 to 24 MHz (20 typical). May run during power-down.
   * - VREFN, VREFP
     - in
     - analog
     - References of the NMOS and PMOS detectors, 0.55 V DC
   * - PAD
     - inout
     - VDDIO
     - Driver output, high-impedance while READY or OE is low, and receiver input
   * - Ncode[2:0], Pcode[2:0]
     - out
     - VDD
     - Drive codes. Code 0 enables the four base units only, code 7 all eleven.
   * - READY
     - out
     - VDD
     - Both codes latched. The pad is driven while READY and OE are high.
   * - OE
     - in
     - VDD
     - Output enable, active high
   * - IE
     - in
     - VDD
     - Input enable, active high. The receiver works while IE is high and PD low.
   * - DIN
     - out
     - VDD
     - Level of the pad, with hysteresis. Low while IE is low or PD high.
   * - VDD, VDDIO, VSS
     - supply
     -
     - 1.2 V core, 3.3 V I/O, common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - VDDIO
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - CLK frequency
     - 16
     - 20
     - 24
     - MHz
   * - VREFN, VREFP
     - 0.54
     - 0.55
     - 0.56
     - V
   * - DOUT data rate
     -
     -
     - 100 (150 as a stretch goal)
     - Mb/s

The pad drives 2 pF at the pad, then 20 ohm in series, then 10 pF, and every edge rate in this
manual is taken at the 10 pF node. The testbenches drive every input pin through 200 ohm with
200 ps edges, and each reference through 1 kohm with 20 pF of decoupling. They raise VDDIO before
VDD and hold RESETB low and PD high until both supplies are up. The ESD clamps belong to the pad
ring, and the 2 pF at the pad stands for them.

The ranges of VREFN, VREFP and the CLK frequency are shown by runs of the top bench at their ends
(``tclsh sweeps/ranges.tcl``, recorded in doc/ranges.csv), outside CI. Each runs at the four
conditions that hold the least margin of a row that VREF or the clock moves: ss, -40 C, 3.0 V
(accumulator_low), ss, 105 C, 3.0 V (ready_time), fs, 105 C, 3.6 V (slowest edge) and ff, -40 C,
3.0 V (fastest edge). Each condition ran once under signoff sim, and the deck that signoff wrote
then ran again with one change, VREF on both pins or the clock period. The netlists were the
extracted core, level shifters and driver with the logic as RTL, on the top deck of 4.9 us that
preceded its shortening (doc/cpu_time.rst). Every run met every row of the top bench, with no
fault.

.. list-table::
   :header-rows: 1

   * - Run
     - Edge rates (V/ns)
     - Latest READY (us)
     - Accumulator (V)
   * - VREF 0.55 V, CLK 20 MHz
     - 1.182 to 1.675
     - 1.001
     - 0.416 to 0.606
   * - VREF 0.54 V
     - 1.182 to 1.527
     - 0.951
     - 0.412 to 0.602
   * - VREF 0.56 V
     - 1.182 to 1.701
     - 1.051
     - 0.421 to 0.611
   * - CLK 16 MHz
     - 1.173 to 1.683
     - 1.264
     - 0.419 to 0.607
   * - CLK 24 MHz
     - 1.187 to 1.702
     - 0.826
     - 0.415 to 0.606

A step of 10 mV in VREF moves the counts by one or two shares at the slow conditions and can move
a code by up to two (Pcode 6 to 4 at ss, -40 C, 3.0 V and VREF 0.54 V), because V0 and VTH both
scale with it. A faster clock shortens the sampling phases, and at ss, -40 C, 24 MHz both counts
rise by one share.

Each sign-off corner pairs a process corner with the supplies, temperature and passive corners
below. The rows of the whole circuit also run at -40 and 105 C and at VDDIO 3.0 and 3.6 V at every
corner, 20 conditions in all.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - VDD (V)
     - VDDIO (V)
     - Temperature (C)
   * - tt
     - tt
     - typ
     - 1.20
     - 3.3
     - 27
   * - ss
     - ss
     - wcs
     - 1.08
     - 3.0
     - -40
   * - ff
     - ff
     - bcs
     - 1.32
     - 3.6
     - 105
   * - sf
     - sf
     - typ
     - 1.08
     - 3.0
     - 105
   * - fs
     - fs
     - typ
     - 1.08
     - 3.0
     - 105

Functional description
----------------------

Wake-up sequence
~~~~~~~~~~~~~~~~

A wake-up starts when PD falls with RESETB high, or when RESETB rises with PD low. Every wake-up
measures again. CLK drives a single and2 clock gate, whose enable comes from a latch that is open
while the gated clock is low. When PD falls while CLK is low, the first gated rising edge is the
next rising edge of CLK. When PD falls while CLK is high, the gate opens at once and the first gated
high phase is short, which only the first synchroniser stage sees. The first gated rising edge
therefore comes at most one period after PD falls. The steps below count gated clock periods of
50 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Periods
     - Detectors
   * - Synchroniser
     - 2
     - Stacks off, Ca held at VREF, Cd grounded
   * - Stack settling
     - 2
     - Stacks on, Ca held at VREF, Cd grounded
   * - Start level
     - 1
     - Ca shares with Cd, which sets V0
   * - Counting, steps 0 to k
     - k + 1, at most 25
     - Two shares in every period, each followed by a comparator strobe
   * - Latch
     - 1
     - Stacks off, Ca held at VREF

The first share falls in the low phase of step 0, and its strobe is read in step 1. In step k the
logic reads the strobe after share 2k - 1 at the falling edge of the gated clock and the strobe
after share 2k at the rising edge that ends the step. A side whose comparator reads above in step
k has a count of 2k - 1 or 2k shares, and its code is written at that rising edge. The count phase
ends when both sides have written their codes, or at step 24 (48 shares), where a side that has
not decided takes code 7.

The codes hold the edge rate in its window only at the VDDIO and junction temperature of the
wake-up that set them: after VDDIO or the junction temperature has moved, a new wake-up (a PD
pulse) must set the codes again.

Drive codes
~~~~~~~~~~~

Each side's code is the number of its encoder thresholds at or below its count. The tables are
fitted to the counts of the extracted core and the edge rates of the extracted driver, as the
detector note describes in its section "Encoder tables". Code c enables 4 + c units on its side, so a larger count gives a stronger
driver.

.. list-table::
   :header-rows: 1

   * - Code
     - NMOS count (shares)
     - PMOS count (shares)
   * - 0
     - 1 to 9
     - 1 to 9
   * - 1
     - 10 to 11
     - 10 to 11
   * - 2
     - 12
     - 12
   * - 3
     - 13 to 14
     - 13 to 14
   * - 4
     - 15 to 19
     - 15 to 19
   * - 5
     - 20 to 24
     - 20
   * - 6
     - 25 to 48
     - 21 to 48
   * - 7
     - no decision by share 48
     - no decision by share 48

Ncode and Pcode keep their old value during a wake-up until each side writes its new code, so
the two codes can change one or more periods apart. They drive the output stage only while READY
is high.

READY and the pad
~~~~~~~~~~~~~~~~~

READY rises one period after the later side has written its code, which is 7 + k periods after
the first gated edge, where k is the step of the later side. READY therefore rises at most 32
periods (1.6 us) after PD falls. The clock gate closes after the high phase in which READY rises,
so the detectors, the phase generator and every flip-flop stop until the next wake-up. While READY
or OE is low every output gate is off and the pad is high-impedance. Once READY and OE are high the
pad follows DOUT. OE is gated with READY by one sg13g2_and2_1 ahead of the output level shifter,
so OE can't drive the pad before the codes are latched.

Receive path
~~~~~~~~~~~~

While IE is high and PD low, DIN follows the pad with hysteresis. The receiver works before the
first wake-up, on the codes that RESETB sets, and afterwards on the codes that the latch holds.
While IE is low or PD high, series devices cut the receiver's stage off, so a floating pad or a pad
at any level draws no current through it, and DIN is low. The thresholds are given as shares of
VDDIO in the table of electrical characteristics, and doc/receiver.rst describes the stage.

Power-down and reset
~~~~~~~~~~~~~~~~~~~~

PD high clears the sequence, the synchroniser, READY and the detector enable at once, and holds
the clock-gate latch closed, so CLK can keep running without toggling any node past the gate. The
stacks, the threshold networks and the comparators draw no bias, no current flows into VREFN or
VREFP, and the pad is high-impedance. The codes stay latched. A PD pulse during a wake-up abandons
it, and the next falling edge of PD starts the sequence again from the synchroniser (see the
wake-up waveform under Plots).

The power-down current in the table is the larger of two states, PD held high from power-up and
PD raised again after a full wake-up, the state in which a user leaves the macro. In the CI run
of commit 07649fd the state after a wake-up drew more at ff, 105 C (1.828 against 1.777 uA), tt,
ss and sf, and the state from power-up at fs (0.247 against 0.244 uA).

RESETB low clears the sequence and READY like PD and also sets both codes to 4. Because the codes
are held through power-down, RESETB is the only way to give them a known value before the first
wake-up.

Electrical characteristics
--------------------------

Unless another run is named, every figure of this section comes from the clean-clone CI run of
commit 07649fd (CI wall time 2003 s, "118 passed, 0 failed"), in which ``signoff run`` on signoff/espel.toml, signoff/core.toml
and signoff/driver.toml each gave SIGNOFF PASS. The receiver's rows, and the powerdown row with the
receiver, come from the clean-clone CI run of commit 30586e7 (3345 s, "134 passed, 0 failed",
SIGNOFF PASS on all three), in which the other rows moved as the README's results table gives.

The worst figure is the one nearest its limit over every corner and condition of the row, with the
range over those conditions in parentheses. The margin is the distance of the worst figure from
its limit. Rows that count faults, violations or failures pass only at 0 and show "met" as their
margin. The last four rows are the project's own, which hold the detectors, the model and the
driver's code span to their design. The sources are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Netlist
   * - extracted
     - The whole circuit with espel_core, espel_comp, the nine espel_ls and espel_drv extracted
       from their layout, estimated loads on the wires between the cells, and the logic as RTL
       under d_cosim. Signoff's own table calls these figures "on the schematic", because the five
       sg13g2 buffers outside the logic block have no layout yet.
   * - extracted, routed logic
     - As above, with the logic as its routed sg13g2 netlist in transistors, clock tree and fanout
       buffers included, and the extracted wire load of CLK
   * - extracted core, schematic level shifter
     - espel_core extracted, with the schematic level shifter on its stack enable, and with the
       logic as RTL under d_cosim for the code rows
   * - extracted core and level shifter
     - As above, with the level shifter extracted
   * - extracted level shifters and driver
     - The driver chain alone (benches/driver_span.sp), with espel_ls and espel_drv extracted
   * - extracted comparator
     - espel_comp extracted, alone
   * - model
     - The real-number model, with its parameters taken from block testbenches at the same corner
   * - RTL
     - espel_ctrl in Icarus
   * - routed logic
     - espel_ctrl after the OpenROAD flow, timed at the flow's slow and fast corners with a 5
       percent derate

.. list-table::
   :header-rows: 1
   :widths: 19 13 19 19 13 17

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - function_typical (faults)
     - at most 0
     - 0
     - tt
     - met
     - extracted
   * - function (faults)
     - at most 0
     - 0
     - all 20 conditions
     - met
     - extracted
   * - edge_rate
     - 1.0 to 2.0 V/ns
     - 1.185 V/ns (1.185 to 1.684)
     - fs, 105 C, VDDIO 3.6 V
     - 0.185 V/ns (18.5 percent)
     - extracted
   * - edge_rate_tight (stretch)
     - 1.2 to 1.8 V/ns
     - 1.185 V/ns, 1 of 20 outside
     - fs, 105 C, VDDIO 3.6 V
     - missed by 0.015 V/ns
     - extracted
   * - ready_time
     - at most 2.0 us
     - 1.001 us (0.601 to 1.001)
     - ss, 105 C, VDDIO 3.0 V
     - 0.999 us
     - extracted
   * - accumulator_low
     - at least 0.4 V
     - 0.416 V (0.416 to 0.432)
     - ss, -40 C, VDDIO 3.0 V
     - 16 mV
     - extracted
   * - accumulator_high
     - at most 0.9 V
     - 0.614 V (0.552 to 0.614)
     - sf, 105 C, VDDIO 3.6 V
     - 286 mV
     - extracted
   * - prbs7_100
     - at least 90 percent
     - 100 percent (100 to 100)
     - every corner
     - 10 points
     - extracted
   * - prbs7_150 (stretch)
     - at least 90 percent
     - 99.94 percent (99.94 to 99.99)
     - ff
     - 9.94 points
     - extracted
   * - powerdown_current
     - at most 2 uA
     - 1.868 uA (0.007 to 1.868)
     - ff, after a wake-up, IE high, pad at VDDIO/2
     - 0.132 uA (6.6 percent)
     - extracted, routed logic, schematic receiver (CI of 30586e7)
   * - detection_current
     - at most 200 uA
     - 170.0 uA
     - tt
     - 30.0 uA
     - extracted, routed logic
   * - codes_ordered (violations)
     - at most 0
     - 0
     - five processes at 27 C, tt supplies
     - met
     - extracted core, schematic level shifter
   * - detector_startup
     - at most 100 ns
     - 9.80 ns (4.19 to 9.80)
     - ss
     - 90.2 ns
     - extracted core, schematic level shifter
   * - comparator_offset
     - sigma at most 5 mV
     - 1.93 mV over 20 samples
     - tt
     - 3.07 mV
     - extracted comparator
   * - model_agreement
     - at most 10 percent
     - 1.29 percent (0.198 to 1.29)
     - ss
     - 8.71 points
     - model against extracted
   * - logic_bench (failures)
     - at most 0
     - 0
     - RTL
     - met
     - RTL inside the model
   * - logic_reset (unknown outputs)
     - at most 0
     - 0
     - RTL
     - met
     - RTL
   * - flow_setup_slack
     - at least 0 ns
     - 9.331 ns
     - slow corner
     - 9.331 ns
     - routed logic
   * - flow_hold_slack
     - at least 0 ns
     - 0.130 ns
     - fast corner
     - 0.130 ns
     - routed logic
   * - flow_violations
     - at most 0
     - 0
     - routed logic
     - met
     - routed logic
   * - stack_headroom (project)
     - at least 0 mV
     - 315.2 mV (315.2 to 361.2)
     - ss
     - 315.2 mV
     - extracted core and level shifter
   * - process_gap (project)
     - at least 1 share
     - 2.017 shares
     - tt to ff, NMOS, 27 C
     - 1.017 shares
     - extracted core, schematic level shifter
   * - model_edge_rate (project)
     - 1.0 to 2.0 V/ns
     - 1.251 V/ns (1.251 to 1.555)
     - ff
     - 0.251 V/ns
     - model
   * - driver_span (project, signoff/driver.toml)
     - at least 0 V/ns
     - 0.411 V/ns (0.411 to 1.088)
     - ss, 105 C, VDDIO 3.0 V
     - 0.411 V/ns
     - extracted level shifters and driver
   * - rx_threshold_rise (project)
     - 0.55 to 0.65 VDDIO
     - 0.6456 (0.575 to 0.646)
     - sf, 105 C, VDDIO 3.0 V
     - 0.0044 VDDIO
     - extracted, schematic receiver, codes of the same run
   * - rx_threshold_fall (project)
     - 0.35 to 0.45 VDDIO
     - 0.3779 (0.378 to 0.420)
     - fs, -40 C, VDDIO 3.0 V
     - 0.0279 VDDIO
     - extracted, schematic receiver, codes of the same run
   * - rx_hysteresis (project)
     - at least 0.1 VDDIO
     - 0.194 (0.194 to 0.228)
     - ss, -40 C, VDDIO 3.0 V
     - 0.094 VDDIO
     - extracted, schematic receiver, codes of the same run
   * - rx_delay (project)
     - at most 1.5 ns
     - 1.374 ns (0.968 to 1.374)
     - ss, 105 C, VDDIO 3.0 V
     - 0.126 ns
     - extracted, schematic receiver, codes of the same run
   * - rx_delay_match (project)
     - at most 0.5 ns
     - 0.304 ns (0.002 to 0.304)
     - ss, -40 C, VDDIO 3.6 V
     - 0.196 ns
     - extracted, schematic receiver, codes of the same run
   * - rx_powerdown_vdd (project)
     - at most 50 nA
     - 26.4 nA (0.005 to 26.4)
     - ff, 105 C, VDDIO 3.0 V
     - 23.6 nA
     - schematic receiver, rx bench
   * - model_rx_agreement (project)
     - at most 0.01 VDDIO
     - 0.0070 (0.00075 to 0.0070)
     - ss
     - 0.0030 VDDIO
     - model against extracted, schematic receiver

The stretch row edge_rate_tight is missed at one of the 20 conditions and gates nothing. The core's
own configuration also passes DRC (no violation) and LVS (352 devices and 13 ports match), catches
both of its planted layout and schematic faults, and gives detector_startup 9.80 ns at ss over tt,
ss and ff. The driver's configuration passes DRC and LVS on espel_ls and espel_drv and catches its
planted schematic fault.

In the same run the order bench gives the counts and codes below at 27 C with the tt supplies.
The fractional count solves the accumulator recursion for n at the comparator's trip.

.. list-table::
   :header-rows: 1

   * - Process
     - NMOS count (fractional)
     - PMOS count (fractional)
     - Ncode
     - Pcode
   * - ss
     - 16 (15.06)
     - 16 (15.39)
     - 4
     - 4
   * - tt
     - 12 (11.88)
     - 13 (11.97)
     - 2
     - 3
   * - ff
     - 10 (9.86)
     - 10 (9.74)
     - 1
     - 1
   * - sf
     - 14 (12.98)
     - 11 (10.63)
     - 3
     - 1
   * - fs
     - 11 (10.77)
     - 14 (13.34)
     - 1
     - 3

At tt the whole circuit counts 12 shares on the NMOS side and 13 on the PMOS side, latches Ncode 2
and Pcode 3, raises READY 0.701 us after PD falls and drives edges of 1.514 V/ns (rising) and
1.351 V/ns (falling). The top testbench reads these edges under a 0.5 ns step limit, and the
driver testbench gives 1.540 V/ns for the same rising edge (code 3, doc/driver_sweep.csv). Note that the NMOS accumulator at tt passes its threshold by under 1 mV after
share 12, so a run with another time step or another history before the wake-up can count 13 and
latch Ncode 3. The design failures note describes the case in its section "Whole circuit and core
run apart on one count".

Outside CI, ``make mismatch`` ran the top testbench with 6 fixed mismatch seeds at each of the
three edge-rate conditions of least margin (extracted core, schematic driver, design files of
commit adccc09). Every sample stayed inside the window, and the worst was 1.175 V/ns at fs, 105 C,
VDDIO 3.6 V, as the mismatch note gives in its section "Edge rate".

Every row of the specification is built and every binding row is met. The pending list holds the
CI time (1931 s at best against 30 minutes, unmet) and a layout rule that signoff's DRC does not flag.

Count and its sensitivity
-------------------------

The count of each side falls with device strength and with VDDIO and rises with temperature. Over
every process corner, temperature and VDDIO of the detector sweep the extracted core counts 9 to 25
shares, well below the saturation at 48. The plot below gives the latched count of one wake-up of
the extracted core with the logic at each of the 45 conditions.

.. figure:: core_counts.png

   Latched counts of the extracted core over process, temperature and VDDIO, drawn from
   doc/core_counts.csv, which ``make core-counts CORE_NETLIST=build/extracted/espel_core.spice``
   wrote with the design files of commit adccc09 (extracted core with the logic as RTL).

The count's sensitivity at tt is given in fractional shares, so that the steps of the integer count
do not hide it. The threshold figure comes from the detectors of the extracted core at DC with the
threshold of their sg13_hv devices shifted. The temperature and VDDIO figures come from the
extracted core's transient counts at tt.

.. list-table::
   :header-rows: 1

   * - Sensitivity at tt, fractional shares
     - NMOS count
     - PMOS count
     - Taken from
   * - Threshold of the detectors' sg13_hv devices, -50 to +50 mV at 27 C and 3.3 V
     - +0.16 per 10 mV
     - +0.20 per 10 mV
     - least-squares slope of the DC runs below
   * - Temperature, -40 to 105 C at 3.3 V
     - +0.25 per 10 K
     - +0.22 per 10 K
     - end points of doc/core_counts.csv
   * - VDDIO, 3.0 to 3.6 V at 27 C
     - -0.83 per 100 mV
     - -1.02 per 100 mV
     - end points of doc/core_counts.csv

doc/count_sensitivity.csv holds these figures as ``make plots`` writes them.

For the threshold figure, the detectors of the extracted espel_core were run at DC at tt, 27 C,
VDD 1.2 V and VDDIO 3.3 V with the stacks enabled. The threshold of every sg13_hv NMOS and PMOS in
the core was raised by 0 to 50 mV and lowered by as much, in steps of 10 mV. The core holds no
sg13_hv device outside the two detectors (diode, stack switch, threshold-network switches and
enable inverter of each). The shift goes through the PDK's corner factors sg13g2_hv_nmos_vfbo and
sg13g2_hv_pmos_vfbo, which scale the PSP flat-band parameter VFBO (-0.89839 V and -1.0717 V at
tt). Each factor was set to 1 - shift/0.89839 V and 1 - shift/1.0717 V, so VFBO, and with it the
threshold, rises by the shift on both types. PSP keeps the PMOS parameters in NMOS polarity, so a
positive shift makes both devices weaker. Over the 100 mV span the NMOS diode's VGS rose by 54 mV
and the PMOS diode's VSG by 58 mV, and the rest of the shift went into the divider current. VS fell
from 0.782 to 0.748 V (NMOS) and from 0.782 to 0.745 V (PMOS).

Each VS was turned into a count with the step ratio, start level and trip that the extracted core
shows at tt, 27 C and 3.3 V in doc/core_counts.csv (NMOS 0.96897, 0.4333 V, 0.5450 V, PMOS
0.96934, 0.4333 V, 0.5522 V). The count is the first n at which VS - (VS - V0) ratio^n lies above
the trip, and the fractional count solves the same recursion for n. doc/vth_shift.csv holds every
point. At zero shift this gives 13.0 and 14.3 shares, about 1.2 and 2.4 shares above the transient
counts of the core at the same condition (11.9 and 12.0 shares at VTH, latched 12 and 13), because
the DC stack output is not the level that the sampling capacitors carry in a wake-up. The absolute
counts of this plot are therefore not those that the macro latches, while their slope is the
sensitivity given above.

.. figure:: vth_shift.png

   Counts against the threshold shift of the detectors' sg13_hv devices, from
   ``signoff sim build/plots/plots.toml vth --corner tt`` with the design files of commit 3cd4a05
   (extracted core at DC, counts from the recursion).

Plots
-----

.. figure:: wake_tt.png

   Whole circuit at tt (27 C, VDD 1.2 V, VDDIO 3.3 V), extracted core, level shifters and driver,
   logic as RTL. The stimulus is that of the top testbench: PD falls at 0.6 us, rises at 1.05 us during
   counting and falls again at 1.2 us. The circles mark each side's first comparator decision in
   the full wake-up. Run: ``signoff sim build/plots/plots.toml wake --corner tt`` through
   ``make plots``, on the working tree of 24 December 2026 with the NMOS output units of three
   contact columns, 110 s of wall time and 110 s of CPU time.

In the full wake-up the stacks are enabled, Ca is held at VREF (0.55 V) until its share with Cd
sets V0 (0.433 V), and both accumulators then rise by one share every half period. Each code is
written at the end of the step in which its side decides, here Ncode 2 after 12 shares and Pcode 3
after 13 shares, and READY rises one period after the later side, 0.701 us after PD falls. The
wake-up that PD cuts short at 1.05 us leaves the codes at 4 from the reset, and the accumulators
return to VREF.

.. figure:: prbs7_eye.png

   PRBS7 eye at the 10 pF node at tt and ss, 100 and 150 Mb/s, folded over two unit intervals.
   Whole circuit, extracted core, level shifters and driver, logic as RTL. The dashed lines are 10
   and 90 percent of VDDIO. Runs: ``signoff sim signoff/espel.toml prbs --corner tt --at
   bitrate=100e6,150e6`` and the same at ss, through ``make plots``, on the same working tree as
   the wake-up plot.

The least share of swing reached within a bit was 100.00 percent at 100 Mb/s and 99.99 percent at
150 Mb/s at tt, and 100.00 and 99.99 percent at ss. Each run took one core and one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Eye run
     - Wall time
     - CPU time of the pair
   * - tt, 100 and 150 Mb/s side by side
     - 3 min 52 s
     - 447 s
   * - ss, 100 and 150 Mb/s side by side
     - 4 min 3 s
     - 462 s

.. figure:: edge_grid.png

   Rising and falling edge rates of the model over temperature at VDDIO 3.0 and 3.6 V at every
   process corner, with the codes that the model detects (solid) and with the tt codes held
   (dashed), from one ``make model-grid`` run (model, parameters interpolated from the committed
   transistor sweeps), recorded in doc/model_grid.csv and in the model note's section "Long
   records". With the detected codes all 2015 points lie inside 1.0 to 2.0 V/ns, and with the tt
   codes held 142 lie outside. The driver rates are those of the extracted level shifter and
   driver (doc/driver_sweep.csv).

``make plots`` (mk/plots.mk) draws wake_tt.png, prbs7_eye.png, core_counts.png and vth_shift.png
with gnuplot from runs under build/plots, which are not committed. The whole-circuit and detector
runs go through ``signoff sim`` so that they use the PDK's models and the extracted core as the
sign-off run does. build/plots/plots.toml includes signoff/espel.toml and adds the wake and vth
decks as testbenches. ``-rerun 0`` on plots/plot_wake.tcl or plots/plot_eye.tcl draws the last
run again without simulating.

.. list-table::
   :header-rows: 1

   * - Plot
     - Script
     - Run
   * - wake_tt.png
     - plots/plot_wake.tcl, benches/plot_wake.sp
     - ``signoff sim build/plots/plots.toml wake --corner tt``
   * - prbs7_eye.png
     - plots/plot_eye.tcl
     - ``signoff sim signoff/espel.toml prbs --corner C --at bitrate=100e6,150e6``, at tt and ss
   * - core_counts.png
     - plots/plot_counts.tcl
     - none, drawn from doc/core_counts.csv
   * - vth_shift.png, doc/vth_shift.csv, doc/count_sensitivity.csv
     - plots/vth_shift.tcl, benches/plot_vth.sp
     - ``signoff sim build/plots/plots.toml vth --corner tt``
   * - edge_grid.png
     - ``make model-grid``, not part of ``make plots``
     - the model over temperature and VDDIO, from the committed sweeps (sweeps/model_grid.tcl,
       plots/plot_grid.tcl)
   * - espel_core_layout.png
     - plots/layout_png.py (``make layout-png``)
     - none, drawn from the GDS of ``make layout``
