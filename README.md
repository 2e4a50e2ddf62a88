# Espel

Espel is a 3.3 V GPIO output driver hard macro on IHP SG13G2. At every wake-up it measures the
strength of its own sg13_hv NMOS and PMOS devices with two switched-capacitor detectors, turns the
two share counts into 3-bit drive codes, and enables 4 to 11 output units on each side, so that the
20 to 80 percent edge rate into 10 pF stays between 1.0 and 2.0 V/ns at every process corner,
supply (VDD 1.08 to 1.32 V, VDDIO 3.0 to 3.6 V) and junction temperature (-40 to 105 C), as long
as VDDIO and the junction temperature stay where they were at the last wake-up. Its
receiver enables its input devices by the same codes, so that its thresholds stay near 0.6 and
0.4 VDDIO over process and temperature.

```
            VDD domain (sg13_lv)                                  VDDIO domain (sg13_hv)

 CLK ----> clock gate --GCLK--> espel_phase --PH1,PH2,PH1G,PH2G,STB--+
 PD -----+                                                            |
 RESETB -+--> espel_ctrl (SystemVerilog)                              v
              step counter, encoders,  <--CMPN,CMPP-- espel_comp x2 <--ACC,VTH-- espel_ndet, espel_pdet
              code latch, READY                           (diode, rppd divider, Csa, Csb, Ca, Cd, VTH network)
                |--DET_EN--------------------------> espel_ls --> stack enable (sg13_hv PMOS)
                |--HOLD, CLR, SHARE, CNT-----------> detector switches, phase enable
                +--> Ncode[2:0], Pcode[2:0], READY
 OE --> and2 (READY) -+
 DOUT ---------------> espel_ls x9 (DOUT, READY and OE, DET_EN, codes) --> espel_predrv --> espel_out --> PAD
                                                       |codes                                  |
 DIN <-- buf <-- hv inverter on VDD <-- Schmitt stage (units on the codes) <-------------------+
 IE, PD --> nor2b --> espel_ls (receive enable) --> stage cut-off           espel_rx
 VREFN, VREFP -------> detectors (accumulator hold level, and with VDDIO the comparator threshold)
```

espel_core holds the two detectors, the two StrongARM comparators and the phase generator,
espel_drv the pre-driver and the output stage, and espel_rx the receiver (doc/receiver.rst). The four analog cells (espel_core, espel_comp,
espel_ls and espel_drv) are drawn in Magic by the scripts in layout/, and every whole-circuit bench
simulates their extracted netlists, with estimated loads on the wires between the cells. Two one-unit sampling capacitors share with the accumulator in turn, two shares a clock
period, and the comparator's threshold rises with VDDIO (0.06 VDDIO + 0.64 VREF) so that the count
weighs supply and device strength as the output stage does. The logic runs as RTL under ngspice's
d_cosim with Icarus in the whole-circuit benches, and as its synthesised sg13g2 netlist in
transistors in the current benches. CLK drives one sg13g2_and2_1 clock gate and nothing else, and
the logic is placed and routed by the stock OpenROAD flow (doc/flow.rst). model/espel_model.sv is
a timed real-number model of the whole macro around the logic's own RTL (doc/model.rst).

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| DOUT | in | VDD | data to the pad |
| PD | in | VDD | power-down, active high; clears the sequence and READY, holds the codes |
| RESETB | in | VDD | reset, active low; also sets both codes to 4 |
| CLK | in | VDD | 20 MHz detection clock; may run during power-down |
| VREFN, VREFP | in | analog | detector references, 0.55 V DC; no current while PD is high |
| PAD | inout | VDDIO | driver output and receiver input; load 2 pF, then 20 ohm, then 10 pF |
| Ncode[2:0], Pcode[2:0] | out | VDD | drive codes; 0 adds no segment, 7 adds all three |
| READY | out | VDD | both codes latched; with OE high the pad is driven |
| OE | in | VDD | output enable, active high; the pad is driven only while READY and OE are high |
| IE | in | VDD | input enable, active high; the receiver works while IE is high and PD low |
| DIN | out | VDD | level of the pad, with hysteresis; low while the receiver is disabled |
| VDD, VDDIO, VSS | supply | | 1.2 V core, 3.3 V I/O, common ground |

## Results

The figures come from `signoff run` on signoff/core.toml, signoff/driver.toml and signoff/espel.toml
in a clean clone of commit 30586e7 (CI wall time 3345 s, "134 passed, 0 failed", SIGNOFF PASS on all
three). Every whole-circuit bench simulates the four drawn analog cells (espel_core, espel_comp,
espel_ls and espel_drv) extracted from their layout, with estimated loads on the wires between the
cells ("extracted"), and the receiver espel_rx as its schematic with wiring estimates, since it is
not drawn yet. The powerdown and detection benches run the logic as its routed netlist in
transistors, the others as RTL. signoff's own table calls the whole-circuit figures "on the
schematic", because the sg13g2 gates outside the logic block and the receiver have no layout yet.
Rows at every corner also run at -40 and 105 C and at VDDIO 3.0 and 3.6 V.

