# refpulse: SMP centred on tap boundary 2 (tried, taken back)

This change was committed in 8ff8424 and taken back before landing. In the clean-clone CI run of
2270737 the loop bench's own fit at ss_hot and ff_hot gave a model that did not lock at N = 16
("the model does not lock at N = 16, so it has no settled codes"), so the whole transistor loop
did not run at those corners, and rows lock_all, settle and spur had no figure there. SMP now has a path of its own from `ref_bar` with a six-bit trim, and the fit's failure is traced in the note on locked pulses (see the SD trim note). The same
run's lock bench read beta up to 6.9 at ss_hot. The direction runs still read 0 at tt and
ss_cold. `circuits/refpulse.sp` is back at its state in 070086c, with SMP from the line. What
follows describes the change as it was tried.


SMP now starts from `ref_buf` instead of the line's `delay2`. Two small inverters
(`smp_delay1` at 1 fin, `smp_delay2` at 2 fins) and the 3-fin replica inverter bring it to the
trim node `replica_bar`, which carries a fixed 6-fin varactor and SD's four varactors, now 116 nm
long in place of 100 nm. The 10-fin rvt inverter gives SMP as before. An inverter with the old
replica's input devices stays on `delay2` as a dummy load, so the line and the pulse see what they
saw before. With this path the lock bench places SMP within 0.8 to 5.1 ps of boundary 2 at SD's
mid code at tt, ss_hot and ss_cold, at N = 14, 16 and 18 and in both lock states, and
4.7 to 4.9 ps at ff_hot at N = 16. Before the
change SMP sat up to 19.7 ps past boundary 2 and flipped between boundaries 2 and 3.

## Where SMP sat before

Lock bench at SD = 8 in the clean-clone CI run of 070086c (its `build/signoff/naplock/spec/lock/`,
transistors, the same circuits as the CI run of 53f0b7d). The figure is SMP's
distance past its nearest decision boundary at each stable zero (late positive), for the two lock
states. Boundaries 2 and 5 are the same boundary modulo 3, and 0 and 3 the next one.

| corner | N = 14 | N = 16 | N = 18 | target_boundary |
|---|---|---|---|---|
| ss_cold | +8.18, +7.91 (2, 5) | +6.11, +6.06 (2, 5) | +2.81, +2.53 (2, 5) | 2 |
| ss_hot | -10.11, -10.49 (3, 0) | -9.48, +9.37 (3, 5) | +7.40, +5.24 (2, 5) | -1 |

Bench model in the same run gives, from its own sweeps, +7.90, +7.60 and -0.23 ps against boundary
2 at ss_cold, and at tt -11.22 and -9.17 ps against boundary 3 at N = 14 and 16 with +7.35 ps
against boundary 2 at N = 18. The loop bench there preset SD to 0 at tt, the end of its range.

Two things spread SMP against the boundaries. Between N = 14 and 18 the figure fell by 5.4 ps at
ss_cold and by 13 ps at ss_hot. The sequencer's pulse width falls from PW = 4 to 2 over that
range, which moves the pulse's centre earlier by about 2.2 ps a code at tt, and SMP, taken from
the line, followed it while the boundaries at the stable zero did not. Between the corners the
SMP path's own delay (49.7 ps at tt, 63.0 at ss_hot, 53.5 at ss_cold at SD = 8) differed by more
than the boundaries moved.

## Change

Starting SMP from `ref_buf` takes the PW varactors out of its path and cuts its delay from REF by
some 18 ps at tt. Two inverters and the fixed varactor put some of it back. The trim node is now
driven by a clean edge that does not depend on PW, which made the steps far more even (0.68 to
0.74 ps at tt on the design deck, against 0.67 to 0.82 ps from `delay2`), so the unit could grow by
16% with the largest step still under 1 ps.

## Attempts

Each row is one variant of the path. The lock bench runs were made with the bands and codes that
the CI run's lock bench had chosen (`--codes 14:29:514,16:16:560,18:6:586` at ss_cold,
`14:29:518,16:16:514,18:6:492` at ss_hot), so the sweeps run the same deck apart from refpulse.
The design deck is `benches/refpulse_tb.sp` with 10 fF on INJ in place of the ring, which does not
change SMP's delay from REF (within 0.01 ps at tt).

| variant | SMP at SD = 8, tt, design deck (ps) | run | figure |
|---|---|---|---|
| before | 49.71 | `build/b/x_v0_tt` | steps 0.67 to 0.82 ps |
| A: one inverter from `ref_buf` | 32.02 | `build/b/x_vA_tt`, `x_vA_ffh` | steps 0.68 to 0.74 ps at tt, 0.71 to 0.82 at ff_hot |
| D: two inverters (1 and 2 fins), 116 nm unit | 39.8 (estimate between B and C) | `build/b/lock_ss_*_cicodes` | SMP -5.3 to -4.8 ps at ss_cold, -4.7 to -3.9 at ss_hot |
| F: D with a 6-fin fixed varactor | 45.18 (ring deck, `build/b/sweep_tt`) | `build/b/lock_ss_*_f`, `lock_tt_f` | SMP +0.8 to +2.0 ps at ss_cold, +1.0 to +2.6 at ss_hot, +3.6 to +5.1 at tt |

