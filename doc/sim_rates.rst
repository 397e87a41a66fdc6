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
the figures of the clean-clone CI run of commit 9c7a1dd, on this machine's 8 cores (one thread a
core) with every bench of the sign-off running at once, the loop bench making two simulations at
a time and bench model up to five. The run took 112.7 CPU-minutes (user 6722 s, system 39 s from
``/usr/bin/time`` around ``.ci/run``) and 17.7 minutes of wall time, of which the spec group took
967 s. Bench lock simulates only at the slow corners, where its row is judged. The CI run of
0f6c116, whose benches are the same, gave every figure to the last digit and took 148.9
CPU-minutes (user 8883 s, system 50 s) and 24.1 minutes, with each bench's CPU about a third above the
table: loop 14.0 to 14.5 and 19.8 at ff_cold, model 7.6 to 8.5 and 13.4, ring 2.6 to 2.9 and 3.9,
lock 4.3 and 4.4. The table's run is the faster of the two.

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
     - 11.2 min
     - 11.0 min
     - 10.8 min
     - 14.2 min
     - 10.7 min
     - 18 min
   * - model
     - 6.6 min
     - 6.2 min
     - 6.3 min
     - 10.0 min
     - 6.0 min
     - 6 min
   * - ring
     - 2.1 min
     - 1.9 min
     - 1.9 min
     - 3.0 min
     - 2.0 min
     - 3 min
   * - lock
     -
     - 3.3 min
     - 3.1 min
     -
     -
     - 5 min

The planted fault took 35 s. At tt the loop bench's split was 18% fit (2.0 minutes), 46% step run
(5.1) and 36% direction run (4.0). Bench model's sweep at ff_cold took 5.4 CPU-minutes across its
three decks, of which only N = 14's fell to 1 ps, against 15.7 minutes for the one deck in the
CI run of 070086c.

The earlier CI runs of this design (82f1e59, e060bd6 and c93e14b) took 193.7 to 208.0
CPU-minutes and 38.3 to 40.8 minutes. The loop bench's tt run, whose decks did not change since,
took 20.4 CPU-minutes in the run of c93e14b and 11.2 in the run of 9c7a1dd, so most of the fall is
not in the benches' own work but in the machine and its load, which differ between those runs.
The rest comes from bench model's split sweeps and decks at once. Measured CPU time depends on the
load: the tt step run at 2 ps took 830 CPU-seconds inside an earlier CI run and 581 alone beside
two other simulations.

Since then two small decks were added. The ring bench's AC deck of the bias block took 1.4
CPU-seconds at tt, and the ring bench took 151.6 CPU-seconds in a ``signoff sim`` run at tt with
it. Bench model's two noise decks took 24 to 32 CPU-seconds a corner, and its model runs, the
FTL's second step size included, 46 to 59. These are standalone runs beside five to eleven other
simulations, not CI.

The CI run of 4675441 (clean clone, empty HOME, 8 cores, nothing else running) took 41.2 minutes
of wall time and 213.4 CPU-minutes (user 12558 s, system 245 s): the spec group 2254 s and the
faults group 97 s. Its benches, in CPU-minutes a corner (tt, ss_hot, ss_cold, ff_cold, ff_hot):

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - loop
     - 10.9
     - 11.0
     - 11.1
     - 17.3
     - 11.6
   * - model
     - 9.3
     - 8.8
     - 8.8
     - 16.1
     - 9.2
   * - ring
     - 4.9
     - 4.6
     - 6.7
     - 7.4
     - 4.7
   * - lock
     -
     - 3.0
     - 2.9
     -
     -

The ring bench at the passive crossings took 13.8 CPU-minutes (ff_cold, rfac and cfac 1.2) and
7.0 (ss_hot, 0.8). Bench flow, about 27 CPU-minutes on two threads, started some 15 minutes into
the spec group and ended it. The loop bench's calibrated model run adds a few CPU-seconds to its
fit; the rest of its growth at ff_cold is the step and direction runs repeating at 2 ps.
