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

One loop run (6 cycles to lock, 10 held, the T/4 step and 24 more, 101 ns) took 8.2 minutes of
CPU at tt with the schematic cells (``model/naplock_bench.py loop --corner tt``, 2026-12-21, seven
other simulations running), 12 ns a CPU minute. The two FTL direction runs add 21 ns each, and
the model's fit at the corner (tuning and phase-transfer curve) comes first. The CPU time of each
part is printed by the bench.

In the clean-clone CI run of 2026-12-22 (eight jobs at a time on 8 cores, extracted kit cells),
the loop bench took 2397 to 2479 CPU-seconds a corner: tuning 5 minutes, the phase-transfer curve
11, the step run 17 and the two direction runs 4 each. The ring bench took 546 to 595 seconds a
corner against its 4-minute budget, and the whole CI run 51 minutes against 40. The loop bench
is therefore over the 30 minutes a corner beyond which the specification asks for the two-run
alternative, which is not built yet (``signoff/pending``).

The time step of the loop deck sits at its 2 ps limit throughout, which is 78 points an output
cycle at 6.4 GHz. A 3 ps limit stalled Newton at a REF edge in the first loop.
