# Long hop chains outrun the estimated step

A landing estimated from an earlier step keeps that step's size along a chain of hops in one
direction. The band capacitors add a fixed load, so the ring's period grows by about the same
amount from band to band, and at N x REF the code step that a band needs goes about as the inverse
square of the band's period. On the typical set of the logic bench (bands 3.4% apart) the step is
446 codes from band 16 to 17 and 243 from 27 to 28.

Bench model's range drift (N = 16, the ring's frequency ramped until the range changes) shows it on
the parameters that bench model fitted at ff_cold with rfac and cfac 1.2 (`signoff sim
signoff/naplock.toml model --corner ff_cold --at rfac=1.2 --at cfac=1.2`, model). The loop
calibrates in range 0, band 6, and the ring speeds up by 60% until the loop hops into range 1.
The first 19 hops hold LOCK, each landing 275 codes below the code left behind. From band 25 on,
each hop drops LOCK for 192 to 262 cycles, 1510 in all, and the hop across the range end (range 0
band 31 to range 1 band 23) is one of these, no worse than the four before it.

On the logic bench's typical set, whose bands are 3.4% apart, the step changes faster. From band
15 of range 2 the ring slows, the first five hops hold LOCK, from band 10 on each drops it for 186
to 254 cycles, and below band 7 the acquisition gear gives up and a new search starts before the
range end is reached (bench model with `--parameters tests/cases/model_typical.json`, model).

Not fixed. The same run's drift over the temperature range (27.7% from -40 to 125 C) took 10 hops
cooling and 9 heating with LOCK held, so the chain fails only beyond the drift the ring has. A step measured after each hop, from where the FTL settles in the new band,
would follow the change.
