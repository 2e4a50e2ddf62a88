CPU time of the benches
=======================

Each figure is the CPU time of one ngspice run of the bench at tt on this design machine, with one
thread (``set num_threads=1``). The core is its extraction where the table says so, and the
schematic otherwise. The top bench figures come from plain ngspice runs of the decks that
``signoff sim`` wrote, timed with /usr/bin/time while other runs shared the machine. The other
figures were taken on the schematic of the first release and were not timed again.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU time at tt
     - Runs in a sign-off run
   * - top, extracted core, level shifters and driver
     - 4.2 us, three wake-ups
     - 4 min 37 s
     - 21
   * - top, extracted core, level shifters and driver, before the deck was shortened
     - 4.9 us, three wake-ups
     - 5 min 11 s
     - (not signed off)
   * - top, extracted core, schematic driver
     - 4.9 us, three wake-ups
     - 4 min 24 s
     - (not signed off)
   * - top, schematic core, two shares a period
     - 4.9 us, three wake-ups
     - 2 min 56 s
     - (not signed off)
   * - top, schematic core of the first release
     - 4.9 us, three wake-ups
     - 2 min 40 s
     - (not signed off)
   * - prbs, 100 Mb/s
     - 3.38 us, one wake-up and 128 bits (4.5 us in the first release)
     - 5 min 50 s (first release, schematic)
     - 10 (150 Mb/s runs are shorter)
   * - detection, logic in transistors
     - 3.0 us
     - 7 min 25 s (first release, schematic)
     - 1
   * - powerdown, logic in transistors
     - 1.5 us (2.6 us in the first release)
     - 5 min 30 s for 2.6 us (first release, schematic, ff, 105 C)
     - 5
   * - startup
     - 0.6 us
     - under 30 s
     - 5 in signoff/espel.toml, 3 in signoff/core.toml
   * - offset
     - 12.3 us, comparator alone
     - about 30 s a sample (first release, schematic)
     - 20
   * - order
     - 2.4 us, five processes
     - about 1 min a process
     - 1
   * - model, block benches, core run, short whole-circuit deck and Icarus
     - 2.4 us of core, eight driver runs, one wake-up and two edges
     - 2 min 43 s at tt, 3 min 10 s at ss, 2 min 40 s at ff
     - 5
   * - flow, reads the report of make flow
     - OpenROAD flow in make all, about 1 min on one core
     - under 1 s
     - 1
   * - logic, reset
     - RTL in Icarus
     - under 1 s
     - 1 each

The extracted core costs half as much again as its schematic in the top bench: the extraction adds
about 1.3 pF of wiring on some 130 nets, and two shares a clock period double the strobes and
comparator decisions of every wake-up. The powerdown bench averages over ten clock periods from
0.4 us after the reset pulse, where it averaged over twenty periods from 1.0 us after it in the
first release. No row was dropped.

Sign-off run
------------

signoff starts the benches in the order of the specification's rows, whatever their order in
signoff/espel.toml: the top bench first, then prbs, powerdown, detection, order, startup and offset.
In a clean clone of commit 3cd4a05 CI took 1981 s of wall time on 8 cores (64 s for
signoff/core.toml, 1908 s for signoff/espel.toml). The powerdown bench at ss (-40 C, 1.08 V) started
17 minutes into the espel.toml run and ran 868 s, the last 5 minutes alone. Its deck and the
detection deck then took a step limit of 1 ns in place of 0.2 ns. On the powerdown deck at ff,
105 C the average moved from 2.2911 to 2.2912 uA (routed logic netlist, signoff sim, plain ngspice
on the same deck) and the run took 55 s; at ss the run took 283 s in place of 911 s, and the
average, 7 to 9 nA, moved by 2.5 nA. On the detection deck at tt the average moved from 157.17 to
156.85 uA and the run took 235 s in place of 514 s. A clean clone of commit 33dd62d, with these
changes and with the model and flow benches added, took 1633 s of CI wall time on 8 cores (54 s
for signoff/core.toml, 1522 s for signoff/espel.toml), within 30 minutes.

The clean clone of commit f906c1c, which added the planted driver fault, took 2046 s of CI wall
time (59 s for signoff/core.toml, 1925 s for signoff/espel.toml, of which 408 s were the faults),
over the 30 minutes. The fault reruns the model bench at all five corners, four at a time, about
230 s each. The model bench now starts its whole-circuit run first and runs the detector, core and
driver runs beside it, and the PRBS deck sends its first bit at 2.4 us in place of 3.2 us, 0.4 us
after the latest READY of its corners (2.0 us at fs), which cuts 0.8 us of idle simulation from
each of its ten runs.

