Receive path and output enable
==============================

Espel reads its pad through espel_rx, a Schmitt stage on VDDIO whose devices come in units that the
detected drive codes enable, followed by a down-shift to VDD and the DIN buffer. The output enable
OE gates READY before the output level shifter, so the pad is driven only while READY and OE are
both high. IE enables the receiver.

Pins
----

=====  =========  ======  ==========================================================
pin    direction  domain  function
=====  =========  ======  ==========================================================
OE     in         VDD     output enable, active high; the pad is driven while READY and OE are high
IE     in         VDD     input enable, active high; the receiver works while IE is high and PD low
DIN    out        VDD     level of the pad; low while the receiver is disabled
=====  =========  ======  ==========================================================

The receiver does not wait for READY. Before the first wake-up it works on the codes that RESETB
sets (4 on both sides), and through power-down and later wake-ups on the codes that the latch
holds.

Stage
-----

The stage is a Schmitt trigger of the usual six-device form, with its two feedback devices turned
round. The NMOS pair (input device then xmn2) pulls the output node a low, and a PMOS feedback
device holds the node x between them at VDDIO while the pad is low. The rising threshold is where
the input NMOS overcomes that PMOS. On the other side a NMOS feedback device holds node y at VSS
while the pad is high, and the falling threshold is where the input PMOS overcomes it. Both
thresholds are therefore set by a ratio of NMOS to PMOS strength, as the edge rate of the output
stage is. The feedback devices take their gate from b, the inverted output, at full gate drive,
like the output stage whose strength the detectors measure.

The input and feedback devices of each side come in units. Each NMOS unit holds an input device, a
feedback device and their shared enable device. There are four base units and binary segments of
one, two and four units on the VDDIO-side Ncode bits, the nets that already feed the pre-driver.
The PMOS side has the same four base units and segments on the inverted Pcode bits, and four fixed
units more. A weak NMOS raises Ncode, which adds NMOS units and pulls the rising threshold down,
and a weak PMOS raises Pcode, which adds PMOS units and lifts the falling threshold.

The fixed PMOS units set the thresholds' temperature coefficient. Both codes rise by about two
steps from -40 to 105 C, and with four base units on each side the ratio of enabled NMOS to PMOS
units stays near one. The stage alone puts its rising threshold about 0.04 VDDIO higher at 105 C
than at -40 C. In the sizing runs (rx bench, schematic, with the codes that the model grid gives
at each of the 20 conditions) the rising threshold spread over 0.097 VDDIO with four base units on
each side, against a window of 0.10, and over 0.082 with four fixed PMOS units more, where the
ratio (4 + Ncode) / (8 + Pcode) rises with the codes. Eight fixed units gave 0.075 over six bounding
conditions but moved the slow and fast corners apart by as much, since the PMOS codes then count
for less.

A tenth espel_ls carries the receive enable, IE and not PD (one sg13g2_nor2b_1), to VDDIO. While it
is low, series devices at the foot and head of the stage (xmncut, xmpcut) cut every path, and a
minimum PMOS holds a at VDDIO, so DIN is low and a pad at any level draws no current through the
stage. xmpcut is 32 um wide, because at 16 um its drain sagged by 0.23 V while the stage switched,
which left the falling delay at 1.44 ns at ss, 105 C.

Down-shift
----------

The feedback inverter's output b drives an sg13_hv inverter on VDD, the arrangement of the kit's
sg13g2_LevelDown, whose output c drives DIN through an sg13g2_inv_1. Its hv PMOS pulls up with
no more than VDD of gate drive, so a down-shift was run alone at ss, -40 C, VDD 1.08 V before the
rest was built. That first form took the stage output through a second hv inverter on VDDIO, had
an 8 um PMOS and a 1 um NMOS and drove an sg13g2_buf_1, and c rose 0.271 ns after its input crossed
half VDDIO (0.376 ns with a 2 um PMOS). In the whole receiver that chain left the rising delay at
1.48 ns at fs, 105 C, 3.6 V, so the down-shift now takes b directly and DIN is driven by an
inverter, which is smaller than the sg13g2_buf_2 allowed for DIN. The down-shift's slow edge, the
PMOS pull-up, then falls on the pad's falling edge, which is the faster one through the stage, and
a minimum NMOS slows the other edge so that the two delays stay within 0.34 ns.

