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

## Attempts on the current ring

The ring of 070086c reaches its range by starving stage 2. Stage 1's added current pulls P1 and N1
down, and stage 2's tail then falls to 16% of its rest current at ss_hot and 3% at ss_cold during
the pulse, against DR34's floor of half. We tried to keep stage 2 at or above half and still raise
the lesser side at N = 18. None of the attempts did, so `circuits/ring.sp` is unchanged. The stage
tails were measured on a short deck of bias, ring and DAC (`build/c/taildeck.py CORNER RING
40e-12`, not committed): band 8, code 512, taps loaded with 3 fF on stages 1 and 2 and 5 fF on
stage 3, and three INJ pulses of 40 ps (42 ps in the first ss_hot runs) through INVx3 and INVx11.
A 0 V source in each pair's common source gives the current, and the lowest value from the pulse's
start to 150 ps after its end is taken against the mean over 1.0 to 1.45 ns. On the current ring
this deck reads 16% at ss_hot, a little under the 19 to 21% of the whole top.

### Attempt 1: PMOS sources feeding P1 and N1

During the pulse a PMOS device from VDD feeds each of P1 and N1, so the loads carry less of
stage 1's added current and the common mode holds. We tried three forms on copies of the ring:

- pa: a plain PMOS switch on each tap, gate on the local inverter `injb`, 16 or 32 fins. It
  works as a resistor in parallel with the load.
- pb: a mirrored source on each tap. A replica (4 fins on VBI behind an always-on switch, into
  a 2-fin PMOS diode) sets the gate `vbp1`, and each source (60 fins) sits under its own
  switch on `injb`. With one switch shared by both sources, the two sources joined P1 to N1
  whenever the switch was off, and the ring's swing at rest fell from 180 mV to 26 mV.
- pf: as pb with an 8-fin replica and the switches on their own inverter of INJ (24 fins).
  On `injb`, which also drives Nsr2, the sources came on after stage 1's current and the
  common mode dipped first. pe, pg and ph are pf with Ni1 and Ns1 at 480 fins, sources and
  switches at 120 fins and a 32-fin inverter, and Ni3 at 40, 60 and 80 fins.

Transistors, `python3 -m benches.lock_bench --corner ss_hot --run build/c/lock_ss_hot_V
--divides 18 --netlist build/c/V.spice`, run from the working tree at 03:45 to 04:20, with its
uncommitted lock bench edits (tuning by `model_tune`). Every netlist holds the blocks of
070086c with the ring copy in place. Stage 2's lowest tail is from the short deck.

| variant | stage 2 lowest, ss_hot / ss_cold | advance / retard (ps) | mean (ps) | lesser side | beta | half-periods | b6 c512 (GHz) |
|---|---|---|---|---|---|---|---|
| current ring (base) | 16% / 3% | 15.90 / 13.94 | -0.94 | 0.557% | 0.99 | 48.7 to 53.6% | 7.221 |
| pa16 | 52% / not run | 10.73 / 14.17 | -3.12 | 0.429% | 0.90 | 43.3 to 52.4% | 7.178 |
| pa32 | 64% / not run | 15.43 / 8.73 | +2.08 | 0.349% | 0.85 | 39.2 to 53.5% | 7.166 |
| pb60 | 52% / 42% | 9.11 / 11.22 | -2.17 | 0.364% | 0.79 | 45.6 to 54.0% | 7.016 |
| pf | 55% / 53% | 12.55 / 10.96 | +0.01 | 0.438% | 0.81 | 44.2 to 54.5% | 6.987 |
| pe | 59% / 51% | 18.21 / 0.40 | +8.60 | 0.016% | 0.32 | 43.9 to 51.4% | 6.812 |
| pg | 60% / not run | 16.18 / 1.96 | +6.59 | 0.079% | 0.34 | 44.5 to 52.1% | 6.815 |
| ph | 59% / not run | 14.49 / 2.65 | +5.87 | 0.106% | 0.62 | 42.2 to 52.1% | 6.817 |

