Simulation rates
================

Every bench is budgeted from ngspice's rate on the installed build (ngspice 45 with KLU, the one
``.ci/run`` uses), in simulated nanoseconds per CPU minute. All runs use one thread, trap
integration, ``abstol=1e-10`` and ``rshunt=1e8``.

Where the loop deck's time goes
-------------------------------

The whole loop deck was profiled at tt on 2026-12-21 by running 10 ns of it with ``rusage``,
once as it stood and once for each change below, on a machine with one to three other
simulations running. Every variant took the same 5067 time points (the 2 ps step limit holds
throughout) and about 17,900 Newton iterations, 3.5 a point.

.. list-table::
   :header-rows: 1

   * - Variant
     - Transient CPU time for 10 ns
     - Rate
   * - kit cells from the kit's extracted netlists
     - 86.8 s
     - 6.9 ns/min
   * - kit cells from the kit's schematic netlists
     - 47.8 s
     - 12.6 ns/min
   * - schematic cells and ``.option klu``
     - 45.6 s
     - 13.2 ns/min

The free-running top (the same deck without d_cosim, injection off) ran 3 ns at 2.6 ms a Newton
iteration, the loop deck at 2.7 ms, so the logic in d_cosim costs almost nothing. The cost is
device evaluation: about 690 BSIM-CMG devices are evaluated at every iteration, about 3.8 us
each. The 42 kit buffers that carry the logic's outputs and the REF and input-load inverters
account for a quarter of the devices, and their extracted views add several hundred resistor
nodes. KLU gives nothing here, because the matrix solve is a small share of an iteration.

The schematic cells would have doubled the loop's rate, but with the revised blocks they made
the time step collapse at REF edges at several corners (``doc/notes/loop-kit-cell-view.md``), so
the benches keep the kit's extracted cells, and the loop deck keeps ``.option klu``, which ran
where the default solver collapsed.

Loop bench
----------

The loop bench fits the model at the corner first: two tuning runs and one phase-transfer sweep,
now at a 2 ps step like the loop deck, with a repeat at 1 ps where Newton stalls. The step run
(4 cycles to lock, 6 held, the T/4 step and 16 more, 26 cycles) and the two 11-cycle FTL direction
runs then go in parallel, each in its own ngspice.

Standalone runs of all five corners at once on 8 cores (``model/naplock_bench.py loop --corner
C``, 2026-12-22, final circuits) took 1685 to 1839 CPU-seconds a corner and 1416 to 1470 s of
wall time: the fit about 7 minutes, the step run 768 to 797 s and each direction run 243 to 249 s.
With the 11-cycle direction runs, standalone runs of tt and ss_cold side by side (2026-12-22,
beside one other bench) took 1551 and 1560 CPU-seconds: the step run 631 and 641 s and each
direction run 285 to 291 s.
Where the loop deck's operating point fails (one of the three decks at ss_hot in these runs),
the run starts from 0 V with 4 ns for the bias and ring before the first REF edge.

The loop bench is therefore at the 30 minutes a corner beyond which the specification asks for
the two-run alternative, which is not built yet (``signoff/pending``).

The time step of the loop deck sits at its 2 ps limit throughout, which is 78 points an output
cycle at 6.4 GHz. A 3 ps limit stalled Newton at a REF edge in the first loop.
