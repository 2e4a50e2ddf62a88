Design failures
===============

Each entry is a failure met while designing, with its cause and fix.

Detector divider against the resistor corner
--------------------------------------------

With a low-current diode (2 um by 0.45 um) and a divider of rppd over rhigh, the fit of the
stack output against the output unit's current left errors of -20 to +25 percent (NMOS) and -29 to
+43 percent (PMOS), worst at ff. Cause: the diode near its zero-TC point senses threshold but not
mobility, and the rhigh leg moves the divider ratio with the resistor corner, which the corners pair
with the process (ff with res bcs), so the count read ff as weaker than tt. Fix: a narrow diode
(0.3 um by 0.45 um NMOS, 0.6 um by 0.4 um PMOS) at about 1.3 V of overdrive and a divider of rppd
alone. The errors fell to -13 to +17 percent (NMOS) and -23 to +28 percent (PMOS). Run: detector
sweep, schematic, against a 10 um output-type device at half swing.

Count saturated at the weakest condition
----------------------------------------

With Cs:Ca 2:24, Cd 9 units and VREF 0.58 V, the weakest condition (ss, 105 C, VDDIO 3.0 V) gave
VS only 20 mV above VREF and a count of 26.7, past saturation. Cause: VS spans 1.6 to 1 over the
conditions, and the count grows as the log of 1/(VS - VREF). Fix: VREF 0.55 V, Ca 32 units and
Cd 9 units (V0 0.429 V), which gives counts of 4.3 to 20.3. Run: detector sweep, schematic.

Sampling switch too weak when slow and cold
-------------------------------------------

At ss, -40 C and VDD 1.08 V the whole circuit latched Pcode 7 where the detector sweep predicted a
count of 13 (code 4). Cause: the 0.5 um transmission gates that sample VS onto Cs see only 0.43 V
of NMOS and 0.65 V of PMOS gate drive at a 0.65 V input, so Cs charged to 0.60 V of the 0.655 V in
one PH1 phase and each step fell short. Fix: 2 um sampling and sharing gates, after which Cs
reaches VS within the phase and the count is 13. Run: top bench, schematic, ss at -40 C and 3.0 V.

Codes of tt and ff equal at 27 C
--------------------------------

With the encoder fitted to the plain equation's counts, the order bench gave Ncode and Pcode 2 at
both tt and ff, and row codes_ordered read 2 violations. Cause: the whole core counts lower than the
equation (7 at tt where it gives 7.26, 6 at ff), so tt and ff fell into the same code step. Fix: the
sweep takes the comparator trip 3.5 mV below VREF, as the whole circuit shows, and the fit gives
counts 7 and 8 a higher code than the count below. The order bench then reads no violation. Run:
order bench, schematic, five processes at 27 C.

Startup bench with no operating point when slow and cold
--------------------------------------------------------

The first clean sign-off run voided the startup bench at ss (-40 C, VDD 1.08 V), so rows
detector_startup and stack_headroom gave no value there. Cause: with both supplies at full value
at time zero, ngspice found no operating point for the cross-coupled level shifter and the
comparator latches, and gmin and source stepping both failed. Fix: the deck ramps VDDIO and then
VDD over the first 100 ns and enables the stacks at 300 ns. All five corners then give a value.
Run: signoff run and signoff sim, startup bench, schematic.

Comparator output glitch at a strobe
------------------------------------

An intermediate comparator whose SR latch was set from inverters on both StrongARM outputs pulsed
its output high for about 2 ns at some strobes near the threshold, which an offset ramp read as a
decision of -7 mV. Cause: both outputs fall together before the latch regenerates, and with a
small input both cross the inverters' threshold, so the latch sees set and reset at once. The
committed comparator gives one clean rise on the same ramp (0.16 mV at tt). Run: offset bench,
schematic, plain ngspice at tt.

Process corners under one count apart
-------------------------------------