pa16 and pa32 ran with the bench's tuning as it was at 03:45 (the b6 c512 column is then from a
different tuning run). With stage 2 held at half, the curve's phase-dependent part (half of
advance plus retard) falls from 14.9 ps to 10 to 12.5 ps. A larger Ni1 (pe) adds mostly to the
mean, not to the phase pull, and more current in stage 3 (pg, ph) takes back little of that
mean. The sources also load P1 and N1: at band 6, code 512 the ring is 3.2% slower with pf and
5.7% slower with pe, which the fixed load on P1 and N1 would have to give back before f_high
could hold at ff_cold.

Two runs on the pulse's split show where the phase pull comes from. Starting from pf, q2
switches only 12 of Nr2's 24 fins (the other 12 always on) with 20-fin sources, and q3 switches
none with 20-fin sources, so the common-mode drop alone starves stage 2 (to 56% and 64% at
ss_hot). q2 gave 8.87 / 5.93 ps (0.237%) and q3 7.44 / 2.00 ps (0.080%). The pull therefore
grows with how deep stage 2 is starved during the pulse, and DR34's floor bounds it.

### Attempt 2: a narrower pulse at N = 18

pf with PW 1 at N = 18 (`--pw 1`, same command with `--divides 18`) narrows the pulse from 0.31
to 0.28 of the period at ss_hot and from 0.27 to 0.24 at ss_cold.

| corner | PW | advance / retard (ps) | mean (ps) | lesser side | beta | half-periods |
|---|---|---|---|---|---|---|
| ss_hot | 2 | 12.55 / 10.96 | +0.01 | 0.438% | 0.81 | 44.2 to 54.5% |
| ss_hot | 1 | 13.60 / 12.28 | -0.67 | 0.491% | 0.92 | 44.3 to 54.9% |
| ss_cold | 2 | 16.17 / 24.01 | -6.54 | 0.647% | 1.40 | 38.7 to 57.2% |
| ss_cold | 1 | 17.02 / 21.31 | -4.21 | 0.681% | 2.04 | 49.7 to 58.3% |

At ss_hot the narrower pulse adds about 1 ps on each side, but it stays under the current ring's
0.557% on the same bench, and at ss_cold beta reaches 2.04, past the slope where a locked phase
error stops decaying.

### Where this leaves row lock_range

pf went through the whole lock bench at both slow corners, with PW from the table, and so did
the committed ring on the same bench (`python3 -m benches.lock_bench --corner C --run
build/c/lock_C_V_full --netlist build/c/V.spice`, V = pf or base, transistors).

| corner | ring | below | above | lesser side | weakest | own shift | beta | half-periods | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | committed | 0.621% | 0.457% | 0.457% | retard at N = 18 | -0.29% | 0.48 to 1.01 | 48.2 to 53.5% | 354 s |
| ss_hot | pf | 0.492% | 0.370% | 0.370% | retard at N = 16 | -0.35% | 0.79 to 0.91 | 42.8 to 54.6% | 376 s |
| ss_cold | committed | 0.805% | 0.774% | 0.774% | retard at N = 18 | -0.36% | 1.06 to 2.45 | 42.0 to 51.4% | 437 s |
| ss_cold | pf | 0.630% | 0.957% | 0.630% | advance at N = 18 | -0.45% | 1.13 to 1.27 | 38.8 to 58.5% | 365 s |

pf loses 0.09% of the lesser side at ss_hot and 0.14% at ss_cold and moves the half-periods and
the own shift further out of their budgets. Note that the same committed ring reads 0.557% at
ss_hot when N = 18 is swept alone and 0.457% in the three-segment run, and 0.526% and 0.698% in
the earlier version of the bench (results above), so one ring's lesser side moves by up to 0.1%
between runs of different form. The comparisons in this section are drawn between runs of the same
form.

Within DR34 the tail pulse alone does not reach 0.8% at N = 18 on this ring. At ss_cold pf's
phase pull (20.1 ps) would just reach 0.8% if the mean were near zero, but the same change moves
ss_hot the other way, so a single stage 3 size cannot centre both corners. A pulse width that
follows the calibrated period (the replica-stage option in the architecture) would help ss_hot
by about 1 ps a side. The figures above are the only ones run on these variants: the ring bench
and the loop bench were not run on any of them.
