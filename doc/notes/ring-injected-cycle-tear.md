# Ring: the pulse tore the injected cycle

With the opposite pulses of the earlier ring, stage 2 kept only Nt2 (10 of its 49 tail fins)
while INJ was high. Its swing fell to about a fifth, stage 3 stopped switching for a moment, and
the edges after the pulse came late: in settled lock at ss_hot the first rising CKP edge after REF
sat 8 ps off the straight line through its reference cycle's edges, at ff_hot the first falling
edge 7.8 ps, and CKP's half-periods reached 57%. The budget is 3 ps and 45 to 55%.

## What the pulse does to each stage

We swept the lock bench at ss_hot, N = 16, with single changes to the pulse and split each curve
into its mean (the injection's frequency pull) and its part that repeats every half period (the
phase pull). Taking the changes as linear, per fin of pulsed current:

| pulsed current | mean | phase pull | angle |
|---|---|---|---|
| added to stage 1 (Ni1) | +0.03 ps | 0.11 ps | 171 deg |
| added to stage 3 (Ni3) | -0.43 ps | 0.29 ps | -85 deg |
| 24 fins taken from stage 2 (whole) | +5.7 ps | 1.6 ps | -38 deg |

Stage 1's added current moves the phase and hardly the frequency, stage 2's removal (at half its
tail) moves mostly the frequency, and current added to stage 3, whose PMOS loads go towards
saturation, slows the ring. A removal from stage 3 sped it up instead, and left the curve
one-sided. The linear picture is rough: at 240 fins stage 1's pull was about 60% of the linear
figure.

Stage 1's added current also lowers the common mode of P1 and N1 by half its drop across the
loads, and we take that to starve stage 2's tail from above. Even with stage 2's own tail
untouched, 80 added fins in stage 1 took stage 2's tail current down to 51% of rest at its lowest,
and 240 fins (with half of stage 2's tail removed) to 19%. Half of stage 2's tail removed with no
addition in stage 1 gave 55%, and with 40 or 80 fins added 42%. So the rule that every tail keeps half its rest
current limits stage 1's addition as much as stage 2's removal.

## Settings compared

ss_hot, N = 16. Lock range, curve figures and the lock bench's half-periods from
`lock_bench.py --corner ss_hot --divides 16 --netlist ...` (the committed lock bench of the
package move, run from the run folder) on copies of the ring in `build/ring/pulse/`, transistors.
Edge figures from a short run of the whole analog top at the tuned band and code, injection on,
12 reference cycles, the last 6 measured with `benches.measure` (`edge_shift`, `half_periods`,
`spur_both_edges_dbc`, `correction`), transistors. The lowest tail current is the smallest current
into stage 2's pair against its mean between pulses, from the same run or from three pulses on the
ring's lock deck.

| setting | stage 2 tail kept | Ni1 | stage 3 | lesser side | advance / retard | own shift | beta | edge shift rise / fall | half-periods | spur | stage 2 tail lowest |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before (DR34, loop bench) | 10 of 49 fins | 120 | none | 0.66% | 1.08% / 0.66% | 0.23% | 1.11 to 1.17 | 8.0 / 5.3 ps | to 57% | -29.2 dBc | 17% |
| va | 25 of 49 | 160 | none | 0.12% | 30.2 / 2.9 ps | 0.59% | 0.59 | not run | | | |
| vc | 25 of 49 | 120 | 16 of 40 fins removed | no lock | 31.3 / -4.4 ps | 0.83% | | not run | | | |
| vd | 25 of 49 | 120 | 24 fins added | 0.46% | 13.9 / 11.4 ps | 0.12% | 0.79 | not run | 48.9 to 51.1% | | |
| vg | 25 of 49 | 240 | 31 fins added | 0.48% | 20.9 / 12.0 ps | 0.22% | 0.90 to 0.92 | 1.9 / 3.4 ps | 49.1 to 51.9% | -33.8 dBc | 19% |
| vh (chosen) | 25 of 49 | 240 | 40 fins added | 0.59% | 18.2 / 14.8 ps | 0.11% | 0.89 | 3.7 / 2.8 ps | 49.2 to 52.3% | -32.7 dBc | 21% |

The first row's edge, half-period and spur figures are the loop bench's from the review of the
calibrated loop, and its lowest tail current is from our own top run at a code that did not lock
(the pulse's dip does not depend on lock). Settings va to vd ran with the earlier bias, vg and vh
with VBP3 held against VDD. A smaller removal with a wider pulse was not run: at ss_hot the PW
table already gives 0.32 of the period, past the quarter period where a tail pulse pulls hardest,
and the tuning run of that sweep failed at its time step. vg's spur includes the sawtooth of its
static code (correction -2.9 ps a cycle), and vh's likewise (-3.5 ps, which alone gives
-32.9 dBc). vh's half-periods are the top run's, 48.6 to 53.5% in its lock bench sweep.

## Chosen design

Stage 2 keeps half its tail (Nt2 25 fins on VBN, Nr2 24 fins on VBI behind the switch), stage 1
gets 240 fins on VBI during the pulse, and stage 3 gets 40 fins on VBN3, which brings the curve's
mean to -1.5 ps and evens its two sides. In the whole top at ss_hot, static codes (band 16,
code 546) and PW 3, the CKP edges sit at most 3.7 ps (rising) and 2.8 ps (falling) off their
cycle's line, and the half-periods stay within 49.2 to 52.3%. At ff_hot (band 18, code 468, the
ring bench's setting nearest 6.4 GHz) the same run gave 0.7 ps rising and 5.0 ps falling (7.8 ps
before), half-periods of 48.8 to 53.1%, and stage 2's tail at 20% of rest at its lowest. Stage 1's rest tail is split the same way, so the two
tails still match at rest. Against the ring before, the lock range at ss_hot stays where it was
(0.59% against 0.66%), the injection's own shift falls from 0.23% to 0.11%, and the torn edge
falls from 8 ps to 3.7 ps at ss_hot and from 7.8 to 5.0 ps at ff_hot, still over the 3 ps
budget at both.

The rule is not met: stage 1's common-mode drop still takes stage 2's tail to about 19% of rest
during the pulse. Meeting it and keeping the lock range needs stage 1's added current without its
common-mode drop, for example a matched pair of PMOS sources that feed P1 and N1 during the pulse
with half the added current each, so the loads' current stays constant. The lock range stays
below the 0.8% row at ss_hot. At ss_cold, N = 16 (band 16, code 581, PW 3) the chosen ring gives
0.75% below and 0.84% above the free-running frequency, an own shift of -0.07%, beta 1.48 to 1.51
and unstable slopes of 2.8 (the lock bench's sweep, figures from the curve alone, since the
bench's sampler analysis stopped on this ring's decision order). At ss_hot, N = 14 (band 29,
code 534, PW 4) it gives 0.85% below and 0.67% above, an own shift of 0.12%, beta 0.94 and
unstable slopes of 1.9. N = 18 was not run at either slow corner, nor N = 14 at ss_cold.
