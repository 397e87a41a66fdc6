# Relock waits for a late sample that does not come

With the blocks measured at tt (bench `model`, standalone at tt, FTL target field set to 2 by
hand to match SMP), the relock sweep at N = 14 missed on 8 of 34 return phases: LOCK did not come
back within 60 cycles, although the ring's phase settled within 3 cycles of each return. The ring
sits on the curve's stable zero with SMP 2.8 ps past the target tap boundary. In track the tracking
gear holds the ring where early and late balance, but the code it holds at the gap leaves the ring
up to one code's worth of phase (about 0.8 ps here) away from that point. With about 0.6 ps rms of
jitter at the sampler in the model, a late sample then comes only now and then, and the relock
check needs at least one early and one late sample among its eight.

Fix, in the logic: let the relock check accept eight samples within two neighbouring sextants
without the balance, because the (N + 1/2) case that it must reject jumps by three sextants a
cycle anyway, and leave the balance to the count window that follows. Aligning SMP to the stable
zero (the lock bench's SMP error) narrows the gap but does not close it, since the held code still
leaves up to one code's worth of phase. The relock check was changed this way
(`rtl-relock-one-sided.md`), and the same tt fit then relocked within 12 cycles.
