# FTL bandwidth from simulated noise

The FTL is a bang-bang loop, so its gain, and with it the bandwidth, is set by how much random
timing the detector sees around the lock point. The model used to take that timing from round
numbers (0.5 ps at the sampler and 0.3 ps of ring random walk a reference cycle) that no simulation
made, and with them ftl_bandwidth read 0.445 MHz at tt. With 0.1 and 0.05 ps it read 0.995 MHz,
and with a one-code step 1.92 MHz, close to the 2 MHz row.

Bench model now measures both at its corner with `benches/noise.py`, which the jitter bench can
reuse, and the row is the worst over frequency steps of 1 and 3 codes.

## How the noise is measured

Two decks run at N = 16's band and code from the bench's tuning. Both contain bias, ring, DAC,
the detector and both output buffers, as in the ring bench.

1. The operating point gives the taps' voltages, with each pair balanced as it is at a crossing.
   A 2.4 ns free-running transient then gives the median slope at the zero crossings of each
   tap pair (P1-N1, P2-N2, P3-N3) and of each preamplifier's output.
2. In the `.noise` deck every input pair's gate of the ring sits on a DC source at its operating
   voltage, so each stage shows its own noise (loads, pair, tail, band devices and the bias lines)
   without the rest of the ring's gain. A copy of the detector on held taps shows the
   preamplifiers' own noise, and the detector on the real taps stays as their load. KLU is off,
   since it breaks `.noise`.

Each stage's differential output noise is integrated from 400 MHz to 1 THz. Its density falls
as 1/f^2 well before 1 THz, and the bench fails when the part beyond, extrapolated along the last
decade, would add more than 1%. Below REF the injection and the FTL follow the wander, and
leaving that part out errs toward a faster FTL, the side that the row limits. The timing error of
one crossing is the rms voltage over the slope there. A period holds two crossings of each of the
three stages, so the period jitter is the root of twice the sum of the three squares, and the
model's random walk over one reference cycle is that times the root of N.

Each preamplifier's output noise is flat to about 100 GHz and falls slowly beyond, since its
outputs carry only the sense amplifiers' gates. A sense amplifier cannot decide that fast, so we
count the noise up to 100 GHz. This is the rough part of the estimate, and it leans toward less
noise and so a faster FTL. The sampler's figure is the worst of the three preamplifiers.

## Results

Transistors for the noise, model with the RTL for the bandwidth. Runs of
`python3 -m benches.model_bench model --corner C` with one deck at a time.

| corner | stage crossing (fs) | period jitter (fs) | ring walk per REF cycle (ps) | sampler (ps) | ftl_bw 1 code (MHz) | ftl_bw 3 codes (MHz) | noise CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 77 to 81 | 194 | 0.78 | 0.35 | 0.28 | 0.31 | 29 |
| ss_hot | 109 to 120 | 277 | 1.11 | 0.64 | 0.14 | 0.16 | 25 |
| ss_cold | 84 to 90 | 211 | 0.84 | 0.36 | 0.19 | 0.29 | 32 |
| ff_cold | 64 to 67 | 161 | 0.64 | 0.24 | 0.33 | 0.42 | 24 |
| ff_hot | 79 to 87 | 201 | 0.81 | 0.44 | 0.29 | 0.32 | 27 |

The row reads 0.16 to 0.42 MHz, worst at ff_cold, inside both the 2 MHz row and the 1 MHz
budget. The ring's random walk comes out larger than the old stand-in at every corner, the
sampler's timing smaller except at ss_hot, and the FTL's bandwidth lower than the 0.38 to
0.53 MHz that the stand-ins gave in CI. At 6.4 GHz a period jitter of 194 fs is 0.12%
of the period. These are estimates from the stages' noise at their crossings, not from an impulse
sensitivity function, and they are not the random jitter row, which the jitter bench will give.

## Tracking shift

The row is taken at the FTL register's tracking shift, 7 after reset. Each step of the shift
doubles the tracking gear's step, and a host may write any shift from 0 to 15. On the fits of the
runs above (`model_bench.py model --parameters build/model/C/model_parameters.json
--tracking-shift K`, model), as the worse of 1 and 3-code steps:

| tracking shift | tt (MHz) | ff_cold (MHz) |
|---|---|---|
| 7 (reset) | 0.31 | 0.42 |
| 8 | 0.56 | 0.82 |
| 9 | 1.28 | 1.47 |
| 10 | 1.99 | |

Shifts up to 8 keep the 1 MHz budget at both corners and up to 9 the 2 MHz row, so the datasheet
should give 8 as the largest shift. At these shifts the noise sets the loop's gain, so the 3-code
step reads the higher bandwidth.
