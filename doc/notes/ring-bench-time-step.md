# Ring bench: Newton stalled at SMP's falling edge at the ff corners

At ff_cold, and in the -40 C drift run at ff_hot, the ring bench's transients stopped at
1.673 ns with "timestep too small" and the time step down to 2.5e-24 s, on REF's first falling
edge. The node named was a bias node (pgate, degen or VBN, depending on the options), but the
stall came from the detector: with SMP held high the same deck ran through, and with the ring's
next stages left out too. Gear integration, `itl4=100`, a looser `reltol`, a larger `gmin`,
`xmu=0.4` and a 1.5 ps step all stopped at the same edge, while a 1 ps step ran but doubled the
cost. The REF source that feeds the kit inverters for SMP and CKR now has 30 ps edges instead of
20 ps, and the whole 25 ns band sweep at ff_cold runs at 2 ps. The bench still repeats a run at
1.5 ps and then 1 ps if the step collapses, and says so on stderr.
