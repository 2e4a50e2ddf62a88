Espel datasheet
===============

Espel is a 3.3 V GPIO output driver hard macro on IHP SG13G2. It drives a pad with 4 to 11 sg13_hv
output units on each side and chooses the number at every wake-up from a measurement of its own
NMOS and PMOS strength, so that the 20 to 80 percent edge rate into the specified load stays
between 1.0 and 2.0 V/ns at every process corner, supply and junction temperature. The macro has
no trim and needs no calibration data.

Design
------

Two switched-capacitor detectors, espel_ndet and espel_pdet, each pass the current of one
diode-connected sg13_hv device of the output stage's own type and length through an rppd divider.
The divider tap VS falls when the device is strong, the die is cold or VDDIO is high. At every
half period of CLK one of two sampling capacitors, charged to VS, shares its charge with the
accumulator Ca, which starts from V0 = VREF Ca/(Ca + Cd). After n shares

    VACC(n) = VS - (VS - V0) (Ca/(Ca + Cs))^n

A StrongARM comparator reads the accumulator after every share against a threshold that rises
with VDDIO (VTH = 0.06 VDDIO + 0.64 VREF), and the count is the number of shares taken before it
first reads above. A weak device, a hot die or a low VDDIO gives a large count.

The logic (espel_ctrl) runs the sequence, counts the shares of both detectors at once, turns each
count into a 3-bit code through its encoder table and latches the code. Ncode enables NMOS segments
and sets the falling edge, Pcode enables PMOS segments and sets the rising edge. Each code adds
0 to 7 units to the four base units of its side. Nine cross-coupled level shifters carry DOUT,
READY, the detector enable and the six code bits to VDDIO, and a break-before-make pre-driver
drives the eleven units of each side. The pad stays high-impedance until READY rises.

The detectors, the two comparators and the phase generator form espel_core, which is drawn in
Magic and simulated from its extraction in every whole-circuit testbench. The level shifters,
pre-driver and output stage are schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - DOUT
     - in
     - VDD
     - Data to the pad, followed once READY is high
   * - PD
     - in
     - VDD
     - Power-down, active high. Clears the sequence, READY and the detector enable at once and
       holds the codes. A falling edge starts a wake-up.
   * - RESETB
     - in
     - VDD
     - Reset, active low. Clears the sequence and READY and sets both codes to 4. A rising edge
       with PD low starts a wake-up.
   * - CLK
     - in
     - VDD
     - Detection clock, 20 MHz. May run during power-down, where it toggles no node of the macro.
   * - VREFN, VREFP
     - in
     - analog
     - References of the NMOS and PMOS detectors, 0.55 V DC. No current while PD is high.
   * - PAD
     - out
     - VDDIO
     - Driver output, high-impedance while READY is low
   * - Ncode[2:0], Pcode[2:0]
     - out
     - VDD
     - Drive codes. Code 0 adds no segment to the four base units, code 7 adds all seven units.
   * - READY
     - out
     - VDD
     - Both codes latched and the pad enabled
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
     -
     - 20
     -
     - MHz
   * - VREFN, VREFP
     -
     - 0.55
     -
     - V
   * - DOUT data rate
     -
     -
     - 100 (150 as a stretch goal)
     - Mb/s

The pad drives 2 pF at the pad, then 20 ohm in series, then 10 pF, and every edge rate below is
taken at the 10 pF node. The testbenches drive every input pin through 200 ohm with 200 ps edges
and each reference through 1 kohm with 20 pF of decoupling. The ESD clamps belong to the pad ring,
and the 2 pF at the pad stands for them.

The sign-off corners pair each process corner with the supplies, temperature and passive corners
below. Rows of the whole circuit also run at -40 and 105 C and at VDDIO 3.0 and 3.6 V at every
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

Wake-up sequence
----------------

A wake-up starts when PD falls, or when RESETB rises with PD low, and every wake-up measures again.
The clock gate opens at the first low phase of CLK after PD falls, so the first gated rising edge
comes at most one period after PD. The steps below count gated clock periods of 50 ns.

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
     - Two shares each period, each followed by a comparator strobe
   * - Latch
     - 1
     - Stacks off, Ca held at VREF. READY rises at the end, and the clock stops.

