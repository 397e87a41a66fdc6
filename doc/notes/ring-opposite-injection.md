# Ring: opposite pulses in the two injected tails

With the pulse adding current to the tails of stages 1 and 2, the phase-transfer curve was
one-sided (`lock-one-sided-ptc.md`). A tail pulse makes a stage faster whatever the ring's phase,
so every pulse carried a mean advance as large as its phase-dependent part. At tt and N = 16 the
curve ran from -1.4 to +41 ps, the injection's own shift was 0.77%, and the lock range above the
free-running frequency 0.06%.

The fix keeps both pulses in the tails but gives them opposite signs. During the pulse stage 1
gains current and stage 2 loses about as much. The mean pulls of two identical stages then cancel.
Their phase-dependent pulls repeat every half period and are a sixth of a period apart, so with
opposite signs they add to sqrt(3) times one stage's pull, where with equal signs they gave only
one stage's. Stage 2 keeps its 40 tail fins at rest: 8 on VBN and 32 on VBI behind a switch that a
local inverter opens while INJ is high.

Sweeps of the lock bench at N = 16, code 700 on band 14 at tt (`model/lock_bench.py --divides 16
--codes 16:14:700 --netlist ...`, transistors, 1 ps step), with Nt2 + Nr2 = 40 fins throughout:

| variant | Nt2 / Nr2 / Ni1 fins | advance (ps) | retard (ps) | mean (ps) | range | shift | beta | half-periods |
|---|---|---|---|---|---|---|---|---|
| equal pulses (before) | 40 / 0 / 160 | 41.3 | 1.4 | 16.6 | 0.06% | 0.77% | 0.37 | 47.5 to 52.5% |
| v1 | 16 / 24 / 160 | 26.3 | 8.5 | 5.9 | 0.34% | 0.35% | 0.77 | 48.0 to 53.3% |
| v2 | 16 / 24 / 80 | 19.1 | 11.4 | 2.4 | 0.46% | 0.19% | 0.76 | 45.9 to 50.6% |
| v3 (chosen) | 8 / 32 / 120 | 29.3 | 19.5 | 0.5 | 0.78% | 0.14% | 1.10 | 46.8 to 53.3% |
| v4 | 4 / 36 / 160 | 36.8 | 23.7 | 0.1 | 0.95% | 0.13% | 1.31 | 48.2 to 56.7% |
| v8 | 0 / 40 / 160 | 38.1 | 28.7 | -3.3 | 1.15% | 0.01% | 1.67 | 46.8 to 54.4% |
| v9 | 0 / 40 / 120 | 35.0 | 29.3 | -4.6 | 1.17% | 0.06% | 1.85 | 48.4 to 54.3% |

The same sweep at the other corners (N = 16, band and code from the bench's own tuning run):

| variant | corner | advance (ps) | retard (ps) | range | beta | half-periods |
|---|---|---|---|---|---|---|
| v3 | ss_cold | 24.5 | 22.1 | 0.88% | 1.41 | 49.4 to 51.4% |
| v3 | ss_hot | 29.1 | 15.5 | 0.62% | 1.06 | 45.1 to 55.6% |
| v3 | ff_hot | 32.8 | 10.5 | 0.42% | 1.12 | 46.6 to 58.5% |
| v4 | ss_cold | 30.2 | 29.4 | 1.18% | 1.92 | 48.6 to 50.3% |
| v4 | ss_hot | 37.2 | 22.4 | 0.89% | 1.22 | 47.1 to 58.2% |
| v9 | ss_hot | 39.1 | 36.0 | 1.44% | 0.98 | 47.1 to 66.7% |
| v8 | ss_hot | no fit: the ring had not settled between pulses | | | | |

A stronger pulse widens the range but raises beta, and a locked phase error decays as
(1 - beta) a cycle, so v4's 1.92 at ss_cold would take about 30 cycles to settle a quarter-period
step within 2 ps. Switching stage 2 off entirely (v8, v9) also spreads the half-periods beyond
55%. We took v3, with beta 1.06 to 1.41. Its range falls short of 0.8% at ss_hot (0.62%), so
row lock_range stays open, with v4 as the record of the stronger setting.

A review of the change found stage 2 carrying 17 to 21% less tail current than stage 1 at rest,
from the drop across its switch. Both stages now take their rest tail the same way, 10 fins on
VBN and 39 on VBI behind a 78-fin switch, always on in stage 1. That restores about 450 uA a stage
at tt and makes the removal slightly stronger than v3's. The loop bench's own sweeps of this ring
(N = 16, the corner's tuned code, 2 ps step, standalone runs):

| corner | advance side | retard side | beta | unstable slope | own shift | half-periods |
|---|---|---|---|---|---|---|
| tt | 1.28% | 0.62% | 1.11 to 1.20 | 2.8 to 3.0 | 0.26% | 47.0 to 53.9% |
| ss_cold | 1.09% | 0.81% | 1.05 to 1.09 | 3.0 to 3.1 | 0.07% | 48.7 to 51.8% |
| ss_hot | 1.08% | 0.66% | 1.11 to 1.17 | 2.6 to 2.7 | 0.23% | 47.6 to 54.9% |
| ff_cold | 1.10% | 0.65% | 1.20 to 1.21 | 2.1 | 0.16% | 49.3 to 51.8% |
| ff_hot | 1.25% | 0.44% | 1.00 to 1.06 | 2.3 to 2.4 | 0.37% | 45.8 to 56.7% |

The stable zeros moved from tap boundaries 2 and 5 to 3 and 0, so the FTL's target boundary
resets to 0, and SD resets to 0 (`lock-smp-from-samples.md`).

This ring tore the injected cycle at ss_hot and ff_hot, since stage 2 kept a fifth of its tail
during the pulse. The pulse now switches off half of stage 2's tail and adds current to stages 1
and 3 (see the note on the torn injected cycle).