Attempt 1 of the detection resolution. With one share a clock period, the order bench counted 9,
7 and 6 at ss, tt and ff (27 C, 3.3 V), but the fractional counts of the detector sweep lay only
0.95 and 0.57 count apart, so tt and ff took different codes only where an integer happened to
fall between them. Cause: the count spans 4 to 19 over the twenty edge-rate conditions, and VDDIO
takes most of that span, so process moves it by about one count. Fix: two sampling capacitors of
one unit each share with Ca in turn, one in each half of the clock period, and a strobe follows
each share. Every count doubles in the same time (saturation at 48 shares, READY time unchanged),
and the sweep gives gaps of 1.9 and 1.1 shares. Run: detector sweep, schematic, DC equation counts.

First gated share taken from a stale capacitor
----------------------------------------------

In the first whole-circuit run with two shares a period, the first step of the accumulator was
12.3 mV where the others were 10.6 mV. Cause: the count enable changes at the same clock edge at
which the phase generator's enable latch closes, so under d_cosim the first gated phase was PH1G,
whose capacitor had not sampled VS since the previous wake-up, while the transistor-level logic
would have reached PH2G first. Fix: both sampling capacitors sample on every clock (PH1 and PH2
run ungated) and only their shares are gated (PH1G, PH2G). A first latch, open while CLK is high,
takes the enable and gates PH2G, and the second passes it on to PH1G, so the first share is always
the PH2G one after the enabling edge. Run: top bench at tt, schematic, accumulator at each strobe.

Edge margin under 5 percent with the process order kept
-------------------------------------------------------

Attempt 2 of the detection resolution. With two shares a period, the encoder fit (largest worst
margin to 1.0 to 2.0 V/ns, monotone tables, ss above tt above ff at 27 C) gave a worst predicted
margin of 3.8 percent (NMOS) and 4.0 percent (PMOS) against 17.6 and 11.6 percent without the order
constraint. Cause: per unit of log edge rate the count weighs VDDIO about five times more than
process, so the codes that separate ss, tt and ff at 3.3 V also move conditions at other supplies
that land on the same counts. Fix: the comparator's threshold rises with VDDIO (0.06 VDDIO + 0.64
VREF from an rppd network switched with the stack), which takes most of the VDDIO weight out of
the count. The fit then predicts 19.5 and 15.6 percent, with gaps of 1.9 and 1.1 shares (NMOS) and
1.8 and 1.2 shares (PMOS) at 27 C. Run: detector sweep, schematic, DC equation counts with the
comparator trip 3.5 mV below the threshold.

Reference pin feeding the stack in power-down
---------------------------------------------

With the threshold network's supply leg tied straight to VTH, a DC run of the core in its
power-down state at ff, 105 C drew 0.57 uA from the two VREF pins. Cause: with the stack switch
off, the pin fed VTH, the 167 kohm leg and the diode to ground, and at 105 C the diode leaks at
half a volt. Fix: a thick-oxide switch joins that leg to VTH, driven by the same local enable as
the ground leg. The pins then draw 9 nA. Run: espel_core alone at DC, ff, 105 C, schematic.

Inner nets of the extracted core not found by the top bench
-----------------------------------------------------------

The first run of the top bench on the extracted core gave no figure at any corner, because
ngspice found no vector v(xdut.xcore.xndet.vs). Cause: the extracted core is flat, and signoff
renames inner nets (xndet/vs becomes xndet_vs) only for probes of a cell that the deck
instantiates itself, while the top bench reaches the core through espel. Fix: the top bench
probes xdut.xcore.xndet_vs and xdut.xcore.xpdet_vs. Run: signoff sim, top bench, extracted core.

Power-down margin taken by the count logic
------------------------------------------

Two shares a clock period need two more flip-flops (the strobe after the first share of each
period is kept from the falling edge) and a wider encoder, and the first synthesis gave 131 cells
and 1.998 uA at ff, 105 C against the 2 uA limit, where the logic of one share a period gave 103
cells and 1.71 uA. Cause: the count 2k - 1 or 2k was formed with a subtractor before seven
threshold compares on each side. Fix: each threshold is compared with the count plus one, which is
the step counter with the inverted odd bit appended, so no subtractor is needed (118 cells). The
powerdown bench then gives 1.959 uA on the extracted core, 41 nA inside the limit, which leaves
little room for the cells that the routed netlist will add. Runs: Yosys statistics, powerdown
bench at ff, synthesised logic in transistors.

Measurement scripts that did not follow the drawn core
------------------------------------------------------

