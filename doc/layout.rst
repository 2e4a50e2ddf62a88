Layout
======

Every analog cell of the macro is drawn in Magic by a Tcl script of its own under layout/. Each
script places the kit's device generators and draws straight wires between them with the
placement and wiring procedures of layout/lib.tcl, which every script sources (no router and no
generator of its own). ``make layout`` runs the scripts in batch Magic and writes
build/layout/espel_core.gds, espel_comp.gds (from the core's script), espel_ls.gds and
espel_drv.gds, and ``make layout-png`` draws the pictures in doc/. Nothing under build/ is
committed. signoff/core.toml judges the core and its comparator, signoff/driver.toml the level
shifter and the driver, and every bench of signoff/espel.toml simulates the four extractions.

Core
----

espel_core is drawn by layout/espel_core.tcl from the kit's sg13_lv and sg13_hv MOS, cap_cmim,
rppd and guard ring generators.

.. image:: espel_core_layout.png

Floorplan
~~~~~~~~~

The core is 295 um by 109 um (32155 um2). Its axis of symmetry runs north to south through the
middle. The NMOS detector's capacitor array is centred 97 um west of the axis and the PMOS
detector's, mirrored, 97 um east of it. The two comparators sit either side of the axis, mirrored,
each 21 um from it and next to its detector's accumulator and threshold nodes. The phase generator
lies under them, on the axis. The control bus runs along the bottom edge and the stack supplies
(VDDIO, ENB) along the top. Each detector's thick-oxide devices (stack switch, diode, threshold
switches and the local enable inverter) sit over its array inside one guard ring and one
thick-oxide region, with the rppd divider and threshold network in rows beside them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Edge
   * - ENB, VDD, VDDIO, VSS
     - west
   * - HOLD, CLR, SHARE, GCLK, CNT, VREFN, VREFP
     - bottom
   * - CMPN, CMPP
     - top

Every port is labelled on metal in the top cell, in the schematic's order.

Matching
~~~~~~~~

Each detector's 43 capacitor units lie in a 7 by 7 grid with its centre on Cd, surrounded by a ring
of 32 dummy units. Every unit pairs with its image through the centre: Ca takes 16 pairs, Cd the
centre and 4 pairs, Csa and Csb one pair, and 3 pairs are dummies. Every bottom plate is on one
Metal5 sheet at VSS, and the dummies' top plates are at VSS too. The assignment is one table in
the script. Cd's units lie nearer the centre than Ca's (mean squared radius 4.0 against 9.8
units), so a gradient that is not linear does not cancel between them. Csa and Csb, one unit each,
form a pair about the centre, so a linear gradient makes their steps differ in opposite
directions and averages out over two shares.

Each comparator's input pair is a common-centroid cross-quad of four 2-finger halves (A B over
B A). Its drain tracks swap places between the two rows, so each lies once next to the tail and
once next to the gates, and the extraction gives 8.80 and 8.80 fF on the two gates and 7.37 and
7.39 fF on the two drains. The latch tracks that cross the axis leave 6.25 against 6.16 fF on the
latch nodes. The input pair has no dummy fingers at its ends and no guard ring of its own, and its
substrate taps are the VSS rails 4 to 8 um away.

Checks
~~~~~~

The kit's KLayout deck reports no DRC error on espel_core, and LVS matches 352 devices and 13
ports, as ``signoff run signoff/core.toml`` reports them. On espel_comp alone the same checks give
no DRC error and a match of 51 devices and 6 ports (a trial configuration of the comparator alone,
not in CI). Density and antenna rules are not run. Extraction is capacitance only. Two planted
faults in signoff/core.toml are caught by LVS: a resistor of the wrong material in the schematic
(divider_leg_rhigh) and one capacitor unit of the wrong group in the layout script's table
(capgrid_unit_typo).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The extraction adds 1266 fF of wiring to the core. On the detector nodes it adds the figures
below, the same on both sides (total capacitance of the net, to VSS and to other nets, from
``signoff extract signoff/core.toml espel_core``). A cap_cmim unit is 41.3 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - Added
     - Share of its capacitor
   * - csa
     - 8.30 fF (3.63 fF to VSS, 1.58 fF to ACC)
     - 20 percent of Csa
   * - csb
     - 8.31 fF (3.23 fF to VSS, 3.10 fF to ACC)
     - 20 percent of Csb
   * - ACC
     - 94.9 fF
     - 7 percent of Ca
   * - cd
     - 40.0 fF
     - 11 percent of Cd
   * - VTH
     - 16.4 fF
     - 20 percent of its two decoupling units

