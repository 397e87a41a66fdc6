# Lock and ring benches: CPU within CI's budget

The architecture gives bench lock 5 CPU-minutes at each slow corner and bench ring 3 a corner.
Before this change the lock bench needed about 25 (three transients of 24 pulses at a 2 ps
step, about 8 minutes each, plus the tuning run) and the ring bench 5.8 to 6.5. This note says
where the time went, what each bench does now, and what that costs in accuracy.

## Lock bench

| step | before | now |
|---|---|---|
| corners swept | N = 14, 16, 18 at ss_hot and ss_cold, N = 16 elsewhere | N = 14, 16, 18 at ss_hot and ss_cold, nothing elsewhere |
| tuning | a REF cycle a setting, 2 ps step | 1.6 ns a setting, counted over the last 0.9 ns, 4 ps step |
| sweeps | one transient for each N | one transient, a segment for each N |
| pulses a sweep | 24, six periods plus a random fraction apart | 14, 3.3 periods plus a random fraction apart |
| fit of each pulse | 2 edges before, 3 skipped, 2 after | 2 edges before, 2 skipped, 1 after |
| curve | harmonics 1, 2, 4 and 6 | harmonics 2, 4, 6 and 8 |
| free-running stretch | a REF cycle before each sweep | 0.75 ns, from 0.3 ns after INJ_EN falls behind each segment's last pulse |
| time step | 2 ps | 3 ps (about 50 points a cycle) |
| static controls | kit BUFx2 | tied to their level through 1 kOhm |
| stored nodes | every node | the ones read back |

The period step within a REF cycle (`period_step_pct`) needed a free-running REF cycle at each
N, so the bench no longer prints it. `sd_best` and `smp_error_trimmed_ps` rested on the old SD
step, which the four-bit SD changed, so the SMP error is now printed at SD's mid code and the
refpulse bench gives the step.

### Accuracy against a long sweep

One sweep of 48 pulses at N = 16 (ss_cold, 2 ps step after the 3 ps run's step collapsed, run
`build/lock/ref48_ss_cold`) stands as the reference. The 14-pulse sweep of the same N in run
`build/lock/b_ss_cold` (3 ps step, same blocks, same band and code) gave the figures below.
Both runs had pulses 4.3 periods apart and 2 edges fitted after each.



| figure | 48 pulses, harmonics 2 to 8 | 14 pulses, harmonics 1, 2, 4, 6 | 14 pulses, harmonics 2 to 8 |
|---|---|---|---|
| lock range above (%) | 0.918 | 0.900 | 0.910 |
| lock range below (%) | 1.035 | 1.047 | 1.054 |
| beta | 1.21 | 1.58 to 1.66 | 1.09 |
| unstable zero's slope | 3.02 | 2.89 | 2.86 |
| stable zeros (ps) | 64.9, 142.6 | 61.9, 139.4 | 63.7, 141.5 |
| fit residual (ps) | 0.25 | 0.31 | 0.11 |

The range holds within 0.02% on either choice, but beta needs the 8th harmonic. Fitting 12 of
the 14 pulses moved the N = 14 range above by up to 0.1%, so 14 is the least that serves. The
decision lag came to 2.95 ps (2.4 to 3.5) from 48 pulses and 3.95 ps (2.3 to 5.6) from 3 x 14.

A 3.5 ps step (`--step 3.5p`, runs `build/lock/step35_ss_cold` and `build/lock/step35_ss_hot`
on the same blocks as `final4`) moved the lock range by 0.002% at ss_cold and 0.017% at ss_hot,
beta by 3% to 6%, and single peaks by up to 1.4 ps. It took 369 and 376 s at a load of 6 to 8,
against 390 and 440 s at 3 ps and a load of 10, so the load hides what it saves. The bench stays
at 3 ps, about 50 points a cycle.

### Traps met on the way

- From the operating point the ring's period drifted 0.4% over the first 2 ns (ss_cold, N = 14),
  so the first segment waits 3 ns. After a switch between N the ring settles within 0.8 ns.
- A tuning count of 0.7 ns held only four edges at 6 GHz and failed. The count is 0.9 ns now.
- With 14 random pulses the phases left a 45 ps gap at N = 16, and a straight line across it put
  one tap boundary 5 ps off, so SMP's error differed by 9 ps between the two stable zeros. Each
  tap is now fitted over all pulse phases (harmonics 1 to 3) and the two zeros agree within 3.5 ps.
- With pulses 3.3 periods apart, most intervals counted as undisturbed ended between a pulse's
  start and its centre, and the period came out 1.2% short (ss_hot, N = 16), which shifted the
  whole curve by 6 ps. The undisturbed intervals must now end before the pulse starts, and the
  same records give the right period.
