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
than at -40 C, so the spread of that threshold over the 20 conditions was 0.097 VDDIO, against a
window of 0.10. With four fixed PMOS units the ratio, (4 + Ncode) / (8 + Pcode), rises with the
codes, and the spread fell to 0.087 VDDIO (block bench runs below). Eight fixed units gave 0.075
over six bounding conditions, but moved the slow and fast corners apart by as much, since the
PMOS codes then count for less.

A tenth espel_ls carries the receive enable, IE and not PD (one sg13g2_nor2b_1), to VDDIO. While it
is low, series devices at the foot and head of the stage (xmncut, xmpcut) cut every path, and a
minimum PMOS holds a at VDDIO, so DIN is low and a pad at any level draws no current through the
stage.

Down-shift
----------

The output of the stage, inverted twice on VDDIO (b, then a2, which gives a full-swing edge), drives
an sg13_hv inverter on VDD, the arrangement of the kit's sg13g2_LevelDown, and then an sg13g2_buf_1
drives DIN. Its hv PMOS pulls up with no more than VDD of gate drive, so this was run alone before
the rest was built (benches/downshift.sp, ``make downshift``, schematic, input from an hv inverter
of the stage's size, DIN loaded with 20 fF):

=====================  =========  =========  ==================
condition              c rises    c falls    DIN rises / falls
=====================  =========  =========  ==================
ss, -40 C, 1.08 V, 3.0 V  0.271 ns   0.041 ns   0.495 / 0.207 ns
ss, -40 C, 1.08 V, 3.6 V  0.283 ns   0.024 ns   0.507 / 0.190 ns
=====================  =========  =========  ==================

Delays are from the down-shift's input at half VDDIO to c or DIN at half VDD. The first sizing
(hv PMOS 2 um) gave 0.376 ns for c rising at ss, -40 C, 3.0 V, and the 8 um device chosen gives
0.271 ns. The rising edge of DIN stays the slower one through the whole receiver.