The added capacitance on Csa and Csb is above the 15 percent that the plan allowed. About half of
it lies inside the array, where the Cs lines run beside the Ca and Cd lines, and half at the
switches' source and drain straps. Two trial changes that left the array in place saved under
0.1 fF, so the encoder tables absorb it instead. The phase lines carry 28 to 45 fF each and the
strobe line 36 fF, against the 10 fF and 8 fF that the schematic assumed.

On the extracted core the steps of the accumulator alternate between the two sampling capacitors
(12.5 and 9.1 mV at the start of a wake-up at tt, 27 C, 3.3 V), where the schematic gives equal
steps. The step ratio over two shares is 0.969 per share, as the capacitor counts give.

Counts
~~~~~~

``make core-counts`` ran one wake-up of the core with the logic at every condition of the detector
sweep, once on the schematic with the estimated wire loads that it carried before the core was
drawn (doc/core_counts_schematic.csv) and once on the extracted core
(``CORE_NETLIST=build/extracted/espel_core.spice``, doc/core_counts.csv). The extracted core counts
3 to 10 percent fewer shares, 7 percent on average, mostly because of the wiring on Csa and Csb.
The encoder tables in rtl/espel_ctrl.sv are fitted to the extracted counts.

.. list-table::
   :header-rows: 1

   * - Condition
     - NMOS, schematic
     - NMOS, extracted
     - PMOS, schematic
     - PMOS, extracted
   * - ss, 27 C, 3.3 V
     - 15 (14.73)
     - 14 (13.67)
     - 15 (14.71)
     - 14 (13.64)
   * - tt, 27 C, 3.3 V
     - 13 (12.67)
     - 12 (11.88)
     - 13 (12.75)
     - 13 (11.97)
   * - ff, 27 C, 3.3 V
     - 12 (11.36)
     - 11 (10.57)
     - 12 (11.39)
     - 11 (10.58)
   * - sf, 27 C, 3.3 V
     - 15 (14.26)
     - 14 (13.11)
     - 12 (11.57)
     - 11 (10.68)
   * - fs, 27 C, 3.3 V
     - 12 (11.67)
     - 11 (10.82)
     - 15 (14.48)
     - 14 (13.45)
   * - ss, 105 C, 3.0 V
     - 27 (26.91)
     - 25 (24.55)
     - 28 (27.10)
     - 25 (24.67)
   * - ff, -40 C, 3.6 V
     - 9 (8.81)
     - 9 (8.27)
     - 9 (8.81)
     - 9 (8.27)

Each entry is the latched count and, in parentheses, the fractional share count at which the
accumulator crosses VTH. On the extracted core the gaps at 27 C and 3.3 V are 1.79 shares (ss to
tt) and 1.31 shares (tt to ff) on the NMOS side and 1.67 and 1.39 shares on the PMOS side.

Level shifter
-------------

espel_ls is drawn by layout/espel_ls.tcl and is placed nine times at the top level. The cell is
12.8 um by 10.95 um (140.2 um2), with its origin at the lower left corner. No metal lies outside
that box.

.. image:: espel_ls_layout.png

