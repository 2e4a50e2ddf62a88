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
   * - top, extracted core
     - 4.9 us, three wake-ups
     - 4 min 24 s
     - 21
   * - top, schematic core, two shares a period
     - 4.9 us, three wake-ups
     - 2 min 56 s
     - (not signed off)
   * - top, schematic core of the first release
     - 4.9 us, three wake-ups
     - 2 min 40 s
     - (not signed off)
   * - prbs, 100 Mb/s
     - 4.5 us, one wake-up and 127 bits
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

CI in a clean clone of commit 68e38e6 took 2158 s of wall time on 8 cores: 61 s for
signoff/core.toml (DRC, LVS, extraction, three startup runs and two planted faults) and 2087 s for
signoff/espel.toml, against an aim of 30 minutes. The longest single run was the powerdown bench at
ss (-40 C, 1.08 V), which ran from about 19 to 36 minutes into the espel.toml run, slowed by the
power-up of the transistor-level logic and the extracted core at the cold corner. The detection
bench started 20 minutes into the run and took about 12 minutes. A second clean-clone run, of
commit a7c0aec (documents and pending list only), took 1948 s with the machine otherwise idle. The
aim is therefore missed by 3 to 6 minutes, and the miss is on the pending list (ci_wall_time).
