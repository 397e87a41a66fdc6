# Lock range from the phase-transfer curve

The lock bench (`benches/lock_bench.py`, bench `lock` of the sign-off configuration) measures the
injection's phase-transfer curve (PTC) on transistors and reads the lock range, beta and the
sampler's timing from it. Every block is transistors: the analog top with bias, ring, DAC,
refpulse, detector, both output buffers and the divider, REF through kit inverters, 20 fF on CKP
and CKN and a kit inverter on each logic input. Controls that change during a run go through
kit BUFx2 cells, and those that hold one level are tied to it through 1 kOhm.

Row lock_range is held at ss_hot and ss_cold only, so the bench sweeps there alone. At tt,
ff_cold and ff_hot it prints one line saying so and simulates nothing, since the model bench
already measures the curve at N = 16 at every corner.

## How the bench works

1. Tuning. One free-running transient with INJ_EN low and REF at 400 MHz steps the band and code
   every 1.6 ns: bands 6 and 22 at code 512 and band 6 at code 1023, each counted over the
   0.9 ns after it has settled, at a 4 ps step. The period is close to linear in the band code,
   so these three settings place a band and code near N x 400 MHz for N = 14, 16 and 18. They
   land within a few tenths of a percent, which changes nothing in the curve.
2. Sweep. One transient holds a segment for each N in turn (14, 16, 18). Each segment switches
   band, code, N and PW with INJ_EN high, waits 1.1 ns (3 ns after the operating point), and
   then gets 14 single REF pulses, each 3.3 ring periods plus a seeded random fraction after the
   last, so the pulses land all over the ring's period whatever each one moves it. After the
   last pulse INJ_EN falls, and the ring runs free for 0.8 ns with REF idle, which gives the
   period without injection. The step is 3 ps, about 50 points a cycle.
3. Curve. For each pulse, `benches/ptc.py` fits the ring's phase from the two P1 crossings before
   the pulse starts and from the third crossing after it, on the undisturbed period.
   The correction is how much earlier the ring runs afterwards. A Fourier series (mean and
   harmonics 2, 4, 6 and 8 of the ring frequency) gives the curve, and its zeros, slopes and
   peaks follow. The curve repeats every half period because the ring is differential.

A positive correction advances the ring, so the largest advance sets how far below N x REF the
ring can be and still lock, and the largest retard how far above. The lock range on each side is
that peak over the reference period. Beta is minus the slope at a stable zero.

The sampler is placed from what the sense amplifiers decide. Each tap's differential input to
its amplifier at SMP's edge is fitted over the pulse phases (harmonics 1 to 3), and the phases
where the fits cross zero are SMP's tap boundaries at the edge. The amplifiers decide a few
picoseconds after the edge, so the boundaries move earlier by that lag. The lag is the one most
consistent with every decision at every N: for each trial lag the bench counts the decisions
that disagree with the sign of the tap at SMP plus that lag, and takes the middle of the
stretch with the fewest. The distance from each stable zero to the nearest boundary is the
SMP error, at SD's mid code (8), where the logic resets it.

| printed as | meaning |
|---|---|
| range_low_pct, range_high_pct | lock range below and above, least over N |
| range_pct | the lesser of the two (row lock_range) |
| locks_all | 1 when the curve crosses zero at every N |
| beta_min, beta_max | slope at the stable zeros, over every N |
| unstable_slope_min | least slope at an unstable zero |
| smp_error_ps | stable zero less the nearest decision boundary, largest in size over N, signed |
| target_boundary | that boundary modulo three, the FTL's target (-1 if N disagree) |
| sd_code | SD during the sweep |
| decision_lag_ps, decision_lag_low_ps, decision_lag_high_ps | the amplifiers' lag after SMP and the stretch it lies in |
| amp0_lag_low_ps to amp2_lag_high_ps | each amplifier's own stretch, where its decisions alone leave one |
| inj_shift_pct | the curve's mean over the reference period plus the change of the undisturbed period from the free-running one, largest in size over N |
| vbn_ripple_mv | peak-to-peak VBN during the pulses |
| pulse_ratio_min, pulse_ratio_max | INJ width at half the supply over the ring period |
| half_period_min_pct, half_period_max_pct | P3-N3 half-periods around the pulse nearest each stable zero |
| bench_cpu_s | CPU time of the simulations |