The thin-oxide input inverter (xmn0, xmp0) stands in a column 2.1 um wide on the west side. The
thick-oxide latch fills the rest of the cell inside one guard ring of substrate taps at VSS. Its
NMOS row holds xmn1, xmn2, xmn3 and xmn4 from west to east, with every gate contact on one line,
and the PMOS row above it holds xmp1, xmp2 and xmp4, with every gate contact on a second line
0.85 um higher. Each PMOS drain lies over the drain of the NMOS that pulls the same node, so
outl, OUT and OUTB each run on one straight Metal2 line. Metal3 tracks between and over the rows
carry IN, inb, outl and OUT to the gates. xmp4 takes its gate from xmn4's gate contact on Metal1.

The power-up capacitor xc1 is placed over the PMOS row, next to the outl line. Its bottom plate
(Metal5) is on VDDIO and lands on the VDDIO rail on both sides of the MIM. Its top plate is outl,
which the schematic names first, and leaves on a TopMetal1 strap to a TopVia1 east of the plate,
from where a Metal4 riser drops onto the outl track.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position
   * - IN
     - Metal3, 0.2 um
     - west edge, y = 6.14 um
   * - OUT
     - Metal3, 0.2 um
     - east edge, y = 5.00 um
   * - OUTB
     - Metal3, 0.2 um
     - east edge, y = 4.50 um
   * - VDD
     - Metal3 rail, 0.8 um
     - full width, y = 10.25 um
   * - VDDIO
     - Metal3 rail, 0.8 um
     - full width, y = 8.10 um
   * - VSS
     - Metal3 rail, 0.8 um
     - full width, y = 0.70 um

The rails run from edge to edge, so copies placed side by side share them, and a riser can reach
them anywhere along the cell. Every port is labelled on its Metal3, in the schematic's order.

Wells and thick oxide
~~~~~~~~~~~~~~~~~~~~~

The cell has two n-wells. The VDDIO well holds the whole PMOS row inside the ring, with its tap
standing between xmp2 and xmp4. The VDD well holds xmp0 alone, with its tap under the VDD rail.
The input inverter's substrate tap lies under xmn0 and is tied on Metal1 to the ring. A mask hint
(MASKHINTS_THKOX) sets one ThickGateOx rectangle 0.7 um past the ring's centre line. It reaches
the north, east and south edges and starts 2.1 um from the west edge, so every thin-oxide device
and tap lies wholly outside it.

.. list-table::
   :header-rows: 1

   * - Spacing
     - Drawn
     - Rule
   * - thin-oxide Activ to ThickGateOx
     - 0.33 um
     - TGO.b, 0.27 um
   * - VDD well to VDDIO well
     - 1.845 um
     - NW.b1, 1.80 um
   * - VDD well to the ring's taps
     - 0.685 um
     - NW.f1, 0.62 um
   * - VDDIO well to the NMOS diffusion
     - 0.67 um
     - NW.d1, 0.62 um
   * - VDDIO well to the ring's taps
     - 0.67 um
     - NW.f1, 0.62 um
   * - VDDIO tap inside its well
     - 0.69 um
     - NW.e1, 0.62 um

At the cell's edges the nearest thin-oxide Activ lies 0.43 um inside the west edge, the VDD well
0.50 um inside it, and the VDDIO well 1.70 um inside the east edge. By these distances a copy
abutted on the east side keeps TGO.b and NW.b1, but no array of the cell has been checked.

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/driver.toml`` reports no DRC error in the kit's KLayout deck and an LVS match
of 10 devices and 6 ports. Density and antenna rules are not run. Extraction is capacitance only and
adds 13.9 fF of wiring (espel_ls.wiring_fF), distributed as below (total on the net, from ``signoff
extract``).

.. list-table::
   :header-rows: 1

   * - Node
     - Added
   * - outl
     - 3.99 fF (1.58 fF to VSS, 1.15 fF to VDDIO)
   * - OUT
     - 3.94 fF (1.15 fF to VSS, 0.76 fF to OUTB)
   * - inb
     - 2.76 fF (1.22 fF to VSS)
   * - IN
     - 2.43 fF (1.30 fF to VSS)
   * - OUTB
     - 1.52 fF

