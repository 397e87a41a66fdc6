# Model's sampler counted half the pulse twice

With the blocks measured at ss_cold (bench `model`, N = 18's own curve), no cold start at N = 18
locked: the calibration left the ring 0.04% from 18 x REF, injection pulled it in at once, and then
the acquisition gear raised the code by one a cycle for 4,000 cycles while the ring slipped. Turning
the alignment loop off changed nothing.

Cause, in the model: SMP was taken at the pulse's centre, which sees the ring's phase before the
pulse plus half the correction, and the measured `smp_delay` was added to that. The lock bench
measures that delay from where the sense amplifiers' decisions flip against the ring's phase
before the pulse, so the part of the pulse ahead of SMP was counted twice. Away from the stable
zero the N = 18 curve is as steep as 2, so half its correction cancelled the ring's own phase at
the sampler, the samples stayed on one side of the boundary whatever the code, and the gear never
turned.

Fix: with a measured curve the model's sampler counts `smp_delay` from the phase before the pulse.
The typical set's parametric curve keeps the pulse's centre. The cold starts at N = 18 then lock
in 2.49 us.
