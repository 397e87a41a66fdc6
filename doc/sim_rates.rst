Simulation rates
================

ngspice's rate on each deck, in simulated nanoseconds per CPU minute, sets the budget of every
bench. Each figure below names its deck and the ngspice build it ran on. The project's CI runs
the stock ngspice 45 build; the design sessions run a faster build of the same version, so the
two columns differ. Every run used one thread, trap integration and ``abstol=1e-10``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Content
     - Max step
     - Session build
     - Stock build
   * - ``benches/ring_tb.sp``
     - bias, ring and DAC, kit buffers on every control
     - 1 ps
     - about 30
     - not run
   * - ``benches/ring_lock.sp``
     - as above, with a kit inverter chain driving INJ
     - 1 ps
     - about 38
     - not run
   * - ``benches/refpulse_tb.sp``
     - reference buffer, pulse generator, SMP replica, kit flop loads
     - 0.5 ps
     - about 22
     - not run
   * - ``benches/bbpd_tb.sp``
     - three samplers, hold latches and retiming flops
     - 1 ps
     - about 51
     - not run
   * - ``benches/divider_tb.sp``
     - output buffer and divider at 13 GHz, N = 18
     - 1 ps
     - about 67
     - not run
   * - ``benches/outbuf_tb.sp``
     - output buffer with 20 fF loads
     - 0.5 ps
     - 55 to 85
     - not run
   * - ``benches/behavioural/loop_behavioural.sp``
     - behavioural blocks, the logic in d_cosim
     - 1 ps
     - 330 to 360
     - not run
   * - free-running ring in ``model/naplock_bench.py``
     - every block, injection off, kit buffers on every control
     - 2 ps
     - about 11 (2.5 ns in 14 s)
     - about 2 (4 ns at 1 ps in 119 s)
   * - whole loop in ``model/naplock_bench.py``
     - every block in transistors, the logic in d_cosim
     - 2 ps
     - about 29 (117 ns in 4.0 min)
     - about 4.6 (117 ns in 25.3 min)

The whole loop bench at one corner (four free-running runs to choose the presets, then the loop)
therefore takes about 5 minutes on the session build and about 28 minutes on the stock build,
just under the 30 minutes a corner beyond which the specification asks for the two-run
alternative. Sign-off runs the five corners side by side, so the CI wall time follows the slowest
corner. The time step of the loop deck sits at its 2 ps limit throughout, so its cost is the
cost of one time point times the count, and every device and kit cell on the deck adds to it.

Two settings matter more than anything else. Without ``abstol=1e-10`` the kit cells' extracted
nets hold Newton at about 27 iterations a time point and a deck runs up to thirty times slower.
Any XSPICE device makes ngspice drop ``trtol`` to 1, and raising it back with ``xtrtol`` gave
no gain on the loop deck. A maximum step of 3 ps on the loop deck stalled Newton at a REF edge
(timestep too small), so the loop runs at 2 ps, which is 78 points an output cycle.