The extracted netlist lists xmn1 and xmn2 finger by finger (two devices of 4 um and two of 3 um),
which LVS merges back into the schematic's devices. Their source and drain areas and perimeters
add up to the schematic's values, and every other device has the schematic's size and
junctions.

Driver
------

espel_drv holds the pre-driver and the output stage (spice/espel_drv.spice) and is drawn by
layout/espel_drv.tcl from the kit's sg13_hv MOS generators and hv guard rings.

.. image:: espel_drv_layout.png

Floorplan
~~~~~~~~~

The cell is 97.9 um by 48.5 um (4744 um2). The PAD bus runs west to east through the middle of
the output stage. The 11 PMOS units lie in a row above it and the 11 NMOS units in a row below
it, 4.4 um apart, each NMOS unit under its PMOS unit. The units are grouped by segment, from west
to east base (4 units), bit 0 (1), bit 1 (2) and bit 2 (4). Each segment has a slot of its own,
which also holds the leg of the pre-driver that drives it: the PG half in the gate row along the
top edge and the NG half in the gate row along the bottom edge. A slot is as wide as the widest
of the PG half (14.9 um), the NG half (10.9 um) and its units with 0.7 um to spare on either
side, so the slots are 19.0, 14.9, 14.9 and 19.0 um wide and every PG and NG wire stays within
its slot. The data buffers, the OE inverters and the six enable gates continue the two gate rows
to the west, where every input enters.

.. list-table::
   :header-rows: 1

   * - Row
     - y (um)
   * - PG row, VDDIO rail
     - 25.55
   * - PG row, pmos
     - 21.85
   * - PG row, tracks
     - 14.8 to 17.95
   * - PG row, nmos
     - 12.1
   * - VSS rail, north side of the PMOS row's p+ ring
     - 9.9
   * - PMOS units
     - 5.2
   * - PAD bus
     - 0
   * - NMOS units
     - -5.2
   * - VDDIO rail, south side of the NMOS row's n+ ring
     - -9.5
   * - NG row, pmos
     - -11.7
   * - NG row, tracks
     - -16.8 to -14.1
   * - NG row, nmos
     - -19.5
   * - NG row, VSS rail
     - -21.7

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
     - Place
   * - D, PC0, PC1, PC2
     - Metal3
     - west edge, on the PG row's tracks
   * - OE, NC0, NC1, NC2
     - Metal3
     - west edge, on the NG row's tracks
   * - PAD
     - TopMetal1
     - the whole PAD bus, 79.6 um by 4.04 um
   * - VDDIO
     - TopMetal1
     - the band over the PMOS row, 79.6 um by 4.84 um
   * - VSS
     - TopMetal1
     - the band over the NMOS row, 79.6 um by 4.44 um

Every port is labelled on metal in the top cell, in the schematic's order.

Output units
~~~~~~~~~~~~

A PMOS unit has one contact column on each source and drain, with a strip of via1 under a Metal2
column 0.4 um wide. Four Metal3 stripes of 0.77 um over its diffusion alternate between drain
and source, with a drain stripe nearest the bus. Inside a stripe of its own net a column widens to
0.62 um, which takes two via2 across. A Metal4 drain strap covers the west half of the unit and a
Metal4 source strap the east half, 0.24 um apart. Lines wider than 0.39 um keep 0.24 um apart on
every metal where they run side by side for more than 1 um (rule Mn.e).

An NMOS unit is drawn with three contact columns on each source and drain (the generator's ccols
parameter). The device keeps the schematic's W, L and ng, and its diffusion is 4.0 um wide, with
a shared drain of 1.06 um and outer sources of 1.02 um. spice/espel_out.spice carries the drawn
junctions (as = 6.324p, ad = 3.286p, ps = 16.48u, pd = 8.32u). Each column has three via1 across
under a Metal2 column, which is 1.4 um wide at the drain and 1.1 um at the sources. Two Metal3
stripes span the unit's 4.1 um. The drain stripe (2.635 um) lies on the north side, nearest the
bus, and the source stripe (1.825 um) 0.24 um south of it, under the VSS band. The via2 rows keep
the pitch and phase of the via1 rows (0.41 um). Each stripe has a Metal4 strap of its own size
over it, so the drain strap does not have to pass the source stripe on its way to the bus.