The clean clone of commit 7671339, with both changes, took 2150 s of CI wall time (75 s for
signoff/core.toml, 1993 s for signoff/espel.toml, of which 265 s were the faults), still over the
30 minutes. Its figures equal those of the run of f906c1c. The top bench's runs took 208 to 333 s
each, against 168 to 231 s in the run of f906c1c on the same decks, so the machine ran slower
during it, and the model bench took 159 to 189 s for its whole-circuit run.

The clean clone of commit cbfe2ff, which changes comments and test-case header lines only, took
1758 s of CI wall time, within 30 minutes, with "104 passed, 0 failed" and SIGNOFF PASS on both
configurations. The same decks thus took between 1758 and 2150 s on this machine.

The driver drawn
----------------

With the level shifters and the driver extracted (14 fF and 640 fF of wiring, and the drawn
junctions of 174 devices), one top run at tt, 27 C, 3.3 V took 5 min 11 s of CPU for the 4.9 us
deck, against 4 min 24 s with the schematic driver (ngspice alone on the deck that ``make typical``
wrote, timed with /usr/bin/time while seven other runs shared the machine). This was timed before
any deck was shortened.

The decks were then shortened where they idle, with no row dropped. The top bench sends its pad
edges at 2.5 us, 0.3 us after the latest READY of the full wake-up (2.2 us at ss, 105 C, 3.0 V),
where it sent them at 2.95 us, moves the last power-down and wake-up by as much, and stops 0.45 us
after that wake-up's latest READY, at 4.2 us in place of 4.9 us. The same run at tt then took
4 min 37 s. The PRBS deck lowers PD at 0.7 us in place of 1.0 us and sends its first bit at
2.1 us. On the shortened top deck the run at ss, 105 C, 3.0 V gave the same figures as before
(READY 1.001 us, edge 1.307 V/ns), and the PRBS runs at fs reached 100 and 99.99 percent.

A powerdown deck that also measures after a full wake-up ran 3.6 us in 4 min 55 s at ff, 105 C,
but at ss, -40 C its transistor-level wake-up took over 16 CPU-minutes before it stopped
(doc/failures.rst), which would have made that run the last of CI by a wide margin. The signed-off
deck stays at 1.5 us from power-up.

The clean clone of commit 9e0f663, the first with the extracted level shifters and driver and
the shortened decks, took 2567 s of CI wall time (68 s for signoff/core.toml, 41 s for
signoff/driver.toml, 2376 s for signoff/espel.toml), and its detection run stopped at 1.18 us
with "timestep too small" at node pd. The 21 top runs took 265 to 426 s each and ended 1063 s
into the espel.toml run, the ten PRBS runs 468 to 658 s each and ended at 1862 s, and the model
bench and the planted faults took the last 500 s. The PRBS deck keeps a 0.1 ns step limit through
the wake-up, so its cost grew most with the extracted driver. On the same deck the PRBS run at ff,
150 Mb/s took 242 s of CPU with a 0.5 ns limit and 303 s with 0.25 ns, and reached 99.93 and 99.94
percent against 99.95 percent, a saving too small to bring CI under 30 minutes, so the deck keeps
its limit. The detection deck integrates with gear from commit 80096de on, which ran the same
wake-up in 311 s of CPU and gave 170.03 uA (trapezoidal with a 0.5 ns limit gave 170.13 uA, and
50 fF on each input pin 170.18 uA).

The clean clone of commit 80096de, with the detection deck on gear, took 2425 s of CI wall time
(63 s for signoff/core.toml, 36 s for signoff/driver.toml, 2255 s for signoff/espel.toml, of which
259 s were the faults), with "112 passed, 0 failed" and SIGNOFF PASS on all three configurations.
Its figures equal those of the run of 9e0f663 and add detection_current, 170.03 uA. CI stays over
30 minutes with the extracted driver and stands on the pending list.

KLU
---

Every bench of signoff/espel.toml now solves its matrix with KLU (``[spice] options``), where
ngspice's default is its sparse solver. The figures below come from plain ngspice runs of the
decks that ``signoff sim`` wrote, timed with /usr/bin/time while up to five other runs shared the
machine, and from the wall time of ``signoff sim`` runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Sparse
     - KLU
   * - top at tt, 4.2 us deck
     - 251 s (signoff sim)
     - 204 s, the same figures to ten digits
   * - top at tt, 4.9 us deck
     - 260 s
     - 227 s, the same figures to ten digits
   * - powerdown at ss, -40 C, first 1.25 us, trapezoidal
     - 237 s
     - 51 s (4.03 against 4.25 nA on VDD)
   * - prbs at ff, 150 Mb/s, 0.1 ns step limit
     - 353 s (signoff sim)
     - 308 s, reached_pct 99.95 in both

