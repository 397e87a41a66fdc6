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
the figures of the clean-clone CI run of commit 24e20ca, on 8 cores with every bench of the
sign-off running at once, which took 282.0 CPU-minutes (user 16846 s, system 74 s from
``/usr/bin/time`` around ``.ci/run``) and 52.4 minutes of wall time. In that run the loop and
model benches made one simulation at a time (``--workers 1``). Bench lock simulates only at the
slow corners, where its row is judged.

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
     - 29.8 min
     - 28.8 min
     - 29.3 min
     - 33.4 min
     - 28.6 min
     - 18 min
   * - model
     - 14.9 min
     - 13.9 min
     - 13.7 min
     - 27.9 min
     - 13.7 min
     - 6 min
   * - ring
     - 5.4 min
     - 5.3 min
     - 4.6 min
     - 6.6 min
     - 4.7 min
     - 3 min
   * - lock
     -
     - 8.5 min
     - 7.2 min
     -
     -
     - 5 min

The logic bench took about 1 CPU-minute and the planted fault 87 s. The loop bench's split at tt
is 15% fit (4.5 minutes), 55% step run and 30% direction run. Bench model's three curve sweeps
take 6.4 to 6.7 minutes of it, and 17.8 at ff_cold, where the sweep deck's time step collapses at
3 ps and 2 ps inside the REF driver's first kit inverter and the deck runs again at 1 ps
(``doc/notes/model-runtime.md``).

One simulation at a time did not save CPU against two: the clean-clone CI run of 53f0b7d, with
two at once, took 239.8 CPU-minutes and 45.6 minutes, with loop benches of 25.3 to 29.2
CPU-minutes, and its model bench at ff_cold was cut at a 20-minute limit. So the benches make two
at a time again. Either way the whole CI is over its 220 CPU-minutes and 40 minutes of wall time,
and ``signoff/pending`` lists it.
