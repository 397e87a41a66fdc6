# Long hop chains outrun the estimated step

A landing estimated from an earlier step keeps that step's size along a chain of hops in one
direction. The band capacitors add a fixed load, so the ring's period grows by about the same
amount from band to band, and at N x REF the code step that a band needs goes about as the inverse
square of the band's period. On the typical set (bands 3.4% apart) the step is 446 codes from band
16 to 17 and 243 from 27 to 28, while every landing of the chain below takes the 471 codes measured
from 14 to 15 at calibration.

The model bench's range drift on the typical set (`python3 -m benches.model_bench model --parameters
tests/cases/model_typical.json`, model) calibrates in band 15 of range 2 and slows the ring by
57.8% until it crosses into range 3. The hops from 16 to 26 hold LOCK. From the hop 26 to 27 on,
each landing misses by more than the lock range and LOCK drops for 176 to 292 cycles a hop, 811
cycles in all, with a 78 ps phase step. The hop across the range end (range 2 band 31 to range 3
band 10) is one of these, no worse than the hops before it.

Not fixed. On the ring the bands are 1.1 to 2% apart, so the step changes by 2 to 4% from band to
band instead of 7%, and the drift over temperature spans at most about ten bands. A step measured
after each hop, from where the FTL settles in the new band, would follow the change.
