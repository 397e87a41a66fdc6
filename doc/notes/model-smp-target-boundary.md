# SMP on tap boundary 2 while the FTL aims at boundary 0

In the final model bench runs at tt and ss_cold, the lock bench's sweeps put SMP (at SD = 8) 5.6 to
10.9 ps past tap boundary 2 at the curve's stable zero, at every N. The logic's FTL aims at
boundaries 0 and 3, about 16 ps further on, and SD spans only 8 ps each way at 1 ps a code. Every
alignment case then ends with SD at 15 and the pulses correcting 8 to 13 ps a cycle. In the same
runs the relock at N = 18 failed at 6 to 14 of 34 return phases and the tracking gear's step
response overshot, which the earlier runs with SMP near boundary 3 did not show. An hour earlier the lock bench's decision analysis put SMP within 3.5 ps of boundary 3
at N = 16, so the move comes from the change in how the sense amplifiers' lag is taken.

Fix: once the lock bench's SMP figure is settled, either set the FTL's target field to the boundary
that `smp_boundary_nN` names (2 here), or move SMP's nominal delay so that boundary 3 sits near SD's
middle code, with SD's range holding the corners' spread plus the 3-sigma sampler offset.
