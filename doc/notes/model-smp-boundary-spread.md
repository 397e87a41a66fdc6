# SMP near the middle between two tap boundaries

Once the bench named the FTL's target from the measured boundary, the boundary it named changed
from run to run of the same blocks. SMP's distance past tap boundary 2 at SD's middle code, from
the lock bench's sweeps inside bench model:

| corner | run (`build/`) | N = 14 | N = 16 | N = 18 |
|---|---|---|---|---|
| tt | `model_helper/final_tt` | 10.8 | 9.7 | 5.6 |
| tt | `model_cut/tt` | 18.8 | 6.2 | 5.4 |
| tt | `model_cut/tt_3` | 18.5 | 16.9 | 7.3 |
| ss_hot | `model_cut/ss_hot` | 18.7 | 8.9 | 5.3 |
| ss_hot | `model_cut/ss_hot_3` | 11.1 | 19.7 | 5.6 |

A sixth of the period is 29.8 ps at N = 14 and 26.0 ps at N = 16, so the middle between boundaries
2 and 3 lies at 14.9 and 13.0 ps. At N = 14 and 16 the figure moves by up to 10 ps between runs
and falls on either side of the middle, so the target flips between 2 and 0 and SD's start code
between 0 and 15. The runs differ only in the tuning run's step (2 ps in `tt`, 3 ps in `tt_3`),
which moved the sweep's code by 9 codes (0.08%) and with it the pulses' phases on the ring.

Cause: not found yet. The lock bench's SMP figure rests on 14 pulses a curve and the decision lag
taken from them, and these runs show that it does not repeat to better than about 10 ps when the
pulses land elsewhere. N = 18 repeats within 2 ps.

Fix: refpulse should place SMP's nominal delay close to one boundary, not 13 to 15 ps from both,
so that the spread can't flip the target, and SD's range must then hold the spread. The lock
bench's SMP figure needs a repeat check (the same curve swept with other pulse phases) before a
host can take the target from it.
