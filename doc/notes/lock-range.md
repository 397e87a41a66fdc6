# Lock range from the phase-transfer curve

The lock bench (`model/lock_bench.py`, bench `lock` of the sign-off configuration) measures the
injection's phase-transfer curve (PTC) on transistors and reads the lock range, beta and the
sampler's timing from it. Every block is transistors: the analog top with bias, ring, DAC,
refpulse, detector, both output buffers and the divider, its controls through kit BUFx2 cells,
REF through kit inverters, 20 fF on CKP and CKN and a kit inverter on each logic input.

## How the bench works

1. Tuning. One free-running transient with INJ_EN low and REF at 400 MHz steps the band and code
   once a reference cycle: bands 6 and 22 at code 512 and band 6 at code 1023. The period is
   close to linear in the band code, so these three settings place a band and code near
   N x 400 MHz for N = 14, 16 and 18.
2. Sweep, once for each N at its band and code. The ring runs free for one reference cycle with
   the sampler clocked, which gives the period step within the reference cycle and the tap
   crossings as the sense amplifiers see them (at the preamplifier outputs). INJ_EN then rises,
   and 24 single REF pulses follow, each six ring periods plus a seeded random fraction after
   the last, so the pulses land all over the ring's period whatever each one moves it.
3. Curve. For each pulse, `model/ptc.py` fits the ring's phase from the two P1 crossings before
   the pulse starts and from two crossings after it has settled (three crossings skipped), on the
   undisturbed period. The correction is how much earlier the ring runs afterwards. A Fourier
   series (mean and harmonics 1, 2, 4 and 6 of the ring frequency) over the whole period gives
   the curve. Its zeros, slopes and each half's peaks follow.

A positive correction advances the ring, so the largest advance sets how far below N x REF the
ring can be and still lock, and the largest retard how far above. The lock range on each side is
that peak over the reference period, and each side takes the weaker of the two halves, since
the ring may lock in either state. Beta is minus the slope at a stable zero.

| printed as | meaning |
|---|---|
| range_low_pct, range_high_pct | lock range below and above, least over N |
| range_pct | the lesser of the two |
| locks_all | 1 when the curve crosses zero at every N |
| beta_min, beta_max | slope at the stable zeros, over both halves and every N |
| unstable_slope_min | least slope at an unstable zero |
| smp_error_ps | SMP's midpoint against the nearest tap crossing at each stable zero, worst |
| target_boundary | that crossing modulo three, the FTL's target (-1 if N disagree) |
| sd_best, smp_error_trimmed_ps | the SD setting that minimises the worst error, and that error |
| inj_shift_pct | the curve's mean over the reference period plus the change of the undisturbed period, worst N |
| period_step_pct | mean period after REF rises against after REF falls, injection off, sampler clocked |
| vbn_ripple_mv | peak-to-peak VBN during the sweep |
| pulse_ratio_min, pulse_ratio_max | INJ width at half the supply over the ring period |
| half_period_min_pct, half_period_max_pct | P3-N3 half-periods around the pulse nearest each stable zero |
| bench_cpu_s | CPU time of the simulations |

A curve that never crosses zero at some N is printed with `n<N>_locks = 0` and a negative range
on one side, and the figures at the stable zero come from the N that do lock.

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

Transistors, `signoff sim signoff/naplock.toml lock --corner C` for each corner, on the blocks
as they stood when each corner ran (ring with MOS-gate load and band capacitors, injection
devices Ni1/Ni2 and Ns1/Ns2 at 160 fins, detector with preamplifiers, five-stage pulse line with
the PW varactors, SD = 1). The ring netlist changed between the ff_hot and tt runs and the bias
netlist before the ss_hot run, so the corners are not all on identical blocks. Each corner's
printout is kept in `build/lock/final_C/command.log`.

