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
takes 8 steps of 2000 cycles (half the cycles, and more steps to average the code's dither). On
the ss_cold fit of the CI run of 070086c (with the 40-pulse N = 18 curve of `model-n18-relock.md`,
model with the RTL, N = 16) the figure moved as below, and the group's run fell from 25.7 to
15.3 s. The spread between the three shows how much the dither alone moves the figure.

| steps | ftl_bw_mhz |
|---|---|
| 4 of 8000 cycles | 0.398 |
| 4 of 2000 cycles | 0.348 |
| 8 of 2000 cycles | 0.355 |
