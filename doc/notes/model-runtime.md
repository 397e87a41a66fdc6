# Where the model runs' CPU goes

The model half of bench `model` runs five cocotb groups on Icarus, two at a time. In the CI run of
070086c they took 108.8 to 117.7 CPU-seconds of the bench's 777 to 812 at tt, ss_hot and ss_cold
(`cpu_model_s`), about 14%. The transistor half took the rest: the curve sweeps 356 to 377 s, the
start-up ramp 182 to 188 s, tuning 80 to 104 s and the drift runs 22 to 58 s.

| group | cycles | seconds (ff_hot fit with the 40-pulse N = 18 curve, `build/a/m_ffh_dense`) |
|---|---|---|
| drift both ways | about 48,000 | 46.7 |
| alignment, 4 cases | about 28,000 | 27.5 |
| settle and FTL bandwidth (8 steps of 2000 cycles) | about 18,000 | 17.0 |
| relock, 36 returns at N = 14, 16, 18 | about 14,000 | 14.4 |
| cold start, N = 14..18, both start states | about 11,000 | 7.2 |

Each of these is one vvp process with cocotb's Python inside it. Profiled on the relock group
(tt, N = 16), Python took 5.5 of the 7.9 CPU-seconds, and half of that was reading the logic's
outputs through cocotb handles, ten of them twice a cycle. The cycle now reads only INJ_EN and SD
before the edge, since nothing else is used there. The records came out identical, and at tt the
model half fell from 91.0 to 72.4 CPU-seconds (`build/a/m_ci_tt` and `build/a/m_ci_tt_read`);
the logic bench fell from 89 to 65.

The FTL bandwidth steps were cut from 4 of 8000 cycles to 8 of 2000 (`model-ftl-bw-step.md`).
The drift legs are now the longest group. They ramp at a quarter of the slew of tracking shift
10, so shift 11 at the same fraction would halve them, at the cost of a coarser dither while the
hops are judged. That has not been tried.
