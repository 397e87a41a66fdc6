# Start-up: the DAC bias took 80 ns to charge

In the first supply-ramp runs with the replica-fed DAC reference, VBD was the last bias output to
settle by far. At ss_hot it reached 1% of its operating point 82 ns after the start of a 20 ns
ramp, and at ss_cold it was still 2.4% low at 70 ns, so the ring's frequency had not settled by the
end of the record. VBD is a 44-fin diode fed by about 2.3 uA, and it carries its 200 fF decoupling
and the gates of every DAC cell, about 2000 fins at 200 nm, so it charges at a fixed slew.
A 2-fin NMOS follower from VDD to VBD (Nsu4), gated by the start-up node, now lifts VBD
while the core is starting. It lands within 12% of the operating point (below it cold, above it at
ss_hot), and the diode takes it the rest of the way once the start-up node falls. In runs of the bias
and DAC alone from the same ramp (the ring's tail gates as capacitors), VBD is within 1% by 32 to
47 ns at every corner instead of 42 to 82 ns.
In operation the start-up node sits between 0.5 and 15 mV, so the follower's gate is at least
0.16 V below its source. Operating points of the bias with and without Nsu4 differ by at most
0.04 mV on VBD (0.02%) at any corner.

The DAC bias was later fed with 41 uA into a 1008-fin diode, which settles VBD by itself. In the
same bias and DAC runs with that netlist, VBD is within 1% 19 to 31 ns after the start of the ramp
with or without Nsu4, which now gains at most 1.3 ns (at ss_cold). Nsu4 is still in the netlist
(the start-up runs were made with it), and it can go if the DAC bias keeps its present current.
