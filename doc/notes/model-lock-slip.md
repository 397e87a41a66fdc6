# LOCK stayed high while the ring slipped

The logic bench's `slip_beyond_lock_range` case locks at N = 16 and then makes the ring faster by
1.3 times the curve's fast-side lock range (1.3% in the typical set). The ring slips through the
whole period. With the first lock detector, LOCK was still high in 384 of the next 1000 cycles
(model with the RTL), and an early version of the band hop case kept LOCK high for about 3700
cycles after a hop left the ring 1.4% slow.

Cause: a slip changes the DIV count in one window by one, which the detector accepted as a
sampling error, and early and late stay balanced while the phase walks through the period. The
fix is in the logic: the detector sums the mismatches of successive windows, since a sampling
error alternates in sign and a slip does not, and a sum of two clears LOCK. The case passes with
it, and `div_sampling_errors` still holds LOCK through one-count errors in one cycle of ten.
