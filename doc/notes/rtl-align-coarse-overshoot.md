# Coarse SD step overshoots near the curve's peak

With a coarse scale of 12 the alignment loop's first step on the logic bench's typical set took
SD from 32 to 59 when SMP started 6 ps early, where about 10 codes were needed. The FTL then
followed SD for five thousand cycles with a correction of up to -27 ps, close to the curve's peak
(model with the RTL, bench model's alignment case at N = 16 on the typical set, no sampler offset).

The cause is the curve's shape. The estimate takes the correction as linear in SMP's error with
the slope at the stable zero, but an SMP that far off locks the ring near the peak, where the
correction is much larger than the slope predicts, so the step comes out too long. The FTL held
the ring at -29 ps before the step, about 2.4 times the straight line.

We set the scale's reset value to 6, below the value that the slope at the zero gives at every
corner, and let the loop repeat the coarse step while the estimate stays above the drop limit.
From the same start SD now settles at 45 to 46 with a mean correction of 0.04 ps over the last
4,096 cycles, and no pulse is dropped until the estimate is below the limit.