The first share falls in the low phase of step 0, and its strobe is read in step 1. In step k
the logic reads the strobe after share 2k - 1 at the falling edge of CLK and the strobe after share
2k at the rising edge, and it writes each side's code at the rising edge that ends the step in which that
side's comparator first reads above. The count phase ends when both sides have written their
codes, or at step 24 (48 shares), where a side that has not decided takes code 7. READY therefore
rises 7 + k periods after the first gated edge, where k is the step of the later side, which is
at most 32 periods (1.6 us) after PD falls. While READY is low every output gate is off and the pad is
high-impedance. The codes then stay latched through power-down until the next wake-up or reset.

Encoder tables
--------------

Each side's code is the number of its thresholds at or below the count. The tables are fitted to
the extracted core's counts, as the detector documentation describes.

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
     - 15 to 23
     - 15 to 19
   * - 5
     - 24
     - 20
   * - 6
     - 25 to 48
     - 21 to 48
   * - 7
     - no decision by share 48
     - no decision by share 48

Electrical characteristics
--------------------------

The table gives every row of the specification's limits for the macro and for the drawn core. The
figures come from the clean-clone CI run of commit 3cd4a05 on 23 December 2026 (1981 s of wall
time, 36 passed and 0 failed). In that run ``signoff run signoff/espel.toml`` gave SIGNOFF OPEN in
1908 s, with every open item on the pending list, and ``signoff run signoff/core.toml`` gave
SIGNOFF PASS in 64 s. The worst figure is the one nearest its limit over every corner and
condition of the row, and the margin is its distance from that limit. Rows that count faults,
violations or failures pass only at 0 and have no margin.

The whole-circuit testbenches simulate the extracted espel_core and espel_comp with the level
shifters, pre-driver and output stage as schematics, and the source column says so. Signoff's own
table labels those figures as schematic, because the driver chain has no layout.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 20 14 24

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
     -
     - extracted core, schematic driver
   * - function (faults)
     - at most 0
     - 0
     - every corner and condition (20)
     -
     - extracted core, schematic driver
   * - edge_rate
     - 1.0 to 2.0 V/ns
     - 1.188 V/ns (range 1.188 to 1.664)
     - fs, 105 C, VDDIO 3.6 V
     - 0.188 V/ns (18.8 percent)
     - extracted core, schematic driver
   * - edge_rate_tight (stretch)
     - 1.2 to 1.8 V/ns
     - 1.188 V/ns, 1 of 20 outside
     - fs, 105 C, VDDIO 3.6 V
     - missed by 0.012 V/ns
     - extracted core, schematic driver
   * - ready_time
     - at most 2.0 us
     - 1.051 us (range 0.651 to 1.051)
     - ss, 105 C, VDDIO 3.0 V
     - 0.949 us
     - extracted core, schematic driver
   * - accumulator_low
     - at least 0.4 V
     - 0.4173 V
     - ss, -40 C, VDDIO 3.0 V
     - 17.3 mV
     - extracted core, schematic driver
   * - accumulator_high
     - at most 0.9 V
     - 0.6145 V
     - sf, 105 C, VDDIO 3.6 V
     - 0.286 V
     - extracted core, schematic driver
   * - prbs7_100
     - at least 90 percent
     - 100 percent
     - every corner
     - 10 points
     - extracted core, schematic driver
   * - prbs7_150 (stretch)
     - at least 90 percent
     - 99.95 percent (range 99.95 to 99.99)
     - ff
     - 9.95 points
     - extracted core, schematic driver
   * - powerdown_current
     - at most 2 uA
     - 1.941 uA (range 0.007 to 1.941)
     - ff (105 C, VDD 1.32 V, VDDIO 3.6 V)
     - 0.059 uA (2.9 percent)
     - extracted core, schematic driver, logic as synthesised transistors
   * - detection_current
     - at most 200 uA
     - 157.2 uA
     - tt
     - 42.8 uA
     - extracted core, schematic driver, logic as synthesised transistors
   * - codes_ordered (violations)
     - at most 0
     - 0
     - five processes at 27 C with the tt supplies
     -
     - extracted core with the logic
   * - detector_startup
     - at most 100 ns
     - 9.80 ns (range 4.19 to 9.80)
     - ss
     - 90.2 ns
     - extracted core, schematic level shifter (also row detector_startup of the core alone, 9.80 ns at ss over tt, ss and ff)
   * - comparator_offset
     - sigma at most 5 mV
     - 1.93 mV over 20 samples
     - tt
     - 3.07 mV
     - extracted comparator
   * - model_agreement
     - at most 10 percent
     - not built yet
     -
     -
     - model, not built yet
   * - logic_bench (failures)
     - at most 0
     - 0
     - RTL
     -
     - RTL in Icarus
   * - logic_reset (unknown outputs)
     - at most 0
     - 0
     - RTL
     -
     - RTL in Icarus
   * - flow_setup_slack
     - at least 0 ns
     - not built yet
     -
     -
     - logic flow, not built yet
   * - flow_hold_slack
     - at least 0 ns
     - not built yet
     -
     -
     - logic flow, not built yet
   * - flow_violations
     - at most 0
     - not built yet
     -
     -
     - logic flow, not built yet

