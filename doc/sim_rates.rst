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
the figures of the clean-clone CI run of commit 82f1e59, on 8 cores with every bench of the
sign-off running at once and the loop and model benches making two simulations at a time, which
took 199.7 CPU-minutes (user 11932 s, system 52 s from ``/usr/bin/time`` around ``.ci/run``) and
38.5 minutes of wall time. The CI run of e060bd6 (pending rows only changed) took 193.7
CPU-minutes and 38.3 minutes, with each bench within 1.2 CPU-minutes of these figures. Bench lock simulates only at the slow corners, where its row is judged.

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
     - 19.8 min
     - 18.9 min
     - 18.3 min
     - 24.9 min
     - 18.1 min
     - 18 min
   * - model
     - 10.7 min
     - 10.1 min
     - 10.4 min
     - 19.3 min
     - 8.5 min
     - 6 min
   * - ring
     - 4.4 min
     - 3.5 min
     - 4.4 min
     - 6.3 min
     - 4.3 min
     - 3 min
   * - lock
     -
     - 6.9 min
     - 6.6 min
     -
     -
     - 5 min

The logic bench took about 1 CPU-minute and the planted fault 66 s. At tt the loop bench's split
was 18% fit (3.6 minutes), 45% step run (9.0) and 36% direction run (7.1). Against the CI run of
576621e (244.6 CPU-minutes, 46.9 minutes) the step run takes the sweep's 3 ps step in place of
2 ps (``doc/notes/loop-time-step-accuracy.md``), and the loop bench fell by 6 to 7 CPU-minutes a
corner. At ff_cold the step run's time step still collapses at 3 ps and the run repeats at 2 ps,
and bench model's sweep deck runs at 1 ps after collapsing at 3 and 2 ps, inside the REF
driver's first kit inverter (``doc/notes/model-runtime.md``). Measured CPU time depends on the
load: the tt step run at 2 ps took 830 CPU-seconds inside CI and 581 alone beside two other
simulations.
