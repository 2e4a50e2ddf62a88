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
V0 = VREF Ca/(Ca + Cd). Two sampling capacitors of one unit each work in turn. Csa samples VS on
PH1 (CLK high) and shares with Ca on PH2G (CLK low), and Csb samples on PH2 and shares on PH1G, so
Ca takes two shares in every clock period. The sampling phases run on every clock and only the
shares are gated by the count enable, so each capacitor holds a fresh sample of VS before its
first share. A strobe follows the end of every share, and the comparator reads Ca against the
threshold VTH with its inputs isolated. After n shares

    VACC(n) = VS - (VS - V0) (Ca/(Ca + Cs))^n

and the count is the first share after which the comparator reads above its trip, a few mV below
VTH:

    n* = ln((VS - V0)/(VS - VTRIP)) / ln(1 + Cs/Ca)

The logic reads the strobe after the first share of each clock period at the falling edge and the
strobe after the second at the rising edge, so a count of 2k - 1 or 2k shares is latched at step k.
Saturation is at 48 shares (24 clock periods), and the READY time is that of the earlier design
with one share a period.

Threshold
---------

A count taken against a fixed threshold weighs VDDIO about five times more than process against
the output stage's edge rate, because one diode drop moves VX with VDDIO one for one while the
process moves it by under 0.1 V. The comparator's threshold therefore rises with VDDIO. An rppd
network from the switched stack supply, the VREF pin and ground gives

    VTH = 0.06 VDDIO + 0.64 VREF

which is 0.55 V at VDDIO 3.3 V and moves by 37 mV from 3.0 to 3.6 V. The supply and ground legs are
switched with the stack, so the network draws 8 uA from VDDIO only while the detector is enabled,
the VREF pin carries no current at 3.3 V, and the network is off while PD is high. All three legs
are of one material, so the weights hold at every resistor corner. Two cap_cmim units on VTH take
the comparator's kickback.

The figures below come from the detector sweep (schematic, DC, doc/det_sweep.csv) and, for the
counts, from ``make core-counts`` on the extracted core (doc/core_counts.csv).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Csa, Csb, Ca, Cd
     - 1, 1, 32 and 9 cap_cmim units of 5 um by 5 um
   * - VREFN, VREFP
     - 0.55 V
   * - V0
     - 0.43 V
   * - VS over every condition
     - 0.60 to 0.95 V, at most 0.98 V (VDD - 0.1 V at 1.08 V)
   * - VTH over every condition
     - 0.531 to 0.568 V
   * - Count over every condition
     - 9 to 25 shares on the extracted core (9 to 28 on the schematic), saturation at 48
   * - Stack and threshold current, each detector
     - 53 to 103 uA

Sweep and counts
----------------

sweeps/det_sweep.tcl (``make sweep-detector``) runs the two detector schematics at DC over the
five process corners (with the resistor and capacitor corners that the sign-off corners pair with
them), -40, 27 and 105 C, and VDDIO 3.0, 3.3 and 3.6 V, and writes doc/det_sweep.csv with VS, VX,
VTH, the stack currents, the current of a 10 um output-type device at half swing, and the count
from the equation above with the trip 3.5 mV below VTH.

The equation does not give the counts that the core latches, because the comparator's kickback
and the switches' charge move the accumulator by a few mV at every strobe. sweeps/core_counts.tcl
(``make core-counts``) therefore runs one wake-up of espel_core with the logic at every condition of
the sweep, reads the accumulator at each strobe, and writes doc/core_counts.csv with the latched
count, the fractional share count at which the accumulator crosses VTH, the step ratio, V0 and
VTH. ``CORE_NETLIST=build/extracted/espel_core.spice`` runs it on the extracted core. The
sensitivities below come from the schematic run of that script.

.. list-table::
   :header-rows: 1

   * - Sensitivity at tt, fractional shares
     - NMOS count
     - PMOS count
   * - VDDIO, 3.0 to 3.6 V at 27 C
     - -0.93 per 100 mV
     - -1.11 per 100 mV
   * - Temperature, -40 to 105 C at 3.3 V
     - +0.28 per 10 K
     - +0.24 per 10 K
   * - ss less tt at 27 C and 3.3 V
     - +2.06
     - +1.96
   * - tt less ff at 27 C and 3.3 V
     - +1.31
     - +1.37

The count's sensitivity to a pure threshold shift is not run yet; it belongs to the datasheet.

Encoder tables
--------------

sweeps/encoder_fit.tcl reads the counts (doc/core_counts.csv by default) and the driver chain's
edge rates at every condition and code (doc/driver_sweep.csv, from sweeps/driver_sweep.tcl on the
extracted level shifters and driver), and
chooses for each side the monotone table with the largest worst-case margin to 1.0 to 2.0 V/ns, in
log edge rate, over every condition that lands on each count. Ties are broken by the sum of squared
log distances from 1.41 V/ns. With ``-write 1`` the script writes the thresholds (the count at
which each code from 1 to 7 begins) into rtl/espel_ctrl.sv. The NMOS table sets the falling edge
and the PMOS table the rising one. A
side whose comparator has not fired by share 48 is set to code 7.

The tables must also keep the process order of the order bench (ss above tt above ff on both
sides, sf and fs apart on each side), and keep it under mismatch. The fit reads the order bench's
counts from doc/order_counts.csv, which ``make mismatch`` writes: the nominal run and ten mismatch
samples at tt (seed 1). For each pair of corners the table must step above the highest count that
the stronger corner gave in any of these eleven runs and at or below the lowest count that the
weaker corner gave, so a count that mismatch moves within the spread of the runs, on either corner,
keeps the pair apart. The fit on the extracted driver's rates gives:

.. list-table::
   :header-rows: 1

   * - Side
     - Counts of the order bench over 11 runs
     - Step required in
     - Thresholds, codes 1 to 7
     - Worst predicted margin
   * - NMOS
     - ff 10 to 11, tt 12 to 13, ss 15 to 16, fs 11 to 12, sf 13 to 14
     - 12 (ff, tt), 14 to 15 (tt, ss), 13 (fs, sf)
     - 10, 12, 13, 15, 20, 25, never
     - 19.0 percent
   * - PMOS
     - ff 10 to 11, tt 12 to 13, ss 15 to 17, sf 11 to 12, fs 14 to 15
     - 12 (ff, tt), 14 to 15 (tt, ss), 13 to 14 (sf, fs)
     - 10, 12, 13, 15, 20, 21, never
     - 16.9 percent

The predicted margin comes from the counts of doc/core_counts.csv and the rates of
doc/driver_sweep.csv, not from a top bench run; the top bench figures are in the README. On the
schematic driver's rates (doc/driver_sweep_schematic.csv) the same fit gave NMOS thresholds 10, 12,
13, 15, 24, 25 (19.5 percent) and the PMOS table above (16.3 percent). The extracted driver is up to
2.5 percent slower (doc/layout.rst), and against that earlier NMOS table only counts of 20 to 23
change code. Count 9 (ff and fs at -40 C, 3.6 V) is a tie between codes 0 and 1, whose falling
edges lie as far below and above 1.41 V/ns in log rate, and the fit gave it code 1 on the first
drawn units and code 0 on the present ones, whose edges differ by at most 0.11 percent. Two further draws of ten
samples each (``tclsh sweeps/mismatch.tcl -seed 1 -benches order`` and ``-seed 2``, written to
doc/order_counts_seed1.csv and doc/order_counts_seed2.csv), which the fit does not read, check the
tables: doc/mismatch.rst gives all three draws.