Rows model_agreement, flow_setup_slack, flow_hold_slack and flow_violations have no testbench yet,
so they fail in signoff and stand on the pending list, which is why the macro's verdict is OPEN
and not PASS. The stretch row edge_rate_tight is missed at one of the 20 conditions and gates
nothing. The core's own configuration also passes DRC (no violation), LVS (352 devices and 13
ports match) and both of its planted layout and schematic faults.

Two rows of the project's own configuration hold the detectors to their design, in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - stack_headroom
     - at least 0 mV
     - 315.2 mV (range 315.2 to 361.2)
     - ss
     - 315.2 mV
     - extracted core, schematic level shifter
   * - process_gap
     - at least 1 share
     - 2.016 shares
     - five processes at 27 C with the tt supplies
     - 1.016 shares
     - extracted core with the logic

At tt in the same run the macro counts 12 shares on the NMOS side and 13 on the PMOS side,
latches Ncode 2 and Pcode 3, raises READY 0.751 us after PD falls and drives edges of 1.523 V/ns
(rising) and 1.338 V/ns (falling). At 27 C the order bench counts 16, 12 and 10 shares (NMOS) and
16, 13 and 10 shares (PMOS) at ss, tt and ff.

Count and its sensitivity
-------------------------

The count of each side falls with device strength and with VDDIO and rises with temperature. Over
every process corner, temperature and VDDIO of the detector sweep the extracted core counts 9 to
25 shares, against the saturation at 48. The plot below gives the latched count of one wake-up of
the extracted core with the logic at each of the 45 conditions (doc/core_counts.csv, written by
``make core-counts CORE_NETLIST=build/extracted/espel_core.spice`` and drawn by ``make plots``).

.. image:: core_counts.png

The count's sensitivity at tt is given in fractional shares, so that the steps of the integer count
do not hide it. The threshold figure comes from the detectors of the extracted core at DC with the
threshold of their sg13_hv devices shifted, and the temperature and VDDIO figures come from the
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
VDD 1.2 V and VDDIO 3.3 V with the stacks enabled, and the threshold of every sg13_hv NMOS and PMOS
in the core was raised by 0 to 50 mV and lowered by as much, in steps of 10 mV. The core holds no
sg13_hv device outside the two detectors (diode, stack switch, threshold-network switches and enable
inverter of each). The shift goes through the PDK's corner factors sg13g2_hv_nmos_vfbo and
sg13g2_hv_pmos_vfbo, which scale the PSP flat-band parameter VFBO (-0.89839 V and -1.0717 V at tt).
Each factor was set to 1 - shift/0.89839 V and 1 - shift/1.0717 V, so VFBO, and with it the
threshold, rises by exactly the shift on both types. PSP keeps the PMOS parameters in NMOS
polarity, so a positive shift makes both devices weaker. Over the 100 mV span the NMOS diode's VGS
rose by 54 mV and the PMOS diode's VSG by 58 mV, and the rest of the shift went into the divider
current. VS fell from 0.782 to 0.748 V (NMOS) and from 0.782 to 0.745 V (PMOS).

