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

Bench CPU in CI
---------------

Each bench prints its own CPU time (``bench_cpu_s``: its ngspice children and itself). These are
the figures of the clean-clone CI run of commit 53f0b7d, on 8 cores with every bench of the
sign-off running at once (load average 9 to 12), which took 239.8 CPU-minutes (user 14327 s,
system 62 s from ``/usr/bin/time`` around ``.ci/run``) and 45.6 minutes of wall time. Bench lock
simulates only at the slow corners, where its row is judged.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Budget a corner
   * - loop
     - 25.3 min
     - 25.3 min
     - 25.5 min
     - 29.2 min
     - 25.3 min
     - 18 min
   * - model
     - 13.2 min
     - 12.4 min
     - 12.9 min
     - ended at its 20-minute limit
     - 10.2 min
     - 6 min
   * - ring
     - 4.5 min
     - 3.9 min
     - 4.0 min
     - 6.2 min
     - 4.4 min
     - 3 min
   * - lock
     -
     - 6.7 min
     - 6.2 min
     -
     -
     - 5 min

The logic bench took about 1.1 CPU-minutes and the planted fault 73 s. Alone on the machine the
loop bench at tt took 18.5 CPU-minutes and 12.8 minutes of wall time (standalone run, two
transistor decks at once), so about a quarter of the CI figures above is the load. The loop
bench's split at tt is 15% fit, 52% step run and 32% direction run
(``doc/notes/loop-cpu-budget.md``); bench model's three curve sweeps are 45% of it
(``doc/notes/model-design.md``).

The whole CI is over its 220 CPU-minutes and 40 minutes of wall time; ``signoff/pending`` lists
it with the next cuts.
