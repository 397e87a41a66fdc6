# refpulse: INJ short of full swing

The INJ driver was first sized at 12 fins for the ring's two 96-fin injection switches. When the
switches grew to 160 fins each, the same driver gave a 38 ps pulse that peaked at 0.63 V, 90% of
the supply, with 14 ps edges. The switches then close late and open early, which narrows the
injected current pulse further than INJ's width suggests. The driver is now 24 fins, the pulse
gate 8 fins a stack device, and the replica driver and its dummy load were scaled and resized so
that the replica edge still matches INJ's. INJ now peaks at 99.5% of the supply with 9.4 ps
edges, and the testbench prints the peak as `inj_swing`.