Each VS was turned into a count with the step ratio, start level and trip that the extracted core
shows at tt, 27 C and 3.3 V in doc/core_counts.csv (NMOS 0.96897, 0.4333 V, 0.5450 V; PMOS
0.96934, 0.4333 V, 0.5522 V). The count is the first n at which VS - (VS - V0) ratio^n lies above
the trip, and the fractional count solves the same recursion for n. doc/vth_shift.csv holds every
point. At zero shift this gives 13.0 and 14.3 shares, about 1.2 and 2.4 shares above the transient
counts of the core at the same condition (11.9 and 12.0 shares at VTH, latched 12 and 13), because
the DC stack output is not the level that the sampling capacitors carry in a wake-up. The absolute
counts of this plot are therefore not those that the macro latches, while their slope is the
sensitivity given above.

.. image:: vth_shift.png

Waveforms
---------

One wake-up of the whole circuit at tt (27 C, VDD 1.2 V, VDDIO 3.3 V) on the extracted core shows
the sequence. PD falls at 0 us. The stacks are enabled, Ca is held at VREF (0.55 V) until its share
with Cd sets V0 (0.433 V), and both accumulators then rise in steps of one share each half period.
The circles mark each side's first comparator decision. Each code is written at the end of the step
in which its side decides, and READY rises one period after the later side.

The run counted 13 shares on both sides, latched Ncode 3 and Pcode 3 and raised READY 0.701 us
after PD fell. These figures differ from the CI run above (12 and 13 shares, Ncode 2, READY
0.751 us), because the plot was made with a version of the logic newer than commit 3cd4a05, whose
clock gate opens at once when PD falls while CLK is high.

.. image:: wake_tt.png

The PRBS7 eye at the 10 pF node comes from the sign-off PRBS testbench at tt (one wake-up, then 127
bits of DOUT), folded over two unit intervals. The dashed lines are 10 and 90 percent of VDDIO. The
least share of swing reached within a bit was 100.00 percent at 100 Mb/s and 99.99 percent at 150
Mb/s in this run. The ss eye was not run for this release.

.. image:: prbs7_eye.png

Plots
-----

``make plots`` (mk/plots.mk) draws every plot above with gnuplot from runs under build/plots, which
are not committed. The whole-circuit and detector runs go through ``signoff sim``, so that they use
the PDK's models and the extracted core exactly as the sign-off run does.

.. list-table::
   :header-rows: 1

   * - Plot
     - Script
     - Run
   * - core_counts.png
     - scripts/plot_counts.tcl
     - none, drawn from doc/core_counts.csv (``make core-counts`` on the extracted core, committed in
       adccc09)
   * - vth_shift.png, doc/vth_shift.csv, doc/count_sensitivity.csv
     - scripts/vth_shift.tcl with benches/plot_vth.sp
     - ``signoff sim build/plots/plots.toml vth --corner tt``, 23 December 2026, design files of
       commit 3cd4a05
   * - wake_tt.png
     - scripts/plot_wake.tcl with benches/plot_wake.sp
     - ``signoff sim build/plots/plots.toml wake --corner tt``, 23 December 2026, design files of
       commit 3cd4a05 with the newer logic named above
   * - prbs7_eye.png
     - scripts/plot_eye.tcl
     - ``signoff sim signoff/espel.toml prbs --corner tt --at bitrate=100e6,150e6`` (the sign-off
       PRBS testbench, which writes its waveform), 23 December 2026, design files of commit 3cd4a05
       with the newer logic named above

build/plots/plots.toml includes signoff/espel.toml and adds the two plot decks as testbenches. The
model-based plots of the compensated and uncompensated edge rate over temperature and VDDIO are
not built yet, because the model is not.
