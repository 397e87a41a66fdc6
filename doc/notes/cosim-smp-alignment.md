# Behavioural loop: SMP at the pulse's centre is not at the locked crossing

With SMP at the centre of INJ, the FTL drove a slow ring further down instead of up, and a fast
ring past the right code until its free-running frequency sat 0.57% low. The pull acts during the
whole pulse, so in lock the first half of the pulse moves the ring's phase ahead by about 9 ps
before the centre, and the sampler reads early at the true lock point. The loop then settles where
the sampled crossing lands on SMP, which takes a frequency error to hold. From the stand-in's
equations the locked P1 crossing lies 7.4 ps ahead of the pulse's centre, and the refpulse
stand-in now raises SMP there. The fast and slow cases then end within 0.013% of 16 x REF. The
transistor ring will have an offset of the same kind, whose size depends on how far it moves
during the pulse, so SMP's trim should be set from the locked crossing and not from the pulse.