| figure | printed as | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| lock range, lesser side (%) | range_pct | 0.039 | -0.009 | 0.181 | -0.032 | -0.090 |
| below (%) | range_low_pct | 1.677 | 1.354 | 1.359 | 1.531 | 1.459 |
| above (%) | range_high_pct | 0.039 | -0.009 | 0.181 | -0.032 | -0.090 |
| curve crosses zero at every N | locks_all | 1 | 0 | 1 | 0 | 0 |
| beta, least | beta_min | 0.221 | n/a | 0.649 | 0.141 | 0.201 |
| beta, most | beta_max | 0.557 | n/a | 0.832 | 0.353 | 0.201 |
| unstable zero's slope, least | unstable_slope_min | 0.514 | n/a | 1.256 | 0.213 | 0.279 |
| SMP error, worst (ps) | smp_error_ps | 3.16 | n/a | 12.08 | 8.42 | 6.74 |
| target boundary | target_boundary | 2 | n/a | 2 | 2 | 2 |
| best SD | sd_best | 0 | n/a | 3 | 3 | 0 |
| SMP error at best SD (ps) | smp_error_trimmed_ps | 1.81 | n/a | 7.68 | 4.02 | 4.54 |
| injection's own shift (%) | inj_shift_pct | 0.893 | 0.774 | 0.830 | 0.901 | 0.965 |
| period step in a REF cycle (%) | period_step_pct | 0.058 | 0.134 | 0.158 | 0.046 | 0.040 |
| VBN ripple (mV) | vbn_ripple_mv | 1.98 | 1.49 | 1.33 | 2.34 | 3.04 |
| pulse over period, least | pulse_ratio_min | 0.245 | 0.322 | 0.253 | 0.212 | 0.250 |
| pulse over period, most | pulse_ratio_max | 0.260 | 0.331 | 0.274 | 0.218 | 0.259 |
| shortest half-period (%) | half_period_min_pct | 45.6 | n/a | 43.1 | 45.0 | 46.5 |
| longest half-period (%) | half_period_max_pct | 54.0 | n/a | 53.6 | 52.3 | 56.2 |
| CPU (s) | bench_cpu_s | 1218 | 1125 | 1068 | 1032 | 1152 |

At ss_hot no operating point converged for the N = 14 sweep, neither at its own setting nor
from the tuning run's, and the fallback from 0 V left the bias still settling when the pulses
came (fit residual 26 ps, VBN ripple 55 mV), so that curve is not valid and the ss_hot column
is N = 16 and 18 alone, read again from the same run's waveforms with `--reuse`. The bench now
stops with an error where the fit residual exceeds 2 ps. Neither ss_hot curve crosses zero, so
the ring does not lock at its free-running frequency there, and the figures at the stable zero
do not exist.

Band, code, peaks and mean of each curve (advance / retard / mean in ps):

| corner | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| tt | band 27, code 524: 50.04 / 0.96 / 20.06 | band 14, code 606: 43.06 / 1.77 / 17.12 | band 5, code 395: 41.92 / 2.95 / 15.44 |
| ss_hot | band 23, code 599: no valid curve | band 10, code 559: 36.80 / -0.22 / 16.03 | band 0, code 490: 33.84 / -0.20 / 14.41 |
| ss_cold | band 29, code 548: 41.74 / 4.52 / 14.21 | band 16, code 548: 37.87 / 5.38 / 12.69 | band 6, code 535: 33.98 / 4.88 / 11.51 |
| ff_cold | band 23, code 517: 48.50 / 0.27 / 19.68 | band 12, code 483: 44.79 / -0.80 / 18.42 | band 3, code 521: 38.28 / -0.81 / 15.92 |
| ff_hot | band 25, code 562: 49.81 / -2.24 / 21.41 | band 13, code 515: 43.36 / -0.29 / 18.31 | band 3, code 599: 36.47 / -0.69 / 15.54 |

The PTC is one-sided at every corner: the advance peaks at 34 to 50 ps while the retard stays
between -2.2 and +5.4 ps, and the curve's mean is 12 to 21 ps. The lock range below the
free-running frequency is therefore 1.35 to 1.68%, above it at most 0.18%, and at ff_cold and
ff_hot some N do not cross zero at all. Beta and the unstable zero's slope are small for the
same reason, since the stable zero sits on the curve's flat bottom. The lock-range row fails at
both slow corners, and the cause and the sizes tried are in the note on the one-sided curve.

The pulse width sits within 0.2 to 0.3 of the period at tt, ss_cold, ff_cold and ff_hot with
the table above. At ss_hot it reads 0.32 to 0.33 (N = 16 and 18), one PW step too wide, which the band code cannot tell from ff_cold, where one step less
would fall below 0.2. The half-periods around the pulse nearest a stable zero reach 43.1% at
ss_cold and 56.2% at ff_hot, outside 45 to 55%.

The tap load no longer steps with SMP: the period step within the reference cycle is 0.04 to
0.16% against the first detector's 1.24% (run `build/lock/tt0`) and the 0.17% budget.

## Sampler timing, target boundary and SD

The stable zero plus the SMP delay lands next to the P3 rising crossing (and N3's in the other
state) at every corner and N, so the FTL's target boundary is 2. The error there is +0.4 to
+3.2 ps at tt, but -6.8 to -12.1 ps at ss_cold and up to 8.4 ps elsewhere. The stable zero
moves by more than 15 ps over the corners because it sits where a flat-bottomed curve just
touches zero, so one SD setting cannot hold it within 1 ps. SD = 0 suits tt and ff_hot and
SD = 3 suits ss_cold and ff_cold. Until the curve is two-sided, SD = 1 (the bench's default)
is the compromise, and the logic should reset TRIM to SD = 1 with target boundary 2.
