# Loop bench: FTL direction runs

The two direction runs start the whole transistor loop 0.3% fast and 0.3% slow of the code where
the model's FTL settles, with the FTL free in its acquisition gear (a code a cycle), and must move
the code toward that settled code. The settled code comes from the model's balance point, where
SMP's decision falls on the target tap boundary in lock.

## Failure

In the runs of the previous loop, both runs at tt and ss_cold raised the code, so one of them
always moved away. Two causes were found.

- The model placed the sampler on the taps at SMP's edge, while the sense amplifiers decide 2 to
  3 ps later (lock-smp-decision.md). The predicted balance was 0.06 to 0.13% too fast.
- The runs lasted 7 cycles and counted the move from the first cycle. For the first three or four
  the injection is still pulling the ring in from its start-up phase, the samples read the pull-in,
  and the acquisition gear follows them a code a cycle whatever the frequency error.

## Fix

The model now takes `smp_delay` from the decisions. The runs last 11 cycles, and the move is
counted from the end of the 4 lock cycles, so 7 cycles in lock decide it (3 codes toward the
settled code from each side). The whole run's move is printed as well
(`ftl_move_fast_whole_codes`, `ftl_move_slow_whole_codes`).

## Result

Standalone loop runs (`model/naplock_bench.py loop --corner C`, transistors), codes toward the
settled code in lock and over the whole run:

| corner | balance (model) | fast start | slow start | ftl_direction |
|---|---|---|---|---|
| tt | -0.100% | 5 (7) | 7 (5) | 1 |
| ss_cold | -0.111% | 6 (7) | -5 (-7) | 0 |

At tt both runs now move toward the settled code over the whole run too, so the pull-in was not
what hid the direction there. At ss_cold the slow run still climbs, which puts the transistors'
balance more than 0.3% slower than the model's. The lag's bracket at ss_cold is 0.9 to 3.4 ps,
and even its far end moves the balance by only about 0.1%, so something else shifts the balance at
ss_cold. This is open.
