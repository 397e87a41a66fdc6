# refpulse: SD range short at the slow corners

With code 8 placed on the estimated stable zero at tt, the zero at ss_hot and ss_cold falls near
code 12.5, and code 15 reaches only about 1.5 ps past it. The 3-sigma sampler offset at ss_cold is
3.7 to 4.9 ps, so a sampler that needs SMP later than the zero by more than 1.5 ps parks the
alignment loop at code 15 and leaves the FTL short of the zero.

The cause is that the stable zero, measured from REF, lies later at the slow corners by more than
the SMP path slows down. From tt to ss_hot the zero moves 16.6 ps later and SMP at code 8 only
13.3 ps (6.7 and 3.8 ps at ss_cold). With the largest step held under 1 ps at ff_hot, fifteen
steps span only 9.9 to 11.9 ps, so the trim can't absorb about 3 ps of path error and the
offset of either sign as well.

The fix is not made yet, for two reasons. The zero estimates come from the ring before the change
that keeps half of stage 2's tail, which moved INJ's centre 2.9 ps later at tt, so the lock bench
has to place the zero again first. And the cure depends on where it lands. A later zero at every
corner asks for a later fixed part (a fixed varactor on `replica_bar`), which is cheap. A zero
that still moves more than the path over corners asks for SMP to track it, for instance by a
path stage that slows with the corners as the ring's injection does, or for a trim with a wider
span and finer steps than four bits allow.
