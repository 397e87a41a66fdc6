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

In a CI run on the stock build, the loop bench took 26 minutes at tt, ss_hot, ss_cold and
ff_cold and 30.4 minutes at ff_hot, where the four preset runs took 5 of them, and the whole CI
run 30.6 minutes, since sign-off runs the five corners side by side. The next CI run of the same
code took 20.4 minutes in all, so the machine's own speed moves these times by half. The slowest
corner lies too close to the 30 minutes a corner beyond which the specification asks for the
two-run alternative, and this stays open in ``signoff/pending``. The time step of the loop deck sits at its 2 ps limit
throughout, so its cost is the cost of one time point times the count, and every cell on the
deck adds to it. Driving the logic's outputs through the kit's smallest buffer (HB1xp67) instead
of BUFx2 was tried to cut that cost, but its operating point failed at ss_hot even at a 1 ps
step, so the deck keeps BUFx2. The two tt runs were timed with other simulations sharing the
machine, so they do not show how much HB1xp67 would have saved.

Two settings matter more than anything else. Without ``abstol=1e-10`` the kit cells' extracted
nets hold Newton at about 27 iterations a time point and a deck runs up to thirty times slower.
Any XSPICE device makes ngspice drop ``trtol`` to 1, and raising it back with ``xtrtol`` gave
no gain on the loop deck. A maximum step of 3 ps on the loop deck stalled Newton at a REF edge
(timestep too small), so the loop runs at 2 ps, which is 78 points an output cycle.
