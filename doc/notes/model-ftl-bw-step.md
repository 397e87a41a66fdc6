# FTL bandwidth from a step response that was not one

In the earlier final runs at tt and ss_cold, the averaged response of the code to the 3-code
frequency steps kept rising to 2 to 2.6 times the change it needed, and in the typical set it
wandered below zero, so the area above the response gave no time constant and ftl_bw_mhz was not
printed.

Cause: the alignment loop ran during the steps. Each SD step moves the FTL's balance by about 11
codes, more than the step itself, and with SMP far off the target boundary SD kept stepping the
same way, so the code ramped instead of settling.

Fix: SD is held at the code the alignment loop reached (TRIM[8] cleared, SD written back) for the
steps, and the bandwidth is taken from the time the smoothed response first reaches 1 - 1/e. A
response that ends below 0.1 or beyond 1.5 of its step fails the figure, and one that is still
short of 1 - 1/e at the end gives an upper bound. The unit tests cover a first-order step, a
dithered integer code, ringing, a slow loop, a wrong-way step, a ramp and garbled input.

## Shorter steps

The steps used to last 8000 cycles each, four of them, which made this the longest model run of
the bench. The response reaches 1 - 1/e within about 200 cycles at every corner, so the run now
takes 8 steps of 2000 cycles (half the cycles, and more steps to average the code's dither). The
figures below are the model with the RTL on the fits of the CI run of 070086c; the 4 x 8000 column
is that run's own, the others are `model_bench.py model --parameters` runs of the same files
(`build/a/m_ci_C`, and for ss_cold also the file with the 40-pulse N = 18 curve of
`model-n18-relock.md`, which leaves N = 16 unchanged).

| corner | 4 steps of 8000 cycles | 4 steps of 2000 cycles | 8 steps of 2000 cycles |
|---|---|---|---|
| tt | 0.409 | | 0.423 |
| ss_hot | 1.006 | | 0.610 |
| ss_cold | 0.398 | 0.348 | 0.355 |

The spread is the gear itself. At tracking shift 7 the code moves at most 1/32 code a cycle, so a
3-code step cannot reach 1 - 1/e in under about 60 cycles (1.06 MHz), and whether a step runs at
that slew or is slowed by the code's dither of one or two codes changes from step to step. At
ss_hot the four longer steps happened to run near the slew limit. Every figure is well under the
2 MHz row, but a figure near the row would need many more steps, or a larger step, to be trusted
to better than about 40%. The group's run fell from 25.7 to 15.3 s at ss_cold.
