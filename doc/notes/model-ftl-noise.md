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

Transistors for the noise, model with the RTL for the bandwidth. The noise comes from
`benches.noise.measure_corner` at the band and code that bench model's own run at the corner
chose for N = 16 (run folders `build/noise2/C`), and the bandwidth from `model_bench.py model
--parameters` on that run's fit with these noise figures.

| corner | stage crossing (fs) | period jitter (fs) | ring walk per REF cycle (ps) | sampler (ps) | ftl_bw 1 code (MHz) | ftl_bw 3 codes (MHz) | noise CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 75 to 79 | 188 | 0.75 | 0.35 | 0.35 | 0.40 | 20 |
| ss_hot | 105 to 116 | 268 | 1.07 | 0.64 | 0.35 | 0.21 | 34 |
| ss_cold | 81 to 87 | 204 | 0.82 | 0.36 | 0.43 | 0.34 | 28 |
| ff_cold | 62 to 65 | 156 | 0.63 | 0.24 | 0.42 | 0.50 | 20 |
| ff_hot | 77 to 85 | 196 | 0.78 | 0.44 | 0.34 | 0.40 | 22 |

The row reads 0.35 to 0.50 MHz, worst at ff_cold, inside both the 2 MHz row and the 1 MHz
budget. The ring's random walk comes out larger than the old stand-in at every corner, the
sampler's timing smaller except at ss_hot, and the FTL's bandwidth lower than the 0.38 to
0.53 MHz that the stand-ins gave in CI. At 6.4 GHz a period jitter of 188 fs is 0.12% of the
period. These are estimates from the stages' noise at their crossings, not from an impulse
sensitivity function, and they are not the random jitter row, which the jitter bench will give.

Two things changed after the first full runs of the bench at each corner. In the held ring the
taps had lost the input pairs' gate capacitance, which overstated each stage's noise by about 3%,
so a copy of each pair with its drain on its source now stays on the tap. And at ss_hot the
averaged one-code response ended at 0.45 of the change it needed, and the bench failed the
figure. An integer code that settles up to half a code off its change can do that at a one-code
step. Each response
is now taken against the move that the code made by the end of its steps, and fails outside
0.3 to 1.7 of the change. On the same tt run that reads a little faster than before (0.37 against
0.31 MHz), which is the safe side for the row.

## Tracking shift

The row is taken at the FTL register's tracking shift, 7 after reset. Each step of the shift
doubles the tracking gear's step, and a host may write any shift from 0 to 15. On the first fits
at tt and ff_cold (`model_bench.py model --parameters build/model/C/model_parameters.json
--tracking-shift K`, model, noise before the tap load copies), as the worse of 1 and 3-code steps:

| tracking shift | tt (MHz) | ff_cold (MHz) |
|---|---|---|
| 7 (reset) | 0.37 | 0.50 |
| 8 | 0.71 | 1.00 |
| 9 | 1.40 | 1.73 |
| 10 | 1.99 | |

Shift 7 keeps the 1 MHz budget with margin, 8 reaches it at ff_cold, and up to 9 the 2 MHz row
holds, so the datasheet should give 8 as the largest shift. At these shifts the noise sets the
loop's gain, so the 3-code step mostly reads the higher bandwidth.