| row | limit | worst | unit | where | range | source | status |
|---|---|---|---|---|---|---|---|
| function_typical (faults) | at most 0 | 0 | | tt | 0 | extracted | met |
| function (faults) | at most 0 | 0 | | every corner | 0 | extracted | met |
| edge_rate | 1.0 to 2.0 | 1.163 | V/ns | fs, 105 C, 3.6 V | 1.163 to 1.696 | extracted | met, 16.3 % margin |
| edge_rate_tight (stretch) | 1.2 to 1.8 | 1.163 | V/ns | fs, 105 C, 3.6 V | 1.163 to 1.696 | extracted | missed, 1 of 20 outside |
| ready_time | at most 2.0 | 1.001 | us | ss, 105 C, 3.0 V | 0.601 to 1.001 | extracted | met |
| accumulator_low | at least 0.4 | 0.416 | V | ss, -40 C, 3.0 V | 0.416 to 0.432 | extracted | met |
| accumulator_high | at most 0.9 | 0.614 | V | sf, 105 C, 3.6 V | 0.552 to 0.614 | extracted | met |
| prbs7_100 | at least 90 | 99.99 | % | ff | 99.99 to 100 | extracted | met |
| prbs7_150 (stretch) | at least 90 | 99.92 | % | ff | 99.92 to 99.99 | extracted | met |
| powerdown_current | at most 2 | 1.868 | uA | ff, after a wake-up, IE high, pad at VDDIO/2 | 0.007 to 1.868 | extracted, routed logic, schematic receiver | met, 132 nA margin |
| detection_current | at most 200 | 170.5 | uA | tt | | extracted, routed logic | met |
| codes_ordered | at most 0 | 0 | | five processes at 27 C | | extracted core, schematic level shifter | met |
| process_gap (own row) | at least 1 | 2.017 | shares | five processes at 27 C | | extracted core, schematic level shifter | met |
| detector_startup (core) | at most 100 | 9.87 | ns | ss | 4.23 to 9.87 | extracted core, schematic level shifter | met |
| stack_headroom (own row) | at least 0 | 315 | mV | ss | 315 to 361 | extracted core and level shifter | met |
| comparator_offset | sigma at most 5 | 1.93 | mV | tt, 20 seeds | | extracted comparator | met |
| logic_bench | at most 0 | 0 | | RTL inside the model | | RTL | met |
| logic_reset | at most 0 | 0 | | RTL | | RTL | met |
| model_agreement | at most 10 | 1.53 | % | ss | 1.06 to 1.53 | model against extracted | met |
| model_edge_rate (own row) | 1.0 to 2.0 | 1.251 | V/ns | ff | 1.251 to 1.555 | model | met |
| rx_threshold_rise (own row) | 0.55 to 0.65 | 0.6456 | VDDIO | sf, 105 C, 3.0 V | 0.575 to 0.646 | extracted, schematic receiver | met |
| rx_threshold_fall (own row) | 0.35 to 0.45 | 0.3779 | VDDIO | fs, -40 C, 3.0 V | 0.378 to 0.420 | extracted, schematic receiver | met |
| rx_hysteresis (own row) | at least 0.1 | 0.194 | VDDIO | ss, -40 C, 3.0 V | 0.194 to 0.228 | extracted, schematic receiver | met |
| rx_delay (own row) | at most 1.5 | 1.374 | ns | ss, 105 C, 3.0 V | 0.968 to 1.374 | extracted, schematic receiver | met |
| rx_delay_match (own row) | at most 0.5 | 0.304 | ns | ss, -40 C, 3.6 V | 0.002 to 0.304 | extracted, schematic receiver | met |
| rx_powerdown_vdd (own row) | at most 50 | 26.4 | nA | ff, 105 C, 3.0 V | 0.005 to 26.4 | schematic receiver | met |
| model_rx_agreement (own row) | at most 0.01 | 0.0070 | VDDIO | ss | 0.00075 to 0.0070 | model against extracted, schematic receiver | met |
| model_rx_threshold_rise, _fall (own rows) | 0.55 to 0.65, 0.35 to 0.45 | 0.6486, 0.3835 | VDDIO | ff, ss | 0.583 to 0.649, 0.384 to 0.420 | model | met |
| flow_setup_slack | at least 0 | 9.331 | ns | slow | | routed logic | met |
| flow_hold_slack | at least 0 | 0.130 | ns | fast | | routed logic | met |
| flow_violations | at most 0 | 0 | | | | routed logic | met |
| driver_span (own row, driver) | at least 0 | 0.411 | V/ns | ss, 105 C, 3.0 V | 0.411 to 1.088 | extracted level shifters and driver | met |

