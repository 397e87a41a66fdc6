# Output buffer: CKP's duty fell to 47.5% at ss_hot

Driven by the ring itself on its fastest band, CKP's duty was 47.45% at ss_hot, 48.8% at ss_cold
and 49.1% at tt, against 50.1% at ff_cold. The same figures came from a sine pair at the ring's
swing, so the buffer made the error, not the tap waveform. Probing each stage at ss_hot showed the
input inverter at 49.8%, the gain stage and predriver within a point of 50%, and the output driver
taking 1.9 points off, since with equal fins its PMOS pulls up more slowly than its NMOS pulls down.
A stronger cross-coupling of the gain stage (2 fins) moved nothing. The output PMOS now has 23
fins against 20 for the NMOS. With a sine pair at each corner's tap swing the duty is 49.5 to 50.8%
at the fastest band and 49.8 to 50.8% at 6.4 GHz, against 47.5 to 50.1% and 48.3 to 50.1% before.
