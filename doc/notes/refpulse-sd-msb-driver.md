# refpulse: SD step into the top bit

The first four-bit trim put its varactors (1, 2, 4 and 8 fins at 100 nm) on the output of a
replica NAND stack, with a 2-fin inverter holding the channel node of every bit. On the fast
design deck at tt (10 fF on INJ in place of the ring) it stepped SMP by about 1.4 ps a code, but
only 0.56 ps from code 7 to code 8, so the top bit was worth some 7.4 units where it should be 8.
Everything else on the node scales with the fins, so the likely cause is the top bit's own channel
node. The 8-fin varactor's channel charge flows through a driver sized for one fin while
`replica_bar` falls, the node lifts, and the gate sees less of its swing.

The bit drivers now scale with their loads (2, 2, 4 and 8 fins). With the smaller units of the
next trial, and in the design as it stands, the step from code 7 to 8 is in line with its
neighbours at every corner (see the SD trim note). The drivers and the unit size changed together
in that trial, so the fix is not separated from the unit size. The drivers are static, so their
size costs only leakage.
