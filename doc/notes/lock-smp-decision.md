# Lock bench: SMP's boundary read from the sense amplifiers' decisions

The sense amplifiers do not decide at SMP's edge. Each one integrates its preamplifier's output
for a short while after SMP rises, so the tap boundary it resolves is the one the taps reach a
few picoseconds later. A probe of the loop at tt showed the taps at SMP's edge already 1.6 ps past
boundary 0 while S still read the other side. The lock bench used to place the boundary from the
taps at SMP's edge, so the model's `smp_delay` was short by this lag and its FTL balance was off.

## Measurement

The sweep deck now also saves each hold latch as a difference (`hold0 - hold_bar0` and so on),
which is the decision itself. The retimed S bits are no use here because CKR does not follow the
sweep's pulses. Each decision is read 50 ps before the next SMP edge, and a latch within half the
supply of balance at that time fails the measurement.

Across the 24 pulses each amplifier's decision flips once rising and once falling, and the flip
lies between two neighbouring pulse phases. The taps at SMP give the same boundaries, interpolated
to a point. A decision that samples later flips at an earlier pulse phase, so each flip brackets
the lag between those two neighbours. The lag of an amplifier is taken where its two brackets
meet (its rising and falling boundary see the same amplifier). The amplifier of boundary 0 sets
`smp_delay` (delay from the pulse's centre to the effective sampling point, in the model's
convention), and its lag is printed as `decision_lag_ps`. The tap figure stays as
`n16_smp_delay_analog_ps`, and `smp_error_ps` and `sd_best` now come from the decisions.

We first took one lag for all three amplifiers. With 48 pulses the six brackets missed each other
at ss_cold by 0.4 ps, and amplifier 1 (P2 over N2) was below 1.7 ps where amplifiers 0 and 2 were
above 2.2 ps in the 24-pulse runs. One shared lag leans towards amplifier 1, so each amplifier now
gets its own.

## Lag from every decision

With 14 pulses a sweep the brackets between neighbouring pulse phases spanned up to 23 ps, so the
bench no longer brackets the flips. For each trial lag from -30 to +30 ps it counts, at every SMP
edge and every amplifier, the decisions that disagree with the sign of the tap at SMP plus that
lag, read from the tap's waveform. The lag is the middle of the stretch with the fewest, and one
lag serves all three amplifiers and every N. Each amplifier's own stretch is still printed where
its decisions alone close one. At ss_cold this put the lag at 3.95 ps (2.3 to 5.6) from 3 x 14
pulses, against 2.95 ps (2.4 to 3.5) from 48 pulses at N = 16. The earlier one-lag-each finding
still holds: the half picosecond between amplifiers is now inside the stretch, so it is not
resolved.

## Results

N = 16, tuned band and code, PW = 3, SD = 0, standalone lock bench (`--divides 16`), one run of
24 pulses (the bench's own) and one of 48 pulses with another seed at each corner. The lag column
is the intersection of both runs' brackets for amplifier 0, and the balance is what
`balance_offset` in `model/naplock_bench.py` gives with that delay on the 24-pulse curve.

| corner | taps at SMP (ps) | lag, 24 pulses (ps) | lag, 48 pulses (ps) | lag, both (ps) | smp_delay (ps) | smp_delay (T) | balance, taps | balance, decisions |
|---|---|---|---|---|---|---|---|---|
| tt | 9.35 | 1.5 to 5.1 | 1.6 to 4.4 | 1.6 to 4.4 | 12.3 | 0.079 | +0.004% | -0.12% (-0.06 to -0.19) |
| ss_cold | 10.67 | 0.9 to 3.4 | -3.9 to 4.3 | 0.9 to 3.4 | 12.8 | 0.082 | +0.065% | -0.03% (+0.03 to -0.09) |
| ss_hot | 9.60 | 2.2 to 7.9 | 1.6 to 3.7 | 2.2 to 3.7 | 12.5 | 0.080 | +0.035% | -0.10% (-0.07 to -0.13) |

The period is 156.0 ps at every corner. The lag moves the predicted balance down in frequency by
0.06 to 0.13%, so the settled code rises (the ring slows as the code rises). The earlier direction
runs raised the code from both starts at tt and ss_cold, which is this direction. At tt the new
balance was enough for both runs to move toward it, and at ss_cold it was not (see
loop-ftl-direction.md), so the lag is only part of the slow corner's miss.

The resolution is the weak point. With 24 pulses the phases near a boundary are some 6 ps apart,
so one run brackets the lag within 2 to 6 ps only, and the printed figure can be off by half of
that. A run of 48 pulses costs twice as much (about 13 CPU-minutes at N = 16) and halved the
bracket at tt and ss_hot.

## SMP path

At SD = 0 the decision boundary sits this far ahead of the stable zero, so SMP is late by it:
3.1 ps at tt (1.7 to 4.5), 0.6 ps at ss_cold (-0.7 to 1.9) and 2.1 ps at ss_hot (1.4 to 2.9).
SD only adds delay, so SD = 0 already gives the least error at all three corners, and the bench
picks it. To put SD = 0 on the zero at tt, SMP must come about 3 ps earlier there. Cutting the
replica's dummy load from 13 to 4 fins moved SMP 6.5 ps, about 0.7 ps a fin at tt, so removing the
last 4 fins (`Nreplica_load_n`, `Nreplica_load_p`) gives some 2.9 ps. The slow corners then need
SMP later again by about 2.5 ps (ss_cold) and 1.7 ps (ss_hot, whose path is some 30% slower than
tt's), which SD can add. With SD's varactors at 3 and 6 fins in place of 4 and 8 the step is near
1.5 ps and the range 4.5 ps, which covers both with 0.75 ps left at worst and leaves room for the
lag's uncertainty. The fast corners were not measured, and the change is untested.
