CPU time of the benches
=======================

Each figure is the CPU time of one ngspice run of the bench at tt on this design machine, with
one thread (``set num_threads=1``), from the schematic. The runs were plain ngspice runs of the
same deck and cells, or ``signoff sim`` runs where the table says so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU time at tt
     - Runs in a sign-off run
   * - top
     - 4.9 us, three wake-ups
     - 2 min 40 s
     - 21
   * - prbs, 100 Mb/s
     - 4.5 us, one wake-up and 127 bits
     - 5 min 50 s
     - 10 (150 Mb/s runs are shorter)
   * - detection, logic in transistors
     - 3.0 us
     - 7 min 25 s
     - 1
   * - powerdown, logic in transistors
     - 2.6 us
     - 5 min 30 s (ff, 105 C)
     - 5
   * - startup
     - 0.6 us
     - under 30 s (signoff sim)
     - 5, and 5 more for the planted fault
   * - offset
     - 12.3 us, comparator alone
     - about 30 s a sample (signoff sim, 20 samples in 10 min of CPU)
     - 20
   * - order
     - 2.4 us, five processes
     - 3 min over five runs (signoff sim)
     - 1
   * - logic, reset
     - RTL in Icarus
     - under 1 s
     - 1 each

The top bench first took 6 min for 6.2 us with Gear integration and a relative tolerance of 1e-4.
With ngspice's default trapezoidal integration and tolerance, and a timeline cut to 4.9 us with
DOUT switching only where a check needs it, it takes 2 min 40 s. The clock stops after READY, and
every deck saves only the nodes that it measures.