Variants B (two 2-fin inverters, 37.96 ps at tt) and C (two 1-fin inverters, 41.56 ps) were
probed on the design deck only. F is the committed design.

SMP against its boundary at SD = 8 with F (lock bench, transistors, late positive, both lock
states, every N on boundary 2 or 5):

| corner | N = 14 | N = 16 | N = 18 | run |
|---|---|---|---|---|
| tt | +5.08, +4.59 | +4.18, +3.86 | +4.33, +3.62 | `build/b/lock_tt_f` (own codes) |
| ss_hot | +2.61, +2.55 | +2.18, +1.81 | +0.97, +1.25 | `build/b/lock_ss_hot_f` |
| ss_cold | +1.73, +1.82 | +2.00, +1.86 | +1.00, +0.77 | `build/b/lock_ss_cold_f` |
| ff_hot | not run | +4.72, +4.94 | not run | `build/b/lock_ff_hot_f` (`--divides 16`, own codes) |

The tt and ff_hot runs took their bands and codes from their own tuning (offsets -0.07 to -0.25%).
The tt run's sweep output was an identical deck that another run at tt had already simulated, so the bench reused it.
The spread over N is now 1.5 ps at most at a corner, against 5 to 13 ps before, and every corner
names boundary 2. The spread between corners is 4.3 ps (0.8 to 5.1 ps), with tt and ff_hot the
latest. Removing about 2 of the fixed fins (some 1.1 ps a fin at the slow corners) would centre
it near +0.5 ps, where SD's longer lower side (8 codes against 7) is best used. That is not made,
because it was found after the loop runs and ff_cold has no lock bench figure.

## SD step and span

`python3 -m benches.refpulse_bench sweep --corner C --run build/b/sweep_C --errors ...` with F
(the ring as load, PW = 3, transistors). The errors are the lock bench's figures above, and the
room is what SD has left either side once it has taken the error out. The bench prints both.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SMP at SD = 8 from REF (ps) | 45.18 | 56.33 | 49.42 | 38.45 | 42.68 |
| SMP at SD = 8 from INJ centre (ps) | -5.01 | -7.89 | -3.58 | -3.27 | -6.97 |
| largest step (ps) | 0.755 | 0.740 | 0.700 | 0.811 | 0.811 |
| smallest step (ps) | 0.740 | 0.720 | 0.690 | 0.790 | 0.760 |
| span below and above code 8 (ps) | 5.99, 5.23 | 5.83, 5.10 | 5.57, 4.86 | 6.45, 5.62 | 6.30, 5.41 |
| code that takes out the error | 1.2 to 3.2 | 4.4 to 6.7 | 5.1 to 6.9 | no lock figure | 1.7 to 2.0 (N = 16) |
| room left earlier, later (ps) | 0.9 to 2.4, 8.9 to 10.3 | 3.2 to 4.9, 6.1 to 7.7 | 3.6 to 4.8, 5.6 to 6.9 | | 1.4 to 1.6, 10.1 to 10.4 |

Every corner is monotonic. The steps are now even to within 0.02 ps over the codes (0.05 ps at
ff_hot), so the step no longer sets the span's shape, and at PW = 3 the mean step runs from
0.70 ps at ss_cold to 0.80 ps at ff_cold. SMP no longer follows PW, so the PW = 7 step note no longer applies.

The span is still short of +-8 ps. Each side needs the 3-sigma sampler offset and the path's
3-sigma mismatch together, about 3.6 ps at tt (2.4 and 1.2) and 5.1 ps at ss_cold (3.7 and 1.4).
On the early side tt has only 0.9 to 2.4 ps, ff_hot 1.4 to 1.6, ss_hot 3.2 to 4.9 and ss_cold 3.6
to 4.8, while the
late side has enough at every measured corner. Because the steps are now even, the unit can grow
until the largest step reaches about 0.97 ps. The largest is 0.81 ps at ff_cold and ff_hot, so
about 19% more (some 136 nm) would give a span near -7.1 and +6.2 ps at tt and -6.6 and +5.8 ps
at ss_cold. Growing the unit also delays code 8, so the fixed varactor
would shrink to match. That is the next attempt and is not run.

## Loop bench, before and after