The PRBS deck's step limit went from 0.1 to 0.25 ns. At ff, 150 Mb/s with KLU the run took 194 s
and reached 99.94 percent, and with 0.5 ns 166 s and 99.93 percent. A 1 ns limit on the top deck
took 187 s in place of 204 s but moved the rising edge at tt by 0.6 percent, so the top deck keeps
0.5 ns.

With KLU the powerdown deck measures after a full wake-up as well as from power-up. Under the
sparse solver its run at ss, -40 C took 1479 s with gear (and stopped under trapezoidal
integration, doc/failures.rst). With KLU and gear its five runs took 5 min 11 s of wall time side
by side (signoff sim). The model bench at tt took 1 min 45 s of wall time.

The clean clone of commit 8d6b71d, with KLU, the 0.25 ns PRBS step and the powerdown deck's
wake-up, took 1752 s of CI wall time, but its powerdown run at ss stopped in the wake-up
(doc/failures.rst), so row powerdown_current failed there and that run ended early. The clean
clone of commit 07649fd, which adds the input-pin capacitance to the powerdown deck, took 2003 s
(75 s for signoff/core.toml, 45 s for signoff/driver.toml, 1797 s for signoff/espel.toml, of which
258 s were the faults), with "118 passed, 0 failed" and SIGNOFF PASS on all three configurations.
In that run the 21 top runs took 194 to 260 s each and ended 708 s into the espel.toml run, the ten
PRBS runs 235 to 275 s each and ended at 1012 s, the five powerdown runs, now 3.1 us with a
wake-up of the routed logic in transistors, 346 to 423 s each and ended at 1369 s, and the model
bench ended at 1535 s. Against the run of 80096de the top and PRBS runs take about 30 and 50
percent less, and the powerdown runs some 1100 s more CPU time in all. CI stays over 30 minutes
and stands on the pending list.

A third attempt shortened the powerdown deck (PD low at 1.1 us and high again at 2.25 us, both
windows 0.25 us after their event, 2.75 us in place of 3.1 us) and set the PRBS step limit to 0.5
ns. The PRBS runs at fs reached 100 and 99.99 percent as before. The powerdown deck did not hold:
with a 2 ns step limit four of its five runs stopped with "timestep too small" at node rstb in the
power-up ramp or the wake-up, with 1 ns the run at ss, -40 C stopped at 1.86 us, and with 0.5 pF
on PD and RESETB it ran through at ss in 330 s of CPU, no less than the longer deck
(doc/failures.rst). The signed-off decks stay as in commit 07649fd.

The wall time has a floor on this machine. In the run of 07649fd the espel.toml benches took
11712 s of run time in all (top 4788 s, PRBS 2609 s, powerdown 1932 s, model 852 s, offset 798 s,
startup 325 s, detection 301 s, order 105 s), at least 1464 s on 8 cores, and the faults add a
258 s tail that reruns the model bench at every corner. With the 75 s of signoff/core.toml, the 45
s of signoff/driver.toml and the 86 s of set-up and own tests, CI cannot end before about 1930 s
with these benches. The same count for the run of f873d00 (11155 s of run time, 267 s of faults)
gives about 1860 s. So 30 minutes is out of reach here without taking some 500 to 1000 s of CPU
time out of the benches. A 1 ns step limit on the top deck would take out some 380 s but moves the
edges it reads (0.6 percent at tt), and the 0.5 ns PRBS step some 390 s.

The clean clone of commit f873d00, with the same benches and decks as 07649fd and changes to
documents and the pending list only, took 1931 s of CI wall time (63 s for signoff/core.toml, 42 s
for signoff/driver.toml, 1733 s for signoff/espel.toml, of which 267 s were the faults), with the
same figures, "118 passed, 0 failed" and SIGNOFF PASS on all three configurations.

Receiver
--------

The receive path added to the CPU time in four places: the top deck runs 0.5 us longer (4.7 us)
for the receiver's triangle and steps and integrates with gear, the model bench runs the receiver
block bench at six code pairs beside its whole circuit, whose deck also gained a triangle, the rx
bench runs at the 20 conditions for row rx_powerdown_vdd, and the receiver fault reruns the model
bench at every corner. The model bench at tt took 199 s for its receiver runs and 312 s for its
whole circuit (commit 413cc8f, two corners side by side). The clean clone of commit 30586e7 took
3345 s of CI wall time: 2274 s for the rows of signoff/espel.toml and 868 s for its three faults,
against 1733 s and 267 s for f873d00. The per-bench run times of that run were not taken apart.
The faults' tail grew most, since the receiver fault and the driver fault each rerun the longer
model bench at five corners. The CI time stays on the pending list.