Two scripts failed once the core was drawn. The order bench stopped under mismatch samples with
"cannot set the process in: ... mos_tt_mismatch", and the crossing runs gave no comparator or core
figure. Cause: the order bench rewrote only the plain mos_ sections of the header, and the crossing
runs listed no cell for the comparator's bench and probed the core's inner nets by their schematic
names. Fix: the order bench keeps a _mismatch suffix (with an own test), the comparator's crossing
bench takes the drawn espel_comp, and the core's crossing bench probes xcore.xndet_vs and
xcore.xpdet_vs. Runs: make mismatch and make crossings, extracted core.

Process order lost under mismatch
---------------------------------

Three of ten mismatch samples of the order bench at tt gave ss and tt the same NMOS code. Cause:
the encoder fit took the counts of its process pairs from the detector sweep's full corners at 27
C and 3.3 V (corner supplies and passives), where the order bench runs every process with the tt
corner's supplies and passives, and it placed each step by edge margin alone, so the NMOS table
stepped at 13, one share above tt's nominal count, and at 17, above ss's 16 in the order bench.
A sample that moved tt to 13 then shared code 3 with ss. Fix: the fit reads the order bench's
counts of the nominal run and ten mismatch samples (doc/order_counts.csv, written by make
mismatch) and steps each pair above the stronger corner's highest count and at or below the weaker
corner's lowest. The NMOS table now steps at 15 and the PMOS table at 15 in place of 14, the
predicted worst margins are 19.5 (NMOS) and 16.3 (PMOS) percent, and two further draws of ten samples that
the fit does not read give no violation. Runs: order bench at tt, extracted core, three draws of
mismatch samples.

Model counts away from the core's
---------------------------------

With the accumulator recursion towards the DC value of VS alone, the model counted 13 and 15
shares at tt (27 C, 3.3 V) where the extracted core latched 12 and 13, and the same equation on
the committed sweeps (VS from the detector sweep, ratio, V0 and trip from the extracted core
counts) missed the core's count at 87 of 90 sweep conditions. Cause: the switches' charge and the
comparator's kickback move Ca at every share, and on the drawn core the two sampling capacitors
take different steps (12.5 and 9.1 mV at the start of a wake-up at tt). Fix: each share moves Ca
towards a level of its own capacitor, VS plus an offset fitted to the core run's levels (82 and
-17 mV on the NMOS side at tt). The recursion then stays within 1 mV of the core's levels up to
the count at tt, ss and ff. Run: model bench at tt, extracted core, which prints the count
without offsets beside the model's.

Detector operating point at ss
------------------------------

The model bench's DC run of espel_core gave no value at ss (-40 C, VDD 1.08 V): every node of the
operating point was nan. Cause: as in the startup bench, ngspice finds no operating point for the
comparators' latches with both supplies at full value. Fix: the run ramps VDDIO and VDD and reads
VS and VTH 300 ns after VDD is up. Run: model bench at ss, extracted core.

Whole circuit and core run apart on one count
---------------------------------------------

At tt (27 C, 3.3 V) the first model bench read edge_error_pct 12.0 against the limit of 10: the
core run latched an NMOS count of 12 (Ncode 2) and the whole circuit 13 (Ncode 3), so the model
took the falling rate of code 2 (1.372 V/ns) against the transistors' 1.559 V/ns. Cause: the
accumulator levels of the two runs agree within 0.1 mV, and the level after share 12 lies 0.8 mV
above VTH, so the comparator's decision there turned on the run's time step (0.5 ns in the whole
circuit, 0.2 ns in the core run). Giving the core run the top level's wiring estimates did not
change it. Fix: the whole circuit runs with the core run's 0.2 ns step, and both then latch 12
(edge_error_pct 0.45). Note that the NMOS count at tt sits on a tie, so the tt codes can differ
between benches that take different steps. Runs: model bench at tt, extracted core, time step 0.5
ns and then 0.2 ns.


Integrated clock gate switching through power-down
--------------------------------------------------

