# bbpd: tap load that followed SMP

The first detector put each tap straight on a 16-fin sense amplifier input. The input pair
loads the tap with about 1 fF while SMP is high and 0.36 fF while it precharges, so the ring saw
a load that changed with REF's phase. Its period stepped by 1.3% when REF fell, both locked and
free running, which alone gives a spur near -23 dBc.

Each tap pair now drives an always-on differential preamplifier (8-fin pair, 2 kOhm loads,
triode tail), and the sense amplifiers sit on the preamplifier outputs. The taps see only the
preamplifier gates, whose bias never changes. In the bbpd testbench at tt the tap load reads
0.395 fF with SMP high and 0.401 fF with SMP low. In the lock bench at tt (N = 16, run
`build/lock/tt1`, transistors) the free-running period steps by 0.078% between the two halves
of the reference cycle, against 1.24% with the first detector on the same deck (run
`build/lock/tt0`). The preamplifiers draw about 150 uW in all.