Between the rows the drain strap spans the unit's whole 4.1 um and lands on the PAD bus through
via4, and each source strap lands through via4 on the supply band directly over its own devices.

The gates of a segment's PMOS units are joined on a Metal3 PG line between the two rings of the
PMOS row (y = 9.1 um), and those of its NMOS units on an NG line between the two rings of the NMOS
row (y = -8.7 um). One Metal4 riser beside the unit nearest the driver takes each line to its
track in the gate row.

Guard rings and wells
~~~~~~~~~~~~~~~~~~~~~

Each output row is in a double ring of the kit's hv taps. The PMOS row's well holds an n+ ring at
VDDIO at least 0.64 um outside the diffusions, and a p+ ring at VSS lies 0.68 um outside that
well. The
NMOS row has a p+ ring at VSS 0.65 um outside the diffusions of its end units and an n+ ring at
VDDIO in an annular n-well 0.68 um outside it. Both double rings stand between the PMOS and the NMOS row, and each row's own
pair stands between it and the pre-driver. The inner rings are tied to every unit's source strap
through a stack. The outer rings are also rails of the pre-driver: the north side of the p+ ring
is the PG row's VSS rail, and the south side of the n+ ring is the NG row's VDDIO rail, whose well
merges with that of the NG row's pmos.

The gate rows have tap rails along both edges (hv p+ at VSS, hv n+ in the well at VDDIO), so no
transistor of the pre-driver is more than 7 um from a tap of its own well or substrate, against
20 um in LU.a and LU.b. Every transistor is sg13_hv, and one thick-oxide mask hint covers the
whole cell. Well spacings and enclosures are at least the 0.62 um of NW.c1, NW.d1, NW.e1 and
NW.f1, and every hv gate is at least 0.55 um from the nearest tap, against the 0.43 um that the
kit's Magic rules ask.

Pre-driver
~~~~~~~~~~

Each gate input is a column with its nmos under its pmos, the two gates joined on Metal1 and
taken out on a jog into the gap to the right. Nets run on Metal3 tracks 0.45 um apart between the
nmos and pmos rows, and nets that do not overlap share a track (8 tracks in the PG row, 7 in the
NG row). A PG half holds, west to east, the nand of nglow, data and enable, its buffer, the PG
driver and the two inverters that sense PG. The NG half is mirrored (NG sense, NG driver, nand),
so that nglow and pghigh cross the output stage on Metal4 at the two ends of their segment, 0.4 um
clear of the outer units' straps. datan and enable cross between the gate rows west of the output
stage.

The generator centres a finger on the 5 nm grid and cannot draw a finger whose half width falls
between grid points. Leg 0 has such fingers (0.375 um in its 1.5 um times s devices and in both
fingers of its xmn9), so the script draws them 0.38 um wide and trims 5 nm of diffusion and
contact back on the side away from the gate pad. The extraction then gives the schematic's
widths.

PAD bus and supply sizing
~~~~~~~~~~~~~~~~~~~~~~~~~

The limits are those of the SG13G2 process specification, section 2.15 "Maximum Current
Densities" (11 years at 105 C).

.. list-table::
   :header-rows: 1

   * - Layer
     - Limit
   * - Metal1
     - 1 mA/um over 0.36 um wide (0.36 mA below)
   * - Metal2 to Metal5
     - 2 mA/um over 0.3 um wide (0.6 mA below)
   * - TopMetal1
     - 15 mA/um
   * - Contact
     - 0.3 mA each
   * - Via1 to Via4
     - 0.4 mA each
   * - TopVia1
     - 1.4 mA each