With the kit's integrated clock gate (sg13g2_lgcp_1) as the one cell on CLK, the logic alone at
ff, 105 C with PD high drew 305 nA more than the synthesised netlist before it. Cause: the cell's
two internal inverters on CLK switch on every clock edge whatever its enable, 345 nA at 20 MHz.
Fix: the gate is one sg13g2_and2_1 whose enable comes from a latch open while the gated clock is
low, so a running CLK moves only one input of one gate (1.8 nA). Runs: the synthesised logic
alone in ngspice, ff, 105 C, PD high.

Power-down over the limit on the routed netlist
-----------------------------------------------

The powerdown bench on the routed netlist gave 2.291 uA at ff, 105 C against 2 uA. Cause: the
flow added eight clock-tree buffers (buf_2), five fanout buffers and three inverters, because the
Liberty limit of eight loads a net binds the tree of 22 sinks and the nets active and the count
bits. The logic itself leaked too, because at ff and 105 C every flip-flop leaks about 37 nA and
every two-stage gate (and, or, a21o, the b-input gates) 10 to 16 nA, against 1 to 7 nA for most
single-stage gates. Fix: the encoder decodes its thermometer code instead of summing it, ABC maps
onto single-stage cells only, the clock tree is built of buf_1, and the eight buffers of
espel.spice that fed only level shifters and pins were removed. The logic alone went from 1.573
to 1.391 uA synthesised, and the macro on the routed netlist to 1.760 uA. Runs: the logic alone
at DC with one supply source a cell, ngspice, ff, 105 C, PD high; signoff sim powerdown at ff on
the routed netlist.

Quarter-size pre-driver leg not drawable on the grid
----------------------------------------------------

The bit-0 leg of the pre-driver (s = 0.25) has fingers of 0.375 um (the 1.5 um times s devices and
both fingers of its NG driver). The kit's MOS generator centres a finger on the 5 nm grid and drew
them 0.38 um wide, and LVS refused the 1.3 percent difference. Fix: layout/espel_drv.tcl draws those
fingers 0.38 um wide and trims 5 nm of diffusion and contact off the side away from the gate
contact, so Magic extracts 0.375 um. Run: signoff run on espel_drv alone (DRC, LVS, extraction).

NMOS output unit short of contacts for the code-0 peak
------------------------------------------------------

At code 0 the four base units carry the whole 24 mA peak (12 pF at 2 V/ns), 6.0 mA each. The
first drawn NMOS unit had one contact column on each 3.1 um source and drain, and its drain held
nine contacts, 2.7 mA by the kit's electromigration rule (SG13G2 process specification, Maximum
Current Densities), with its via1, via2, via3 and Metal4 strap short as well. Cause: a unit of
6.2 um in two fingers has 3.1 um of drain edge whatever its finger count, and one contact column
fills it. Fix: the generator's ccols parameter draws three contact columns on every source and
drain, so the same device takes 27 drain contacts, three via1 across and wider Metal2, Metal3 and
Metal4 above them (doc/layout.rst, PAD bus and supply sizing). The drain area grows from
1.178 to 3.286 um2 per unit, and driver_span stays at 0.411 V/ns at ss, 105 C, 3.0 V. Runs:
signoff run signoff/driver.toml before and after.

Encoder table off its fit after the output units were redrawn
--------------------------------------------------------------

After the driver sweep ran again on the NMOS units of three contact columns, the own test that
compares rtl/espel_ctrl.sv with sweeps/encoder_fit.tcl failed: the fit gave NMOS thresholds 10,
12, 13, 15, 20, 25 where the logic held 9, 12, 13, 15, 20, 25. Cause: count 9 (ff and fs at -40 C,
3.6 V) is a tie between codes 0 and 1, whose falling edges lie as far below and above 1.41 V/ns in
log rate, so a change of 0.1 percent in the rates turns the fit's tie-break. Both tables have the
same worst margin (19.0 percent). Fix: ``tclsh sweeps/encoder_fit.tcl -write 1``, and the routed
logic was built again from it. Runs: the own tests, then CI of commits 8d6b71d and 07649fd.

Wide metal lines closer than rule Mn.e
--------------------------------------

