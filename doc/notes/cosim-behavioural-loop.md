# Behavioural closed loop

`benches/behavioural/loop_behavioural.sp` closes the loop with a stand-in for every analog block
and the RTL in d_cosim. The stand-ins sit one a file under `benches/behavioural/`, with the
subcircuit names and ports of the transistor blocks, so the deck uses the analog top
`circuits/naplock.sp` unchanged. They are bench models with B-sources and XSPICE parts, and never
go into `circuits/`.

| block | stand-in |
|---|---|
| ring | phase-domain oscillator with six sine taps (CML levels, 0.5 V common mode, 0.3 V swing) |
| refpulse | XSPICE gates: INJ 39 ps wide on each rising REF edge while INJ_EN is high, SMP and CKR |
| bbpd | three comparators sampled at SMP by flops, retimed on CKR's falling edge |
| divider | fixed dividers by 14 to 18 with NS picking one |
| dac | current sink of 50 nA an LSB, 15 unary cells of 64 LSBs and 6 binary bits |
| bias | fixed voltages |
| outbuf | tanh limiter with 100 ohm outputs |

## Ring stand-in

The ring's phase is an integrator relative to a 6.4 GHz carrier, so the integrated node stays
within a few radians while the ring runs near 16 x REF. Its free-running frequency is
`fmid x 1.04^(16 - band) x (1 + 0.085 (IDAC / 51.15 uA - 0.5))`, so band 0 is fastest, band 16 with
code 512 gives `fmid`, and one DAC code is 0.0083%. While INJ is high the phase is pulled by
`-kinj sin(2 theta)`, which has two stable points half a period apart, so the stand-in has both
lock states. The pull uses the phase held from before the pulse (see the note on PTC skew), so the
phase-transfer curve is a sine of the phase at the pulse's centre. With `kinj = 2.9e10` and the
39 ps pulse its equations give beta = 1.40, a peak correction of 17.5 ps and a lock range of
+-0.70%. These three figures are computed from the model, not measured in ngspice.

Because the pulse pulls the ring ahead during its first half, the locked P1 crossing sits 7.4 ps
ahead of the pulse's centre, and the refpulse stand-in places SMP there (see the note on SMP
alignment). The transistor refpulse should expect the same kind of offset wherever the ring moves
during the pulse.

## Runs

`cd benches && python3 behavioural/run_loop.py --run build/loop` compiles the logic with gain shift
12 (one code a cycle), runs four cases of 400 ns and prints `case.figure = value` lines. Each case
starts 0.5 rad (12.4 ps) from the lock point, on the side opposite to where its detune alone would
hold the phase. The phase is read 30 ps ahead of each pulse's centre and carried to the centre, and
the figures below are over the last ten of 159 cycles. Settled means every later cycle within 2 ps
of that mean.

| case | detune | state | start phase | code change | final offset | phase mean | phase p-p | settled after |
|---|---|---|---|---|---|---|---|---|
| fast_a | +0.5% | A | -9.7 ps | -60.3 | +0.0006% | -1.74 ps | 0.67 ps | 61 cycles |
| fast_b | +0.5% | B | -9.7 ps | -60.3 | +0.0006% | -1.74 ps | 0.67 ps | 61 cycles |
| slow_a | -0.5% | A | +9.7 ps | +61.5 | +0.013% | -1.52 ps | 0.34 ps | 52 cycles |
| slow_b | -0.5% | B | +9.7 ps | +61.5 | +0.013% | -1.52 ps | 0.34 ps | 52 cycles |

In every case the code moved against the detune, the ring's own frequency ended within 0.013% of
16 x REF, and the ring stayed in the lock state it started in. States A and B give the same figures
to the printed digit, as the decoder intends. The injection alone takes the phase to the offset
that the detune sets within two or three cycles (about +9 ps for the fast ring and -11 ps for the slow one), and the FTL then
walks it to the lock point at one code a cycle, which sets the 52 to 61 cycles.

The settled phase lies 1.5 to 1.7 ps behind the lock point at the default 1 ps step. With
`--step 0.5`, fast_a settled at +0.09 ps (0.82 ps p-p) and slow_b at +0.03 ps (0.81 ps p-p), so the
offset is the bridges' time quantisation and not the loop.

ngspice ran this deck at 330 to 360 ns of simulated time per CPU minute at 1 ps steps (66 to 73 s of
CPU for 400 ns, on a shared machine), and at 160 to 200 ns per CPU minute at 0.5 ps.

## Limits

The stand-in ring is valid only near 16 x REF, because far from its carrier the phase node grows
without bound and the solver's relative tolerance starts to cost accuracy. The deck starts with
`uic`, since the phase integrator has no operating point, and the ring runs at the carrier for its
first 50 ps while the logic's outputs settle. Band search, cold start and the other divide ratios
are not exercised here.

The behavioural loop and its stand-ins were retired once the whole transistor loop ran at every
corner within the bench budget; `benches/cosim.inc` is all that remains of them.