`python3 -m benches.loop_bench loop --corner C --workers 1 --run build/b/loop_C` with F
(transistors, N = 16, band, code, SD and FTL target from the bench's own fit). Before is the
clean-clone CI run of 070086c (`spec/loop/C/command.log`), which gave the same figures as the CI
run of 53f0b7d.

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| FTL target, SD preset | 2, 0 | 2, 2 | 2, 0 | 2, 6 |
| band, start code | 16, 569 | 16, 569 | 17, 448 | 16, 611 |
| locked, locked_end | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| settle_cycles | 4 | 4 | 4 | no figure (the phase leaves its band in cycle 4 after the step) |
| spur_dbc | -43.6 | -43.67 | -40.75 | -36.96 |
| correction_ps | -0.568 | -0.566 | -1.199 | -1.863 |
| edge_shift_ps | 1.683 | 1.685 | 2.16 | 3.267 |
| half_period_min, max (%) | 48.7, 50.66 | 48.7, 50.66 | 49.3, 51.04 | 49.03, 51.7 |
| ftl_move_fast_codes, slow | 0, 5 | 0, 5 | 1, 5 | 0, 5 |
| ftl_direction | 0 | 0 | 0 | 0 |
| bench_cpu_s | 1618 | 1546 | 1594 | 1393 |

At tt SD now starts inside its range, but ftl_direction still reads 0, and the step run's
figures are the same to within 0.01 ps, since the FTL is held there and SMP only changes what the
sampler reads. In the direction run the fast start read sextant 0 in every cycle before the code
load, both before and after the change, and the slow start read 5 and then 4. For target 2 the
FTL takes sextants 2 and 5 as early and 1 and 4 as late, while 0 and 3 count as neither, so on the
fast side it had nothing to act on. The step run at the start code reads 4 and 5, which puts SMP
on boundary 5 (boundary 2 in the other lock state) as the lock bench predicts. Why the fast start's
samples sit a whole sextant away is not found here. It is not a question of SD's range, and a few
picoseconds of SMP will not change it. The earlier standalone tt run that read 1 used target 0,
for which sextant 0 counts as early.

At ss_cold the fast start read sextant 0 for five cycles, then 1 and 2, and the code moved up by
one within the counted cycles (three are needed), again as before the change. On both corners the
fast side spends its first cycles a sextant away from the target while the ring pulls in, so the
direction run's counted window mostly misses the FTL's reads on that side.

At ss_cold the after run is worse on several figures: the spur is 3.8 dB higher (still under the
-35 dBc limit), the correction rose from 1.20 to 1.86 ps a cycle and the edge shift from 2.16 to
3.27 ps (both over their budgets of 1.5 and 3 ps), and settle_cycles printed no figure. The two
runs do not start from the same place, though. The bench's own tuning now lands on band 16 (code
611) where the CI run had band 17 (code 448), and the work tree's loop and model benches differ
from those of 070086c. Since the FTL is held in the step run, SMP only changes what the sampler
reads there, so the change in these figures more likely comes from the other band. A step run on
band 17 at code 448 with SD 6 and target 2 (`python3 -m benches.loop_bench loop --corner ss_cold
--band 17 --code 448 --sd 6 --target 2 --no-direction --workers 1 --run build/b/loop_ss_cold_b17`,
640 CPU-seconds) confirms it. With F it gives settle_cycles 4, spur -40.61 dBc, correction
-1.227 ps, edge shift 2.156 ps and half-periods 49.28 and 51.03%, against 4, -40.75, -1.199, 2.16
and 49.3 and 51.04 before. So the refpulse change leaves the settled loop as it was, and the worse
figures of the fitted run belong to band 16 at code 611.

## Side effects

The lock bench's `half_period_min_pct` at ss_cold reads 41.4% with F against 46.1% before, with
the curve's zeros within 0.2 ps of where they were. It comes from N = 18's second stable zero,
where the sweep's pulse nearest the zero now lands 9.8 ps before it (phase 105.9 ps against a zero
at 115.7 ps) where before it landed 4.1 ps after it. The sweep's pulse phases chain from pulse to
pulse and moved by up to 11 ps. A pulse 10 ps off the zero corrects by about that much, which is
the torn half-period. So the figure reflects where the pulses fell in this sweep rather than the
settled loop, whose half-periods are in the loop table above.

## Open

- ff_cold has no lock bench figure with F, and ff_hot only at N = 16.
- SD's span is short of +-8 ps with four bits, and tt and the slow corners lack room on the early
  side for the 3-sigma offset and mismatch. The larger unit above is the next attempt.
- The dropped-pulse run and the seeded path mismatch were not run again on the new path, and the
  path now shares only `ref_buf` with the pulse, so its mismatch can be larger than the 1.2 to
  1.4 ps measured before.
- ftl_direction still reads 0 at tt and ss_cold, for the reason given in the loop section.
