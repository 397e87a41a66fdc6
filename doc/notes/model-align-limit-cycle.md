# Alignment loop and FTL in a slow limit cycle

With the logic's alignment loop in the model (typical set, product registers: FTL tracking shift 4,
alignment every 32nd cycle with 16 agreeing reads a step), SD does not settle. From SMP 5 ps late
or early at SD's middle code, with sampler offsets of +-3.7 ps, SD swings over 4 to 6 codes and
the pulses' mean correction c over 1024 cycles swings by +-3 to +-6 ps, with a period of about
24,000 cycles (60 us). Setting the alignment period to 127 cycles changes the period of the swing
but not its size. With the FTL's tracking shift raised to 8, SD settles within two neighbouring
codes.

Cause: one SD code moves the FTL's balance point by about 2 ps of c (the sampler sees the ring
halfway through the pulse, so with beta = 1 a sampling point moved by d is balanced by c = 2d),
which at 70 ppm a code is about 11 codes. The tracking gear slews 1/256 code a cycle, so it needs
about 2,800 cycles to follow one SD step, and the samples stay close enough to the boundary for
the jitter to give both early and late within every 31 cycles. The read after a dropped pulse then
carries the FTL's lag, which has the sign of the last SD step, and the alignment loop steps again
the same way.

Fix, in the logic: let an SD step wait until the FTL has followed the previous one, for example by
holding the votes until the tracking gear has reversed direction a few times, or by making the
alignment loop's step interval longer than the FTL's settling for one code (about 3,000 cycles at
shift 4 in the typical set). The model bench prints `align_c_ps` and `align_converged` for this.