The drawn driver passed signoff's DRC with the two halves of each PMOS unit's Metal4 strap 0.22 um
apart over 3.8 um, the strap between the rows 0.21 um from the PMOS source strap, and the PMOS
unit's Metal3 stripes 0.22 um apart over 4.1 um. The layout rules ask 0.24 um between lines where
one is wider than 0.39 um and they run side by side for more than 1 um (Mn.e). Cause: the kit's
deck as signoff runs it executes M3.e and M4.e and reported none of these 55 places. Fix: the
strap halves and stripes keep 0.24 um apart, and tests/metal_space.py checks the rule on every
drawn cell in the own tests, with a planted strap slip that it must catch. Runs: a KLayout
spacing check of build/layout/espel_drv.gds, before and after.

Planted width slip of an output unit not drawable
-------------------------------------------------

The model fault was to move from spice/espel_out.spice into layout/espel_drv.tcl as one bit-1 NMOS
unit drawn ten times too wide. Drawn in place, the 62 um device overlapped its neighbours and the
PAD bus, so the extraction shorted PAD to VDDIO and VSS, and no simulation of it could stand for a
sizing slip. A narrower unit drawn with the unit's fixed contact stripes shorted PAD to VSS as
well. Fix: the planted layout fault (drv_bit2_enable_slip) takes the bit-2 NG half's enable from
the base leg's enable line, a wiring slip that leaves every device in place and switches the four
bit-2 NMOS units at every Ncode. The schematic width slip stays as an LVS fault of
signoff/driver.toml. Runs: make layout and signoff extract on patched copies.

Transistor-level wake-up in the powerdown deck at ss, -40 C
-----------------------------------------------------------

The powerdown bench was to measure after a full wake-up as well as from power-up, and give the
larger. At ss, -40 C the routed logic in transistors ran 0.59 us into the wake-up in 16
CPU-minutes and stopped there with "timestep too small" at node rstb, the RESETB net that drives
every flip-flop's reset through the bench's 200 ohm. With method=gear the run finished after
24.6 CPU-minutes. Cause: the default sparse matrix solver. On the first 1.25 us of the same deck
at ss, -40 C, KLU took 51 to 55 s of CPU against 237 s, with trapezoidal integration or gear.
Fix: signoff/espel.toml runs every bench with KLU, and the powerdown deck integrates with gear.
Its five runs then took 5 min 11 s of wall time side by side. Runs: signoff sim powerdown at
every corner, and plain ngspice on the deck that signoff wrote, timed with /usr/bin/time.

In the clean-clone CI of commit 8d6b71d, after the encoder table changed and the logic was routed
again, the same deck stopped at ss, -40 C with "timestep too small" at node pd, 0.36 us into the
wake-up, and row powerdown_current had no value there. gear with maxord=2 stopped at the same
point. Cause: the PD net has only the 200 ohm of the bench and the gate capacitance of the routed
logic (not separated further). Fix: each input pin of the deck carries 50 fF of pad and wiring.
With them the run at ss gave 4.24 nA (gear) and 4.72 nA (trapezoidal), and trapezoidal
integration without them 5.12 nA. Runs: plain ngspice on the CI's deck at ss, six variants side
by side.

Shortened powerdown deck stopped at ss, -40 C
---------------------------------------------

To save CI time the powerdown deck was shortened to 2.75 us (PD low at 1.1 us, high again at 2.25
us, 0.15 us after the latest READY, both windows 0.25 us after their event). With a 2 ns step
limit the runs at tt, ss, ff and sf stopped with "timestep too small" at node rstb, at tt and ss
in the power-up ramp (0.35 us). With the deck's 1 ns limit the run at ss, -40 C stopped at 1.86 us
in the wake-up, at node rstb again. On that deck at ss 2 pF on PD and RESETB stopped at node pd,
trapezoidal integration at node pc2, and 0.5 pF ran through in 330 s of CPU, no faster than the
signed-off deck. Cause: the wake-up of the routed logic in transistors at ss, -40 C is close to
the integrator's limits whatever the deck, and each change of the time grid moves the point where
it stalls (not separated further). Not applied: the signed-off deck is that of commit 07649fd,
which ran at every corner in CI. Runs: signoff sim powerdown at every corner, and plain ngspice on
its deck at ss, four variants side by side.

Detection deck stopped with the extracted driver
------------------------------------------------