signoff/core.toml passes DRC and LVS on the drawn core (352 devices and 13 ports match) and
signoff/driver.toml on the drawn level shifter (10 devices, 6 ports) and driver (164 devices, 11
ports). The six planted faults are caught: two in the core's schematic and layout script (LVS), a
bit-1 NMOS unit typed ten times too wide in the driver's schematic (LVS), an off-by-one encoder
compare (logic bench), an enable slip in the driver's layout script (row model_edge_rate) and a
receiver segment on the wrong Ncode bit (row model_rx_threshold_rise). At tt the whole circuit
counts 12 shares on the NMOS side and 13 on the PMOS side, latches Ncode 2 and Pcode 3, READY rises
0.70 us after PD falls, and the edges are 1.525 V/ns rising and 1.336 V/ns falling (top bench at tt
in the same CI run, the run that `make typical` repeats). The top bench integrates with gear since
the receiver was added (doc/failures.rst), which moved these edges by under 1.5 percent, and reads
them under a 0.5 ns step limit. The slowest edge, 1.163 V/ns at fs, 105 C, 3.6 V, stays outside
the stretch window: the encoder fit maximises the worst margin within the order bench's
constraints, and this condition sets it (doc/detector.rst). The receiver's thresholds, with the
codes detected in the same run, stay within 0.575 to 0.646 and 0.378 to 0.420 VDDIO at the 20
conditions (doc/receiver.rst). Outside CI, the top bench at the ends of VREF (0.54 and 0.56 V) and
CLK (16 and 24 MHz) met every row at the conditions of least margin before the receiver was added
(doc/datasheet.rst). Every row of the specification is built and every binding row is met.
signoff/pending holds three items: the CI time, unmet at 1931 s at best against 30 minutes after
three attempts and now 3345 s with the receiver's benches (doc/cpu_time.rst), a rule (Mn.e,
spacing of wide metal) that signoff's DRC does not flag, which an own test checks in its place
(doc/failures.rst), and the drawing of espel_rx, not built yet.

## Use

The project needs the IHP SG13G2 open PDK under PDK_ROOT (default /opt/pdk), ngspice with its
XSPICE d_cosim, Icarus Verilog, Yosys with its built-in read_slang, Magic 8.3, KLayout,
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), Tcl and make, and
the sign-off command `signoff`, all of which are installed on the design machines. The datasheet's
plots (`make plots`, outside CI) also need gnuplot (Debian package gnuplot-nox). The last
line of `signoff` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the pending list, signoff/pending, which CI prints.

Run the whole circuit once at typical (tt, 27 C, VDD 1.2 V, VDDIO 3.3 V). The command prints the
top bench's shortened figure line and its rows for that one run, and ends with a summary read from
the run's log by benches/top_summary.tcl: the NMOS and PMOS share counts, Ncode and Pcode, the
READY time after PD falls, and the rising and falling edge rates at the 10 pF node:

    make typical

Pass the tests (the project's own tests of its measurement scripts and of the spacing of wide metal
in the four drawn cells, then `signoff run` on every configuration in signoff/):

    make test

Both build the logic from source first (Icarus image for d_cosim, Yosys netlist, transistor
netlist) and draw the four analog cells (`make layout`). Outside CI, `make sweep-detector` and
`make sweep-driver` run the detector and driver sweeps (the driver on its extraction, after
`signoff extract signoff/driver.toml espel_ls espel_drv`), `make core-counts
CORE_NETLIST=build/extracted/espel_core.spice` runs one wake-up of the extracted core at every sweep
condition (after `signoff extract signoff/core.toml espel_core`), `tclsh sweeps/encoder_fit.tcl
-write 1` fits the encoder tables to those counts and the driver sweep's rates, `make mismatch` and
`make crossings` run the mismatch samples and the crossings of the specification's ranges, and
`tclsh sweeps/ranges.tcl` runs the top bench at the ends of the VREF and CLK ranges, `make
downshift` the receiver's down-shift alone, `make rx-off` the top bench with the receiver never
enabled, and `make rx-spread REPORT=...` the receiver with the tt codes held against the detected
codes of a sign-off report (doc/receiver.rst). `make layout-png` draws the
layout pictures, `make plots` the datasheet's plots, `make model-bench MODEL_CORNER=ss` runs the
model against the transistors at one corner, and `make model-grid` runs the model over a dense
grid of temperature and VDDIO at every process and draws doc/edge_grid.png (record in
doc/model_grid.csv and doc/model.rst).

## Documents

doc/datasheet.rst is the reference manual of the macro. doc/detector.rst gives the
detector design, its sweep and the encoder fit, doc/layout.rst the four drawn cells, doc/model.rst the
model, doc/flow.rst the logic's flow, doc/mismatch.rst and doc/crossings.rst the runs outside CI, doc/design_review.rst the review
of the plan, doc/failures.rst the design failures met and their fixes, and doc/cpu_time.rst the CPU
time of each bench.
