Strength detectors
==================

Each detector has one diode-connected sg13_hv device of the output stage's own type and length,
switched on from VDDIO by a wide sg13_hv PMOS and loaded by a two-leg rppd divider to ground. In
espel_ndet the NMOS diode (0.3 um by 0.45 um) hangs from the switch with its body at VSS. In
espel_pdet the PMOS diode (0.6 um by 0.4 um) has its well tied to its source. The diode's foot VX
sits 1.0 to 1.6 V above ground, and the divider tap gives VS = 0.62 VX (NMOS) or 0.65 VX (PMOS).

The diodes run at about 1.3 V of overdrive, far above their zero-temperature-coefficient point. At
that bias VX follows the mobility of the device as well as its threshold, and falls by about 0.2 V
from -40 to 105 C, so the count rises when the output stage loses drive. Both divider legs are
rppd, so the ratio holds at every resistor corner (doc/failures.rst gives the reason).

Accumulator
-----------

While PD is high, Ca is held at VREF through a transmission gate and Cd is grounded. At wake-up the
stack is enabled for two cycles, then Ca shares its charge with Cd, which sets the start level
V0 = VREF Ca/(Ca + Cd). On every clock Cs samples VS during PH1 and shares with Ca during PH2, and the
comparator reads Ca against VREF during PH1. After n shares

    VACC(n) = VS - (VS - V0) (Ca/(Ca + Cs))^n

and the count is the first n at which VACC exceeds VREF:

    n* = ln((VS - V0)/(VS - VREF)) / ln(1 + Cs/Ca)

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cs, Ca, Cd
     - 2, 32 and 9 cap_cmim units of 5 um by 5 um
   * - VREFN, VREFP
     - 0.55 V
   * - V0
     - 0.429 V
   * - VS over every condition
     - 0.60 to 0.95 V, at most 0.98 V (VDD - 0.1 V at 1.08 V)
   * - Comparator trip, from the whole circuit
     - 3.5 mV below VREF
   * - Count over every condition
     - 4.2 to 19.2, saturation at 24
   * - Stack current, both detectors
     - 82 to 162 uA, 117 uA at tt

Sweep
-----

scripts/det_sweep.tcl (``make sweep-detector``) runs the two detector schematics at DC over the
five process corners (with the resistor and capacitor corners that the sign-off corners pair with
them), -40, 27 and 105 C, and VDDIO 3.0, 3.3 and 3.6 V, and writes doc/det_sweep.csv with VS, VX,
the stack currents, the current of a 10 um output-type device at half swing, and the count from the
equation above, with the comparator's trip level in place of VREF in the denominator. The trip
level is taken from the whole circuit: the top bench at tt counts 7 where the plain equation gives
7.26, and at ss, -40 C and 3.0 V counts 13 where it gives 12.6, which puts the trip 3.4 to 3.8 mV
below VREF (switch charge and the comparator's sampling capacitor on the accumulator). The figures
below come from that run (schematic, DC, equation counts with a 3.5 mV trip).

.. list-table::
   :header-rows: 1

   * - Sensitivity at tt
     - NMOS count
     - PMOS count
   * - VDDIO, 3.0 to 3.6 V at 27 C
     - -1.1 per 100 mV
     - -1.2 per 100 mV
   * - Temperature, -40 to 105 C at 3.3 V
     - +0.15 per 10 K
     - +0.13 per 10 K
   * - Process, ss less ff at 27 C and 3.3 V
     - +1.5
     - +1.5

The count's sensitivity to a pure threshold shift is not run yet; it belongs to the datasheet.

Encoder tables
--------------

scripts/encoder_fit.tcl reads doc/det_sweep.csv and doc/driver_sweep.csv (the driver chain's edge
rates at every condition and code, from scripts/driver_sweep.tcl) and chooses, for each count, the
code whose edge rates over the conditions that land on that count lie closest to 1.47 V/ns, the
geometric centre of 1.2 to 1.8 V/ns. The tables are monotone, and counts 7 and 8 each take a
higher code than the count below. The order bench (whole core with the logic, five processes at
27 C and nominal supplies, typical passives) counts 9, 7 and 6 at ss, tt and ff on both sides, 8 and
7 on the NMOS side at sf and fs, and 8 and 6 on the PMOS side at fs and sf, so those steps keep the
five processes apart. The NMOS table sets the falling edge and the PMOS table the rising one. From
the two sweeps every condition lands between 1.14 and 1.92 V/ns. This is a prediction from DC counts
and separate driver runs; the edge_rate rows are judged on the whole circuit.

.. list-table::
   :header-rows: 1

   * - Count
     - 0 to 6
     - 7
     - 8 to 11
     - 12 to 14
     - 15 to 18
     - 19 to 24
   * - Ncode
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6

.. list-table::
   :header-rows: 1

   * - Count
     - 0 to 5
     - 6
     - 7
     - 8 to 14
     - 15 to 18
     - 19 to 24
   * - Pcode
     - 1
     - 2
     - 3
     - 4
     - 5
     - 7

A side whose comparator has not fired by count 24 is set to code 7.
