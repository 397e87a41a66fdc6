# Lock bench: two traps in the single-pulse sweep

The phase-transfer curve comes from one transient in which the free-running ring gets single
pulses six to seven ring periods apart. Two things went wrong in the first sweeps.

First, the pulse phases clustered. The gap between pulses is six periods plus a random fraction,
so the phases are uniform over the period whatever the corrections are, but 24 random points
still left gaps of a quarter of a half-period. A fit with every harmonic up to the fifth then
put betas of 1.76 and 0.68 on the two stable zeros of a curve whose halves were, point by point,
the same within a picosecond. The fit now uses the mean and harmonics 1, 2, 4 and 6 (nine
terms) on 24 pulses. The even harmonics carry the half-period curve and the first harmonic the
difference between the halves. On 14 pulses a sweep the bench now fits harmonics 2, 4, 6 and 8
instead, since the halves measured alike and the 8th harmonic was needed for beta (see the note
on the lock and ring benches' CPU).

Second, a pulse centred just after a P1 crossing had already begun before it, so the last edge
taken as undisturbed had moved. The curve jumped by 7 ps within a picosecond of phase there. The
ring's phase before a pulse is now fitted from edges ahead of the pulse's start (INJ at half the
supply less 5 ps), and the phase is still counted from the pulse's centre.

At N = 18, where 14 random phases left the stable zero in a gap at two corners, four locked pulses
follow the random ones (`lock-ptc-locked-pulses.md`).