The pad carries 24 mA at its peak (12 pF at 2 V/ns), and 3.3 mA mean and 9 mA RMS at 150 Mb/s.
The peak is taken as the current of every path. The bus and the two bands carry the whole of it.
A unit carries its share, which is largest at code 0, where the 4 base units drive alone and
carry 6.0 mA each. At code 7 the 11 units share the peak, 2.2 mA each. At code 0 a unit's share
of the mean is 0.83 mA and of the RMS 2.25 mA. The drawn widths and cut counts below are those of
the layout scripts of commit 07649fd, counted on the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn
     - Limit
     - Current
   * - PAD bus, TopMetal1
     - 4.04 um
     - 60.6 mA
     - 24 mA
   * - PAD bus, TopVia1
     - 376 (21 for each unit pitch)
     - 526 mA
     - 24 mA
   * - VDDIO band, TopMetal1
     - 4.84 um
     - 72.6 mA
     - 24 mA
   * - VDDIO band, TopVia1
     - 470
     - 658 mA
     - 24 mA
   * - VSS band, TopMetal1
     - 4.44 um
     - 66.6 mA
     - 24 mA
   * - VSS band, TopVia1
     - 376
     - 526 mA
     - 24 mA
   * - PMOS unit drain, contacts
     - 22
     - 6.6 mA
     - 6.0 mA
   * - PMOS unit drain, via1
     - 18
     - 7.2 mA
     - 6.0 mA
   * - PMOS unit drain, Metal2 column
     - 0.4 um
     - 0.8 mA
     - 0.8 mA (a quarter of its column)
   * - PMOS unit drain, via2
     - 16
     - 6.4 mA
     - 6.0 mA
   * - PMOS unit drain, Metal3 stripe
     - 0.77 um
     - 1.54 mA
     - 1.5 mA (half of its stripe)
   * - PMOS unit drain, via3
     - 16
     - 6.4 mA
     - 6.0 mA
   * - PMOS unit drain, Metal4 strap over the unit
     - 1.93 um
     - 3.86 mA
     - 3.0 mA (the upper stripe)
   * - Unit drain, Metal4 strap between the rows
     - 4.1 um
     - 8.2 mA
     - 6.0 mA
   * - Unit drain, via4 to the PAD bus
     - 56
     - 22.4 mA
     - 6.0 mA
   * - PMOS unit source, contacts
     - 33 (11 in the middle column)
     - 9.9 mA (3.3 mA)
     - 6.0 mA (3.0 mA)
   * - PMOS unit source, via1
     - 27 (9 in the middle column)
     - 10.8 mA (3.6 mA)
     - 6.0 mA (3.0 mA)
   * - PMOS unit source, via2
     - 24 (8 in the middle column)
     - 9.6 mA (3.2 mA)
     - 6.0 mA (3.0 mA)
   * - PMOS unit source, via3
     - 16
     - 6.4 mA
     - 6.0 mA
   * - PMOS unit source, via4 to the VDDIO band
     - 24
     - 9.6 mA
     - 6.0 mA
   * - NMOS unit drain, contacts
     - 27
     - 8.1 mA
     - 6.0 mA
   * - NMOS unit drain, Metal1 column
     - 1.12 um
     - 1.12 mA
     - 0.67 mA (a ninth of its column)
   * - NMOS unit drain, via1
     - 21
     - 8.4 mA
     - 6.0 mA
   * - NMOS unit drain, Metal2 column
     - 1.4 um
     - 2.8 mA
     - 2.57 mA (three of its seven via1 rows)
   * - NMOS unit drain, via2
     - 18
     - 7.2 mA
     - 6.0 mA
   * - NMOS unit drain, Metal3 stripe
     - 2.635 um
     - 5.27 mA
     - 3.0 mA (half of its stripe)
   * - NMOS unit drain, via3
     - 40
     - 16.0 mA
     - 6.0 mA
   * - NMOS unit drain, Metal4 strap over the unit
     - 4.1 um
     - 8.2 mA
     - 6.0 mA
   * - NMOS unit source, contacts
     - 54 (27 in each column)
     - 16.2 mA (8.1 mA)
     - 6.0 mA (3.0 mA)
   * - NMOS unit source, Metal1 column
     - 1.12 um
     - 1.12 mA
     - 0.33 mA (a ninth of its column)
   * - NMOS unit source, via1
     - 42 (21 in each column)
     - 16.8 mA (8.4 mA)
     - 6.0 mA (3.0 mA)
   * - NMOS unit source, Metal2 column
     - 1.1 um
     - 2.2 mA
     - 2.14 mA (five of its seven via1 rows)
   * - NMOS unit source, via2
     - 18 (9 in each column)
     - 7.2 mA (3.6 mA)
     - 6.0 mA (3.0 mA)
   * - NMOS unit source, Metal3 stripe
     - 1.825 um
     - 3.65 mA
     - 3.0 mA (one column)
   * - NMOS unit source, via3
     - 30
     - 12.0 mA
     - 6.0 mA
   * - NMOS unit source, via4 to the VSS band
     - 32
     - 12.8 mA
     - 6.0 mA

