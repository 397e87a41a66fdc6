# Lock bench: SMP's distance to the locked crossing, read from the samples

The lock bench used to place SMP against the tap crossings of the free-running stretch before
the sweep. With the opposite pulses, stage 2 nearly stops during each pulse, and the taps at SMP
no longer sit where the free-running ring puts them. The bench said SMP was 3.7 ps ahead of
boundary 3 at the stable zero (tt, N = 16), so SD was raised to 2. In the loop at that setting
the locked ring read sextant 0 or 3 in every cycle, from 0.3% fast and from 0.3% slow alike, and
the FTL raised the code in both direction runs (standalone runs of
`model/naplock_bench.py loop`, five corners).

The bench now reads each tap's differential input to the sense amplifiers at every SMP edge of
the sweep. Across the 24 pulse phases each tap changes sign once rising and once falling, and
the phase where it does, interpolated between neighbouring pulses, is where SMP meets that
boundary. At the same records SMP then sat 2 to 9 ps after boundary 3 or 0 at the stable zero
(SD = 2): 6.4 ps at tt, 2.2 ps at ss_cold, 4.4 ps at ss_hot, 3.5 to 7.0 ps at ff_cold, 9.2 ps at
ff_hot. SD now resets to 0, and the model takes its sampling delay from the same boundaries, so
its FTL balances where the transistors' does.

The taps at SMP's edge still read the boundary too early, because the sense amplifiers decide
2 to 3 ps after that edge. The bench now takes `smp_delay` from the decisions themselves and keeps
the tap figure under its own name (see lock-smp-decision.md).
