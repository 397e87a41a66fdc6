# LOCK held while the ring slips

A window within one count of its length passes as a sampling error, and while the ring slips
through every phase, early and late stay balanced. A ring off by about 1.3% changes the count by
one in most windows and by two only now and then, so LOCK came and went while the ring slipped
(the model bench's note "LOCK stays high while the ring slips"). Windows share their end samples,
so true sampling errors cannot add up: over a run of windows each within one, the mismatches sum
to -1, 0 or 1. The lock detector now keeps that sum and treats two as a slip, which clears LOCK and
raises LOL, and after a slip or LOL it asks for two windows in a row before LOCK returns. The
lock-detector testbench slips at 1.2 and 0.5 counts a window, and still holds LOCK through 40
windows with random one-count sampling errors.
