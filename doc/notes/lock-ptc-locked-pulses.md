# Curve sweep: locked pulses across the stable zero at N = 18

The sweep behind the phase-transfer curve gives each N 14 pulses, each a whole number of ring
periods plus a random fraction after the one before. The phases come out uniform, but 14 of them
often leave a gap near the stable zero. In the CI run of 070086c the gap at N = 18 was 18 ps at
ss_cold and 20 ps at ff_hot, both over the zero, and the fit gave beta 2.45 at ss_cold and no
single stable zero at ff_hot (`model-n18-relock.md`). A random fraction can't be replaced by an
even one, because each pulse moves the ring by a correction that is not known in advance.

## Locked pulses

A pulse on the curve's falling side leaves the ring close to the stable zero whatever its own
phase, because the slope there is close to -1 (the phase after a pulse is the phase plus the
correction). The next pulse, one gap later, then lands about that gap's fractional offset away from
the zero. N = 18 now gets four more pulses after its 14 random ones (`LOCKED_PULSES` and
`LOCKED_REACH` in `benches/lock_bench.py`, `ptc.locked_times`). Their gaps are 4 and 3.5 periods in
turn plus an offset that falls from +0.08 to -0.08 of a period, so once the ring is held they
land on both sides of the zero, in both halves of the period. N = 14 and 16 are unchanged, so
their segments of the sweep, and the loop bench's N = 16 sweep, are exactly as before.

The four pulses add 2.09 ns (6.4%) to the 32.87 ns of simulated sweep at N = 14, 16 and 18.

## Offline check

Before any simulation, placements were tried on stand-in curves: the 40-pulse N = 18 sweeps at
ss_cold and ff_hot (`build/a/lock_ssc_n18_pw2` and `build/a/lock_ffh_n18_pw2` in the main tree,
refitted with harmonics up to the 12th) and four 14-pulse curves of the CI run of 576621e. The
pulse phases were stepped through the measured rule (phase plus correction plus gap, which
the records follow within 0.2 ps), with 0.15 ps of noise and a random first phase, 400 times
each, and fitted as the bench does. The figures below are for the ss_cold curve, the hardest.

| placement at N = 18 | fits with beta 2 or more, or no stable zero | beta error, 95th percentile |
|---|---|---|
| 14 random (before) | 6.2% | over 2 |
| 20 random | 0.2% | 0.38 |
| 14 random and 4 locked, offset rising | 0.5% | 0.23 |
| 14 random and 4 locked, offset falling | 0.5% | 0.21 |

Ramps that replace random pulses instead of adding to them left the rising side of the curve
short of points and moved the lock range by up to 0.2%.

## Runs

Standalone bench `model` at ss_cold and ff_hot, transistors for the curve and model for the
figures. The runs `ssc_locked` and `ffh_locked` had the offset rising from -0.08 to +0.08. At
ss_cold its four pulses landed on the retard side of the zero only (after a first one at a random
phase), so the offset now falls, which the offline check also prefers (`ssc_locked_down`).

| run (`build/m/`) | corner | beta at N = 18 | stable zero at N = 18 | coldstart_us | relock_cycles | ftl_bw_mhz | cpu_ptc_s | bench_cpu_s |
|---|---|---|---|---|---|---|---|---|
| CI run of 576621e | ss_cold | 2.45 | 43.9 ps | 2.503 | no figure (61) | 0.355 | 347.6 | 735.7 |
| `ssc_locked` | ss_cold | 1.61 | 45.4 ps | 2.503 | 15 | 0.355 | 385.6 | 750.5 |
| CI run of 576621e | ff_hot | 2.47 | two a half (39.4 and 63.4 ps) | no lock (5.021) | no figure (61) | 0.422 | 271.0 | 585.4 |
| `ffh_locked` | ff_hot | 1.36 | 56.0 ps | 2.496 | 15 | 0.422 | 257.8 | 534.4 |
| `ssc_locked_down` (committed) | ss_cold | 0.95 | 48.2 ps | 2.506 | 15 | 0.355 | 278.0 | 596.7 |

The 40-pulse sweeps put the zero at 47.7 ps (ss_cold) and 56.4 ps (ff_hot) with beta 1.14 and
1.01. In `ssc_locked` a 14 ps gap was left next to the zero, which is why beta came out above the
dense sweep's. In `ssc_locked_down` one locked pulse fell 3 ps before the zero and the largest
gap next to it is 11.6 ps (T/12). The drift miss at ss_cold (LOCK lost cooling) is unchanged and
belongs to another row. The sweep's CPU time against the CI runs went from +11% to -20% at
ss_cold and was -5% at ff_hot. These runs shared the machine with other work, so the simulated
time (+6.4%) is the better measure of the cost. ff_hot has not been run with the falling offset.

At ff_hot the model bench's N = 18 lock range is 0.821% low and 0.517% high. No pulse fell
within 13 ps of the retard peak there, so the high side is an underestimate of the fit, and
the lock bench, which holds the row, was not rerun with the change.

## Every N

The SMP path of 8ff8424 loaded `ref_buf`, which moved every pulse of the sweep by a few
picoseconds, and the phases chain from pulse to pulse. In its CI run the lock bench read beta up
to 6.9 at ss_hot, and the loop bench's own fit at ss_hot and ff_hot gave a model that did not lock
at N = 16, where only the 14 random pulses stood. Nothing in the ring had changed, so we take it
that the random phases left a gap over the stable zero at N = 16, as they had at N = 18 before. The
records of that run are gone, so the cause is shown offline instead.

`python3 tools/ptc_gap_study.py` samples three parametric curves (peaks 0.06 to 0.12 of the
period, beta 0.8 to 1.2) the way a sweep does, with 0.3 ps of noise, 1500 sweeps each, and fits
them with the bench's harmonics:

| pulses | beta 2 or more, or no stable zero | largest finite beta |
|---|---|---|
| 14 random | 2.7 to 6.3% | 8.1 to 24.5 |
| 14 random and 4 locked | 0.20 to 0.33% | 2.3 to 3.1 |
| 14 random and 6 locked | 0 to 0.20% | 1.2 to 2.5 |

A false beta of several is therefore the expected outcome of about one sweep in twenty, and a
change that moves the pulse phases at all can bring one up. Every N now gets the four locked
pulses (`LOCKED_PULSES` in `benches/lock_bench.py`). This changes the segments at N = 14 and 16
and the loop bench's N = 16 sweep. Six pulses would cut the rate further but cost another 3% of
sweep time, so we kept four.

With the four pulses at every N and the SMP path as committed, standalone bench `model` gives a
model that locks at N = 16 at both corners that failed before (transistors for the curves, model
for the figures, `--deck-workers 1`):

| corner | beta at N = 14, 16, 18 | settled band, code | coldstart_us | relock_cycles | ftl_bw_mhz | run |
|---|---|---|---|---|---|---|
| ss_hot | 1.032, 1.060, 0.962 | 16, 546 | 2.496 | 16 | 0.378 | `build/model/ss_hot`, bandwidth rerun from its parameters in `build/model/ss_hot_params` |
| ff_hot | 1.019, 1.100, 1.038 | 18, 482 | 2.496 | 15 | 0.449 | `build/model/ff_hot2` |

The first ss_hot run gave no bandwidth figure, which is covered in the note on the SD hold
(`model-sd-hold.md`). Both runs still list the sampler offsets as a stand-in, and
`align_converged` reads 0 at both (align_c_ps 0.92 and 1.92), as it did before the change.