The bus, the bands and every unit meet the peak on every path. The column figures take a
column's current as shared equally among its contacts and among its via1 rows. A drain column's
Metal2 then carries the current of the three via1 rows below the drain stripe, and a source
column's Metal2 that of the five rows above the source stripe. The source column's Metal2, at
2.14 mA against 2.2 mA, has the least margin in the unit. A column's Metal1 carries no more than a
ninth of the column's current, where its nine contact rows and seven via1 rows fall out of step.
Note that the rule is an electromigration limit for a steady current.

The pre-driver's rails are 0.5 um of Metal1 (0.5 mA). Each rail reaches its supply through an
0.8 um Metal4 tie at every unit (1.6 mA), whose stack has 3 via1 and 4 of each via above
(1.2 mA), through 0.8 um Metal5 straps over the two shared rails (1.6 mA), and through a 1.2 um
Metal4 riser of each supply at each end of the output stage (2.4 mA). The pad's current does not
flow in them, and they are not sized against it.

Extraction
~~~~~~~~~~

Extraction is capacitance only. Magic's extraction adds 622 fF of wiring (espel_drv.wiring_fF =
622.33). Of it, the nodes below take the figures given (total wiring capacitance of the net, from
``signoff extract`` of the cell).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest part
   * - PAD
     - 204.9
     - 115.8 to VDDIO, 65.5 to VSS
   * - PGB
     - 18.6
     - 10.8 to VDDIO
   * - PG0
     - 8.5
     - 3.2 to VDDIO
   * - PG1
     - 11.5
     - 5.7 to VDDIO
   * - PG2
     - 17.5
     - 10.7 to VDDIO
   * - NGB
     - 13.6
     - 8.1 to VSS
   * - NG0
     - 6.5
     - 2.6 to VSS
   * - NG1
     - 8.1
     - 4.5 to VSS
   * - NG2
     - 13.1
     - 8.3 to VSS

Edge rates, extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep-driver`` (sweeps/driver_sweep.tcl) runs the driver bench at every code and at 45
conditions (five processes, -40, 27 and 105 C, VDDIO 3.0, 3.3 and 3.6 V), with Ncode = Pcode, on
the layout scripts with the NMOS units of three contact columns.
doc/driver_sweep_schematic.csv holds the sweep of the schematic level shifter and driver with
their estimated wire loads, and doc/driver_sweep.csv the sweep of both cells extracted from the
layout (``-netlist extracted``). The table gives each code's range over the 45 conditions in
V/ns and the mean change of the two edges.

