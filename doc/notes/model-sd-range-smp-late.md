# SD's range can't take SMP 5 ps later at tt

With the FTL's target and SD's start code written from the tt characterisation, the two
alignment cases with SMP's path 5 ps late end with SD on its bottom code and a mean correction of
3.6 to 3.7 ps a pulse, against the 1.5 ps budget, and in the state-1 case the ring goes over to
the other lock state (runs `build/model_cut/preset_tt`, `shift7_tt`, `shift8_tt`).

Cause: SMP already sits 9.7 ps past boundary 2 at SD's middle code (N = 16), so SD starts at 0 and
has no room left for a path that is later still. SD spans 8 ps each way at 1 ps a code.

Fix, in refpulse: make SMP's nominal delay about 10 ps shorter, so that the measured boundary falls
near SD's middle code at tt, and check that SD's range then holds the spread of the corners plus
the 3-sigma sampler offset. Widening SD's range would also do, at the cost of a coarser step or a
fifth bit.
