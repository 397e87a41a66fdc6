# Loop bench: the read after a dropped pulse against SD

The alignment loop steps SD from the sample taken one reference cycle after a dropped pulse. Its
early or late must change sign across the SD code at which SMP meets the stable zero: early below
it (SMP too early, so SD rises), late above it. The check `python3 -m benches.loop_bench sd` runs
the locked loop twice, at SD two codes below and two above the chosen one, with the FTL free in its
acquisition gear at 2 codes a cycle, and drops the pulses at REF edges 15, 21 and 27 through the
bench wrapper's register schedule (CTRL's injection override for one cycle). The read is the
sample of REF edge c + 2 for a drop written in cycle c, taken at the CKR edge after REF edge c + 3
because the detector retimes on CKR's falling edge. `sd_read_flips` is 1 when every read below is
early and every read above is late.

## First run, tt

`python3 -m benches.loop_bench sd --corner tt --run build/loop/sd_tt --band 14 --code 576 --sd 5
--workers 1` (transistors, the model's band, code and SD at tt from `build/loop/c_tt`), 1230
CPU-seconds for both runs.

| SD | reads | sextants in between |
|---|---|---|
| 3 | early, early, early | 1 and 4 in turn |
| 7 | early, early, early | 1 and 4 in turn |

`sd_read_flips` read 0, but the check did not test what it was meant to. In both runs the ring held
16 and 17 output edges in turn in each reference cycle, so it was locked at 16.5 x REF, with the
lock state changing every cycle (hence sextants 1 and 4 in turn). It ran free at 147.3 ps before
the first REF edge, against 150.8 ps in the step run at the same band and code (`build/loop/c_tt/
loop`), 2.3% faster. The two runs took different circuits: the step run's were copied from the
work tree before the ring's pulse was reworked to keep half of stage 2's tail, the SD check's after
it, so the band, code and SD taken from `build/loop/c_tt` no longer fitted the ring. A probe of the
step run's deck with the SD check's drivers (code pins T8 and L0 to L5 on kit buffers) ran free at
150.84 ps against 150.83 ps, so the drivers are not the cause. The check must be run again with
the model fitted on the same circuits (`make loop-sd` runs the fit first).
