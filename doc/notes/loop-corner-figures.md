# Loop bench: figures at the five corners

Standalone runs of the loop bench, one per corner (`python3 -m benches.loop_bench loop --corner C
--run build/loop/c_C --workers 1`), transistors throughout, on the work tree from commit 2af449f
on, whose circuits held uncommitted edits of other blocks during the runs. SD and code come from
the fitted model. The model's settle run
reports no SD yet, so SD is where the fitted model puts SMP on the target boundary at the stable
zero, and the code is the measured tuning's code for N x REF (the measured curve carries the
injection's own shift).

| figure | budget or row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| band, code, SD at start | | 14, 576, 5 | 16, 536, 14 | 15, 544, 7 | 7, 433, 9 | 18, 480, 14 |
| locked (settled window, 8 cycles) | 1 | 1 | 1 | 1 | 1 | 1 |
| settle after T/4 (cycles) | 12, row 20 | 2 | 3 | 2 | 3 | 2 |
| power (mW) | row 7 | 1.47 | 1.09 | 1.04 | 1.94 | 2.15 |
| spur, worse edge (dBc) | row -35 at ss | -27.8 | -29.6 | -25.0 | -26.4 | -40.9 |
| correction c (ps) | 1.5 | -6.0 | -5.0 | -8.7 | -7.2 | -1.2 |
| edge shift (ps) | 3 | 4.8 | 4.5 | 6.5 | 5.6 | 2.1 |
| half-periods (%) | 45 to 55 | 48.9 to 55.3 | 48.9 to 52.5 | 49.6 to 54.0 | 49.5 to 53.9 | 48.9 to 51.9 |
| ftl_direction | 1 | 0 | 1 | 0 | 0 | 1 |
| model_error_pct | row 20 | 56.9 | 58.7 | 32.6 | 32.2 | 59.7 |

c is negative at every corner, so the ring between pulses runs fast and each pulse holds it back.
The start code therefore lies 0.05% (ff_hot) to 0.35% (ss_cold) fast of the code at which c
vanishes, and where that exceeds about 0.2% the slow start of the direction run (0.3% above the
start code) still lies on the fast side of the FTL's balance and climbs (tt, ss_cold, ff_cold). c and the spur follow from the start
code, since the FTL is held in the step run and the alignment loop does not move within it.

model_error_pct at tt, ss_cold and ff_cold is the model rerun on each run's transistor record with
the 12-cycle lead (the bench's own printout in those runs used a 3-cycle lead, before the model had
locked). The model answers each +-T/8 step the way the transistors answer the other one
(`loop-model-step-sign.md`).

The runs did not all see the same circuits, because other blocks changed in the work tree while
they ran. tt and ss_cold took the ring from before its pulse kept half of stage 2's tail (DR34),
ff_cold that ring with the reworked refpulse (four-bit SD on the replica's output), and ss_hot and ff_hot the circuits of commit bcb2fe0 (the reworked
ring and refpulse). The hot corners are the ones to read for the present design.

A last run at tt on the circuits of commit bcb2fe0 (`--run build/loop/h_tt --workers 2`,
transistors, band 16, code 539, SD 15) gave: locked 1, settle 1 cycle, 1.50 mW, spur -26.0 dBc,
c -7.6 ps, edge shift 6.9 ps, half-periods 48.6 to 52.9%, ftl_direction 0 (fast start 2 codes
toward in 5 cycles, slow start 5), model_error_pct 39.1 (+T/8 27.8, -T/8 39.1).