In the first CI run with the extracted level shifters and driver, the detection bench at tt
stopped 0.18 us into its wake-up with "timestep too small" at node pd, the PD net that drives the
routed logic through the bench's 200 ohm. With the schematic driver the same deck had run through.
Cause: trapezoidal integration on the stiff input nets, where each pin has picoseconds of time
constant (not separated further). Fix: the deck integrates with gear, and gives 170.03 uA where a
0.5 ns step limit under trapezoidal integration gives 170.13 uA. Runs: the CI deck of commit
9e0f663 in plain ngspice, three variants side by side.

Receiver hysteresis from switched slices too small
--------------------------------------------------

The first receiver was a ratioed inverter whose NMOS and PMOS units each had a slice switched in
by the output, so that the ratio changed between the two states. Slices three times the main
devices gave 0.13 to 0.15 VDDIO of hysteresis at tt, against the 0.2 needed to centre both
thresholds in their windows. Cause: at 1.5 to 2 V of gate drive the hv devices' currents follow
the ratio of widths far less than the square law, so the threshold moves little with it. Fix: a
Schmitt stage whose feedback devices are of the other type (PMOS on x, NMOS on y), so each
threshold is still a ratio of NMOS to PMOS units and the hysteresis is set by the feedback widths.
Runs: rx bench at tt, schematic, during sizing.

Receiver too slow on the rising edge
------------------------------------

With the down-shift fed from the stage output a, DIN rose 1.71 ns after the pad at fs, 105 C,
3.6 V. Cause: a ends its fall slowly, and the down-shift's hv inverter on VDD switches only once a
is below about 0.45 V. With a second hv inverter between them the edge was sharp, but with the
driver's drains on the pad, the whole circuit's rising delay was 1.48 ns there. Fix: the
down-shift takes b, the feedback inverter's output, and DIN is driven by an inverter, so the
down-shift's slow PMOS edge falls on the faster falling edge of the pad. The PMOS cut-off was
doubled to 32 um, since at 16 um its drain sagged 0.23 V while the stage switched. Runs: rx bench
and top bench at tt and the 20 conditions, schematic receiver.

Receiver bench without an operating point
-----------------------------------------

The rx bench with its supplies at their values from time zero stopped with "timestep too small"
in the operating point at ff, -40 C, 3.6 V, and once at node ie during the triangle. Cause: the
level shifters' latches and the Schmitt stage leave the operating point with several solutions.
Fix: VDDIO ramps first and VDD and the code inputs after it, and 50 fF sit on each VDD-side input.
Runs: rx bench at the 20 conditions.

Top bench stopped on the receiver's switching edge
--------------------------------------------------

With the receiver in the top bench, four of the 20 runs stopped with "timestep too small" between
4.12 and 4.43 us, where the triangle crosses a threshold and the Schmitt stage regenerates. Cause:
trapezoidal integration on the stage's regenerative edge, with no capacitance on its inner nodes
in the schematic. Wiring estimates of 5 fF on x, y, a and b let three of the four through, and the
fourth (ff, 105 C, 3.6 V) ran with gear integration, which the top bench now uses. 20 fF on those
nodes also ran through under trapezoidal integration, but slowed the receiver by 0.14 ns. Runs:
the stopped runs in plain ngspice, variants side by side.

Power-down pad hold that read the VDDIO current low
---------------------------------------------------

With the pad held at half VDDIO through 10 kohm, the VDDIO current after the wake-up read -29 to
-48 nA. Cause: the driver pulls the pad low until PD rises, and with 12 pF of pad load the pad was
still charging in the measuring window, partly through the output stage's drain junctions to
VDDIO. Fix: 2 kohm, which settles the pad within 0.1 us. Runs: powerdown bench at every corner.

Power-down deck stalled in the VDD ramp with the receiver
---------------------------------------------------------

With the receiver added, the powerdown bench stopped with "timestep too small" 0.35 to 0.36 us
into the run at ss, fs and ff, on the rstb net or on the nc2 pin, while VDD and RESETB ramped
together. 100 fF on RESETB let the first form of the receiver through at ss but not the final
one. Fix: RESETB stays low until VDD is up (0.45 us), as in the top bench, and the reset pulse at
0.5 us is unchanged. Runs: the stopped runs in plain ngspice, variants side by side (ff then gave
1.868 uA).
