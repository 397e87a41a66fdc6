# Loop bench: FTL direction

The FTL's sign is shown on transistors by one run of the whole loop with the FTL free in its
acquisition gear (a code a cycle). The run starts 0.3% fast of the code where the model says the
loop settles, and the bench's logic wrapper then writes the code 0.3% slow of it (CODE, then one
cycle of the code override), which the FTL holds from REF edge 12. Each side gets its pull-in (6
cycles from the start kick, with the first pulse at REF edge 3, and 2 after the code load) and then 5 counted cycles, in which the code must move at least 3 codes toward the settled
code. The whole move of each side is printed as well (`ftl_move_fast_whole_codes`,
`ftl_move_slow_whole_codes`). Only the codes are read, so the run takes a 3 ps step, and
`--direction-only` runs it without the step run.

REF starts a quarter of the ring's period after the other runs' first edge, so that the first pulse
lands near the phase-transfer curve's stable zero. Why is in `loop-ftl-direction-start.md`.

## Earlier failure

In the calibrated loop the runs at ss_hot and ss_cold read 0: both sides moved the same way. The
FTL balances where the sampler reads early and late equally, and with SD fixed that point missed
the curve's stable zero by the SMP path's error and the sampler's offset, which changes sign with
the lock state. The settled code then lay more than 0.3% from the model's balance.

## Start code and SD

With self-aligned sampling the alignment loop moves SD until SMP sits on the stable zero, and the
FTL follows it to the code where a pulse corrects nothing. The alignment loop needs 16 agreeing
reads a step and reads once in 32 cycles, so it does not move within a transistor run, and the run
starts from the SD and code where it would have settled. The model's settle run does not report
SD yet, so the bench takes SD from the fitted model (the code that puts SMP on the target boundary
at the stable zero, from `smp_delay`, `sd_step_s` and `sd_mid`) and the code where the ring under
injection runs at N x REF on the measured band.

## Two runs at tt with SD at its mid code

At tt, before the curve was measured there (`build/loop/tt1` from code 451 and `build/loop/tt2`
from 530, band 15, SD 8, transistors), the code moved as follows.

| start | lock state (sextant) | read | move |
|---|---|---|---|
| 412 | 3 | early | up |
| 490, after the load from 416 | 0 | early | up to 497 |
| 491, from the start kick | 5 | late | down to 487 |
| 569 | 5 | late | down |

Near 490 the sampler read early in one lock state and late in the other, so with SD at mid code
the FTL's balance sits about 10 codes (2 ps) apart in the two states. This is the state-dependent
offset that the alignment loop removes.