.. list-table::
   :header-rows: 1

   * - Code
     - Rise, schematic
     - Rise, extracted
     - Fall, schematic
     - Fall, extracted
     - Mean change
   * - 0
     - 0.570 to 1.458
     - 0.569 to 1.457
     - 0.620 to 1.313
     - 0.618 to 1.310
     - -0.2 percent
   * - 1
     - 0.705 to 1.779
     - 0.702 to 1.776
     - 0.768 to 1.618
     - 0.765 to 1.614
     - -0.3 percent
   * - 2
     - 0.836 to 2.082
     - 0.835 to 2.081
     - 0.913 to 1.913
     - 0.911 to 1.908
     - -0.2 percent
   * - 3
     - 0.965 to 2.367
     - 0.954 to 2.353
     - 1.055 to 2.195
     - 1.046 to 2.187
     - -0.7 percent
   * - 4
     - 1.090 to 2.637
     - 1.089 to 2.637
     - 1.193 to 2.466
     - 1.191 to 2.462
     - -0.1 percent
   * - 5
     - 1.212 to 2.888
     - 1.183 to 2.845
     - 1.327 to 2.724
     - 1.300 to 2.701
     - -1.6 percent
   * - 6
     - 1.331 to 3.122
     - 1.331 to 3.129
     - 1.459 to 2.971
     - 1.457 to 2.965
     - 0.0 percent
   * - 7
     - 1.447 to 3.343
     - 1.411 to 3.292
     - 1.585 to 3.204
     - 1.550 to 3.171
     - -1.7 percent

Extraction slows every edge by at most 2.5 percent. Codes 5 and 7 lose the most (1.6 and 1.7 percent
on average) and code 3 0.7 percent, all three with the bit-0 unit, against at most 0.3 percent for
the others. The bit-0 leg is a quarter of the base leg and drives 8.5 fF of wiring on PG0 and 6.5 fF
on NG0 beside its unit, the largest wiring load for its size of the four legs, which is the likely
cause, although no run has separated it. The 205 fF that the PAD bus adds is under 2 percent of the load. The NMOS units' three contact
columns moved no edge by more than 0.11 percent against the sweep of the first drawn units.

The encoder tables were refitted on the extracted rates of the first drawn units (``tclsh
sweeps/encoder_fit.tcl -write 1``). The NMOS table moved from thresholds 10, 12, 13, 15, 24, 25 to
9, 12, 13, 15, 20, 25 and the PMOS table stayed as it was. The fit's worst margin to 1.0 and 2.0
V/ns over the conditions of doc/core_counts.csv was 19.0 percent on the NMOS side and 17.0 percent
on the PMOS side. On the present sweep the fit gives the same worst margins (19.0 and 16.9
percent) and differs only in the tie-break of the lowest NMOS threshold, and the NMOS table was
written again as 10, 12, 13, 15, 20, 25 (doc/detector.rst).

Row driver_span of signoff/driver.toml runs the span bench (benches/driver_span.sp), which drives
code 0 and code 7 through the extracted level shifters and driver, with a level shifter on every
code bit as in the macro, at every corner and at both ends of temperature and VDDIO. In the
clean-clone CI run of commit 07649fd its least margin is 0.411 V/ns, at ss, 105 C, 3.0 V, where the slower edge at code 7 sets it (the schematic's was 0.748 V/ns
at tt, 105 C, 3.0 V, from a run of the schematic at tt only).

Checks
~~~~~~

``signoff run signoff/driver.toml`` reports no DRC error on espel_drv in the kit's KLayout deck
and an LVS match of 164 devices and 11 ports. Density and antenna rules are not run. A planted
fault of signoff/driver.toml types one bit-1 NMOS unit of spice/espel_out.spice ten times too wide
(driver_leg_width_slip), which only LVS can see once the driver is drawn, and LVS catches it.

The kit's deck runs rules M1.e to M5.e (spacing of wide lines) but reported none of the 55 places
where the first drawn driver broke Mn.e (doc/failures.rst). tests/metal_space.py checks M1.e and
Mn.e on all four drawn cells in the project's own tests and finds none. It must find the 11
places of a planted strap slip (tests/cases/strap_gap_slip.patch) on a patched copy of the layout
script.
