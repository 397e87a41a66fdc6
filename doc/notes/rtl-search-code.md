# Calibrated codes all in the upper half of the DAC

The first band search ran at code 512. It keeps the slowest band that is still faster than
N x REF, so the code that then puts the ring on target always lay above 512: 731 to 957 for
N = 14 to 18 in the calibration testbench. Drift toward a faster ring had only a few hundred codes
before a hop, and drift the other way had most of the DAC. The search now runs at a search code in
CAL[15:12], 320 by default (five times 64), and the same cases calibrate between 575 and 821. A
32-cycle count that reads the band above as not faster can still leave the code high. The best
value follows the band step in codes of the transistor DAC, which sets how far above the search
code the result can land.
