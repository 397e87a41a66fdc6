# Loop bench: CPU time a corner

The loop bench fits the model at the corner and then makes two transistor runs of the whole loop
deck (`benches/loop.sp`), where the calibrated loop made three. Its budget is 18 CPU-minutes a
corner, fit included.

| part | what it runs | simulated |
|---|---|---|
| fit | the lock bench's tuning runs and phase-transfer sweep at N = 16, the model's settle run | two short tuning decks and one sweep |
| step run | pull-in (4 cycles), a REF step of T/4 with 14 cycles after it (settle, and the settled window for spur, c, edge shift, power and half-periods), +T/8 and -T/8 with 5 cycles each, FTL held, 2 ps step | 28 cycles, 72.5 ns |
| direction run | from 0.3% fast with the FTL free, then a code load to 0.3% slow, 3 ps step | 19 cycles, 50 ns |
| model steps | the model's +T/8 and -T/8 runs from the transistors' state (cocotb and Icarus) | seconds |

## What was cut

- One run shows both FTL signs. A bench-only wrapper of the logic (`benches/loop_cosim.sv`) takes
  register writes at fixed CKR cycles from `loop_schedule.svh` in the run folder, and the
  direction run loads the second start code with them.
- The T/4 step's tail is the settled window, and the +-T/8 steps follow it in the same run.
- Logic outputs that can't move during a run go through a kit buffer's output resistance (BUFx2
  at tt: 1.4k pulling up, 1.0k pulling down, so 1.2k) instead of the cell. Band, NSEL and PW hold
  in every run. With the FTL held, the 21 code pins hold too, and SD holds in every run because
  the alignment loop does not move it within one. In the direction run only the code pins that
  the run's range of codes can flip get buffers (`drivers.inc`, written for each run).
- The direction run reads only codes and takes a 3 ps step.

## Measured

All runs are standalone at one corner (`python3 -m benches.loop_bench loop --corner C --run
build/loop/...`) under `/usr/bin/time`, on a machine whose load average stayed between 7 and 10
on 8 cores from other simulations throughout, so the times are high against a quiet machine (the
calibrated loop's bench read 25.4 to 28.0 minutes quiet against 44 to 55 loaded). CPU seconds:

| run folder | deck | fit | step run | direction run | bench total |
|---|---|---|---|---|---|
| tt1 | first layout: 31-cycle step run, code and SD on buffers | 204 | 1128 | 535 | 1867 (31.1 min) |
| tt2 | step run as now, code and SD held on resistors, direction run with all code pins buffered, no fit | | 659 | 451 | |
| c_tt | as now | 212 | 744 | 456 | 1417 (23.6 min) |
| c_ss_cold | as now | 210 | 749 | 476 | 1440 (24.0 min) |
| c_ss_hot | as now, the fit's tuning deck repeated with a stronger shunt, the direction run from 0 V | 299 | 823 | 415 | 1564 (26.1 min) |
| c_ff_cold | as now, the fit's sweep and the direction run both repeated at 2 ps after the 3 ps step collapsed | 311 | 766 | 715 | 1799 (30.0 min) |
| c_ff_hot | as now | 272 | 820 | 442 | 1538 (25.6 min) |
| h_tt | as now, the two runs in parallel, circuits of bcb2fe0 | 190 | 600 | 358 | 1153 (19.2 min) |

Held code and SD pins on resistors took the step run from 14.1 to 9.1 and 10.3 s a simulated
nanosecond (tt2, c_tt). The direction run at 3 ps ran at 9.0 to 10.7 s a nanosecond whether 21 code
pins (tt1, tt2) or 7 (c_tt) had buffers, so there the cells' share hides in the load's spread, and
its 3 ps step gained little against the step run's 2 ps.

The split at tt is 15% fit, 52% step run and 32% direction run. Measured under load, the bench
took 23.6 to 30.0 CPU-minutes a corner, above the 18 minutes budgeted, and ff_cold reached the
30-minute ceiling because its 3 ps direction run collapsed and was repeated at 2 ps. At the other
corners the 3 ps step saved about a minute against the step run's rate at 2 ps, so over the five
corners the two steps come out about even. The next cuts, in order of yield: the direction counted
over 4 cycles a side (3 cycles less), and the step run's pull-in at 3 cycles. A
quiet-machine measurement of the bench is still to be made.
