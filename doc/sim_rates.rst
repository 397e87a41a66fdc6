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
the figures of the clean-clone CI run of commit 576621e, on 8 cores with every bench of the
sign-off running at once and the loop and model benches making two simulations at a time, which
took 244.6 CPU-minutes (user 14610 s, system 65 s from ``/usr/bin/time`` around ``.ci/run``) and
46.9 minutes of wall time. Bench lock simulates only at the slow corners, where its row is judged.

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
     - 26.6 min
     - 25.4 min
     - 25.4 min
     - 28.4 min
     - 25.1 min
     - 18 min
   * - model
     - 12.8 min
     - 12.0 min
     - 12.3 min
     - 20.5 min
     - 9.8 min
     - 6 min
   * - ring
     - 4.7 min
     - 4.8 min
     - 4.7 min
     - 7.1 min
     - 5.0 min
     - 3 min
   * - lock
     -
     - 7.7 min
     - 7.2 min
     -
     -
     - 5 min

The logic bench took about 1 CPU-minute and the planted fault 64 s. In the CI run of 24e20ca,
with one simulation a bench, the loop bench's split at tt was 15% fit (4.5 minutes), 55% step run
and 30% direction run, and bench model's three curve sweeps took 6.4 to 6.7 minutes of it, and
17.8 at ff_cold, where the sweep deck's time step collapses at 3 ps and 2 ps inside the REF
driver's first kit inverter and the deck runs again at 1 ps (``doc/notes/model-runtime.md``).

One simulation at a time did not save CPU against two: that run of 24e20ca took 282.0
CPU-minutes and 52.4 minutes of wall time, with loop benches of 28.6 to 33.4 CPU-minutes, for the
same figures. Either way the whole CI is over its 220 CPU-minutes and 40 minutes of wall time,
and ``signoff/pending`` lists it.