Each N also prints its band, code, PW, offset from N x REF, advance and retard peaks, mean, fit
residual, SMP delay and each stable zero with its beta, boundary and SMP error. A curve that
never crosses zero at some N is printed with `n<N>_locks = 0` and a negative range on one side,
and the figures at the stable zero come from the N that do lock.

## Pulse width table

PW follows N only. On the present ring, ss_hot and ff_cold land on the same band at N = 16, so
the band code cannot pick a row per corner, and every band group holds the same value. The
sequencer's table is:

| N | bands 0 to 7 | bands 8 to 15 | bands 16 to 31 |
|---|---|---|---|
| 14 | 4 | 4 | 4 |
| 15 | 3 | 3 | 3 |
| 16 | 3 | 3 | 3 |
| 17 | 2 | 2 | 2 |
| 18 | 2 | 2 | 2 |

## Results

Transistors, standalone `python3 -m benches.lock_bench --corner C --run build/lock/final4_C`, on
the blocks in the working tree at 00:01 and 00:02 (ring with the pulse that keeps half of stage 2's tail,
refpulse with the four-bit SD, SD = 8). At ss_hot the tuning run found no operating point and
the bench went on with `rshunt=1e7`. Each run's printout is in its folder's `out.txt`.

| figure | printed as | ss_cold | ss_hot |
|---|---|---|---|
| lock range, lesser side (%) | range_pct | 0.698 | 0.526 |
| below (%) | range_low_pct | 0.698 | 0.641 |
| above (%) | range_high_pct | 0.739 | 0.526 |
| curve crosses zero at every N | locks_all | 1 | 1 |
| beta, least | beta_min | 1.118 | 0.990 |
| beta, most | beta_max | 1.257 | 1.074 |
| unstable zero's slope, least | unstable_slope_min | 2.568 | 1.917 |
| SMP error at SD = 8, largest (ps) | smp_error_ps | +8.18 | -10.49 |
| target boundary | target_boundary | 2 | -1 (N disagree) |
| decision lag (ps) | decision_lag_ps | 3.30 (2.80 to 3.80) | 3.65 (3.10 to 4.20) |
| injection's own shift (%) | inj_shift_pct | -0.362 | -0.123 |
| pulse over period | pulse_ratio_min to _max | 0.253 to 0.272 | 0.302 to 0.323 |
| half-periods around the pulse nearest a stable zero (%) | half_period_min_pct to _max | 46.1 to 51.5 | 48.1 to 56.6 |
| CPU (s) | bench_cpu_s | 389 | 440 |

Advance and retard peaks, mean of the curve and SMP error at each stable zero (ps):

| corner | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| ss_cold | 22.38 / 24.23 / -6.25; +8.2, +7.9 | 18.84 / 20.86 / -5.83; +6.1, +6.1 | 17.44 / 18.47 / -5.39; +2.8, +2.5 |
| ss_hot | 22.07 / 15.45 / -0.48; -10.1, -10.5 | 18.70 / 14.84 / -1.04; -9.5, +9.4 | 16.04 / 13.14 / -1.30; +7.4, +5.2 |

The curve is two-sided at both slow corners now, but row lock_range still fails: the lesser
side is the advance at N = 18 at ss_cold (0.698%) and the retard at N = 18 at ss_hot (0.526%).
Both shrink as N grows. At ss_hot the pulse is also one PW step too wide (0.30 to 0.32 of the
period), as before, and the long half-period next to the pulse reaches 56.6%. The injection's
own shift at ss_cold (-0.36%) is over the 0.3% budget.

## Sampler timing

A positive SMP error means the stable zero lies after the decision boundary, so in lock the
amplifiers decide that long after the tap crossing and SMP should come earlier. At SD = 8 the
error at ss_cold is +2.5 ps at N = 18, +6.1 ps at N = 16 and +8.2 ps at N = 14 (boundary 2,
and 5 in the other state). At ss_hot it is -10.5 ps at N = 14 (boundary 3), +7.4 ps at N = 18
(boundary 2), and at N = 16 the zero lies about midway between boundaries 2 and 3, some 9.5 ps
from each, so the N do not agree on the target boundary there. One SD step moves SMP by 0.7 to
0.9 ps, so a single SD setting cannot hold all N within a few picoseconds at either slow corner.
The two stable zeros of one curve agree within 2 ps on this figure wherever the boundary is
clear, which is its resolution with 14 pulses a sweep.
