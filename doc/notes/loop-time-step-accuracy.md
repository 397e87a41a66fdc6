# Loop bench: the step run's figures and the time step

The step run holds the FTL at the code that the curve sweep puts on N x REF. The sweep measures
the ring's free-running period at its own maximum step of 3 ps, and the step run used 2 ps. The
simulated ring's frequency depends on the step (trap integration, about 0.05% a picosecond of
step at tt, and 0.14% between 3 ps and 1 ps at ss_hot on the lock deck), so in the step run the
held code no longer sat where a pulse corrects nothing. Each pulse then had to pull the ring back
by the correction c, and that sawtooth, not the pulse's own shape, set most of the spur and the
edge shift.

We ran the step run at tt from the CI run's presets (band 16, SD 0, target 2, FTL held,
transistors, run folders under `build/me/`), once with the bench's code and once with a code that
brings c near zero at each step.

| step | code | c (ps) | spur (dBc) | edge shift (ps) | half-periods (%) | step run CPU (s) |
|---|---|---|---|---|---|---|
| 3 ps | 569 | +1.51 | -40.8 | 0.92 | 48.9, 50.5 | 416 |
| 2 ps | 569 | -0.57 | -43.6 | 1.68 | 48.7, 50.7 | 581 |
| 1 ps | 569 | -1.73 | -37.7 | 2.61 | 48.6, 50.9 | 1055 |
| 3 ps | 564 | +0.70 | -46.4 | 1.19 | 48.8, 50.5 | 422 |
| 2 ps | 571 | -0.45 | -44.4 | 1.58 | 48.7, 50.6 | 579 |
| 1 ps | 578 | +0.75 | -45.9 | 1.26 | 48.8, 50.5 | 1045 |

The 2 ps run at code 569 gave the CI run's figures to the last digit, and so did the same run
started in the other lock state. With c held near zero the three steps agree within 2.5 dB of
spur and 0.4 ps of edge shift, and 3 ps and 1 ps at the same c agree within 0.5 dB and 0.07 ps.
Moving the code by a few codes at one step moves c by about 0.2 ps a code and the spur by up to
10 dB. At ss_hot the bench's code gave a spur of -40.9 dBc at 3 ps, -36.3 at 2 ps and -33.7 at
1 ps (c -0.30, -1.91 and -2.90 ps), and at ss_cold -44.9 dBc at 3 ps against -40.8 at 2 ps.
`.option trtol=1` changed nothing at 2 ps, since the step stays at its limit throughout, and gear
integration moved the frequency by as much as a picosecond of step does.

So the step run now takes the sweep's step, 3 ps, and the held code and the run see the same
ring. This also takes about 30% off the step run's CPU. The spur and correction figures still
depend on how well the sweep's period and the tuning fit place the held code, by about 0.2 ps of
c a code, and the bench prints c beside the spur for that reason. In the product the FTL and the
alignment loop remove c, so a spur figure with c near zero is the one that describes lock.

In the CI run of 82f1e59, the first with this change, the spur was -40.8 dBc at tt, -40.9 at
ss_hot and -44.9 at ss_cold, with c of +1.51, -0.30 and +0.85 ps, and the loop bench took 18.1
to 19.8 CPU-minutes a corner against 25.1 to 26.6 before. At ff_cold the step run still
collapses at 3 ps and repeats at 2 ps, where the bench's own sweep also repeats at 2 ps, so that
corner's figures are those of the earlier CI runs.