- The lag brackets between neighbouring pulse phases spanned 23 ps with 14 pulses. The lag is now
  taken from every decision at every N against the taps' waveforms around SMP.
- At ss_hot the tuning run found no operating point, with the controls on kit buffers or tied,
  at SD = 0 or 8, and on the committed blocks as well as the working ones ("trouble with node
  b0"). With `rshunt=1e7` in place of `1e8` it converges, and the bench then keeps that shunt for
  its later runs and says so on stderr.
- The 48-pulse run's step collapsed at 3 ps and was repeated at 2 ps, which doubled its cost. The
  14-pulse runs did not collapse, but a collapse in CI would cost as much.

## Ring bench

The ring bench keeps every row, and of its other figures only `f_ref_c256_ghz` and
`f_ref_c768_ghz` go. What changed:

- A 3 ps step (about 50 points a cycle at 6.4 GHz) in place of 2 ps.
- The band sweeps settle 0.15 ns after a band change that flips up to three bits, 0.4 ns after
  four and 0.65 ns after five, in place of 0.3 ns everywhere. A window that starts 0.15 ns after
  a three-bit change reads within 0.03% of one that starts 0.3 ns later. With the old 0.3 ns,
  band 16 (all five bits flipped) was still settling in its window and read 0.26% slow against
  the window's last 0.25 ns (tt, 2 ps step, run `build/ring_bench/exp/ref`).
- The frequency comes from the mean high half-period plus the mean low one, so three crossings
  give a whole period and the window is 0.33 ns in place of 0.45 ns.
- The DAC's gain is taken at codes 0, 512 and 1023 in place of five codes, so two single runs
  fewer. The single runs measure 1.5 ns after the operating point in place of 2 ns.
- Pins held through a run are tied to their level through 1 kOhm in place of kit buffers, and only
  the nodes read back are stored.

## CPU per corner

Every figure below is transistors, standalone runs under `/usr/bin/time`, on the blocks in the
working tree at the time, which held other work not yet committed. The machine was never quiet:
the load average was 7 to 10.5 on its 8 cores, and CPU time grows with that load.

| bench | corner | run folder (`build/`) | blocks | CPU (s) | wall | load |
|---|---|---|---|---|---|---|
| lock | ss_cold | `lock/final4_ss_cold` | working tree at 00:01 | 390 | 7:46 | 10 |
| lock | ss_hot | `lock/final4_ss_hot` | working tree at 00:02 | 440 | 8:31 | 10 |
| lock | ss_cold | `lock/final3_ss_cold` | working tree at 23:47 | 397 | 8:09 | 10 |
| lock | ss_hot | `lock/final3_ss_hot` | working tree at 23:47 | 415 | 8:22 | 10 |
| lock | tt | `lock/final2_tt` | any | 0.8 | 0:01 | 9 |
| ring | tt | `ring_bench/final_tt` | working tree at 23:57 | 275 | 4:49 | 10.5 |
| ring | tt | `ring_bench/c_tt` | working tree at 23:19 (earlier ring) | 224 | 3:45 | 7.3 |
| ring | ss_cold | `ring_bench/final_ss_cold` | working tree at 23:41 | 225 | 4:16 | 9.4 |

The commands are `python3 -m benches.lock_bench --corner C --run build/lock/DIR` and
`python3 -m benches.ring_bench --corner C --run build/ring_bench/DIR`, and CPU is user plus
system time of the whole command. At ss_hot the first tuning attempt's failed operating point
costs some 30 s of it. The same ring bench took 224 s at a load of 7 and 275 s at 10.5 on
nearly the same blocks, so the load alone moves these figures by a quarter. Neither bench was run on a quiet machine, so we do
not know whether they meet their budgets there: the lock bench is 20% to 40% over 5 minutes and
the ring bench 25% to 50% over 3 minutes at these loads.

Where the ring bench's time goes (final_tt, wall seconds of each ngspice run): band sweep at
code 0 114, at code 1023 124, DAC gain at code 512 11, the two drift runs 23 and 14, the DAC's
DC currents 2. The two sweeps hold 64 settings of about 0.5 ns each, at 3 ps, and the detector,
both output buffers and the top's wire stay in as DR26 asks. A further cut would need a coarser
step or fewer settings, and both would cost the rows their resolution.

The ring bench's rows from these runs (transistors, nominal devices):

| figure | tt (`final_tt`) | ss_cold (`final_ss_cold`) |
|---|---|---|
| f_low_ghz | 5.215 | 5.290 |
| f_high_ghz | 8.196 | 8.059 |
| overlap_min_pct | 6.33 (band 1) | 4.70 (band 11) |
| dac_step_max_pct | 0.0087 | 0.0079 |
| drift_pct, -40 to 125 C at band 16, code 512 | +6.66 | -0.39 |
