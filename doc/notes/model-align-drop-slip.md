# A dropped pulse slips the ring when the correction is large

In the model's alignment case (typical set, SMP 5 ps late, sampler offset 3.7 ps on the target
tap), the FTL first holds the ring where the samples balance, which leaves a steady correction c of
about 18 ps a cycle (the ring 0.7% slow). The first pulse that the alignment loop drops leaves the
ring c behind, the next pulse must then correct 2c, beyond the curve's peak of 0.16 T (25 ps),
and the ring slips to the other lock state. LOCK drops and the sequencer acquires again. It happens
every time SMP is far enough off for c to exceed half the curve's peak, so in the typical set from
about 6 ps of SMP error at beta = 1.

Fix, in the logic: start the alignment loop only once c is known to be small, or let the first
steps come from a quicker measure that drops no pulse, and keep SD's reset value near the corners'
mean path delay so that c starts small. The model bench's alignment cases start 5 ps off with the
3-sigma offset, so they show this as a case that ends in the wrong lock state.