The final down-shift alone (benches/downshift.sp, ``make downshift``, schematic, input from the
feedback inverter's sizes, DIN loaded with 20 fF), from b at half VDDIO to c or DIN at half VDD:

==========================  =========  =========  =========  =========
condition                   c rises    c falls    DIN rises  DIN falls
==========================  =========  =========  =========  =========
ss, -40 C, 1.08 V, 3.0 V    0.241 ns   0.158 ns   0.319 ns   0.388 ns
ss, -40 C, 1.08 V, 3.6 V    0.251 ns   0.134 ns   0.292 ns   0.398 ns
==========================  =========  =========  =========  =========

Block bench
-----------

benches/rx.sp runs the receiver at one code pair: codes through their own level shifters, the
driver disabled on the same codes so that its drains load the pad as in the macro, a 50 ohm source
into the pad load (2 pF, 20 ohm, 10 pF) with a triangle of 300 ns each way and 1 ns steps, then PD
high with IE high and the pad at half VDDIO. At the 20 conditions, with the codes that the top bench
detected there, the final schematic gives:

===========================  ================  ======================
figure                       limit             rx bench, 20 conditions
===========================  ================  ======================
rising threshold             0.55 to 0.65      0.559 to 0.645 VDDIO
falling threshold            0.35 to 0.45      0.374 to 0.420 VDDIO
hysteresis                   at least 0.1      0.185 VDDIO or more
delay, rising / falling      at most 1.5 ns    1.371 / 1.328 ns
difference of the delays     at most 0.5 ns    0.338 ns
===========================  ================  ======================

The lowest rising threshold is at ss, -40 C, 3.6 V (Ncode 2, Pcode 2), the highest at sf, 105 C,
3.0 V (Ncode 5, Pcode 4). The whole-circuit figures, with the codes detected in the same run, are
the rows of the top bench (datasheet, Electrical characteristics).

Threshold spread with held and detected codes
---------------------------------------------

doc/rx_spread.png shows what the codes remove from the spread of the two thresholds. Every one of
the 20 sign-off conditions (five corners, -40 and 105 C, VDDIO 3.0 and 3.6 V) has four markers,
the rising and the falling threshold as a share of VDDIO, open with the codes held at their tt
values (Ncode 2, Pcode 3) and filled with the codes that the macro detected at that condition. The
limit bands (0.55 to 0.65 and 0.35 to 0.45 VDDIO) are shaded, and the detected Ncode/Pcode pair is
printed at the foot of each condition. doc/rx_spread.csv holds the same figures.

The two sides come from different testbenches. The held thresholds are simulated by the rx bench
through ``signoff sim`` (schematic receiver, extracted code level shifters and driver). The detected ones are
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
build/plots/rx_held_*, two at a time, and took about 5 minutes on commit 30586e7.

The held figures below come from ``make rx-spread`` on commit 30586e7 (schematic receiver,
extracted level shifters and driver).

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
     - 0.554 (fs, -40 C, 3.6 V)
     - 0.707 (sf, 105 C, 3.0 V)
     - 0.153
     - 7 of 20
   * - falling
     - 0.35 to 0.45
     - 0.366 (fs, -40 C, 3.6 V)
     - 0.439 (sf, 105 C, 3.0 V)
     - 0.073
     - none

With the codes held, process and temperature set most of the rising spread: fs lies lowest and
sf highest, and every process reads higher at 105 C. The seven conditions above the rising band
are tt, ss and ff at 105 C and 3.0 V, ff at 105 C and 3.6 V, sf at -40 C and 3.0 V, and sf at
105 C at both VDDIO ends.

``make rx-spread`` on the final receiver, with the report of the clean-clone CI run of commit
30586e7 (SIGNOFF PASS), gives the spreads below over the 20 conditions (held codes from the rx
bench, detected codes from that run's top bench, schematic receiver in both):

==================  ====================  ====================
threshold           tt codes held         codes detected
==================  ====================  ====================
rising              0.554 to 0.707 VDDIO  0.575 to 0.646 VDDIO
falling             0.366 to 0.439 VDDIO  0.378 to 0.420 VDDIO
==================  ====================  ====================

The detected codes halve the spread of the rising threshold (0.153 to 0.071 VDDIO) and bring the
falling one from 0.073 to 0.042 VDDIO.

.. figure:: rx_spread.png

   Receiver thresholds at the 20 conditions, codes held at tt (open) and detected (filled).
