# refpulse: width trim loads

One pulse width cannot stay within 0.2 to 0.3 of the output period for N = 14 to 18 at every
corner, so the line is now five stages and PW[2:0] adds binary loads to stages 1 to 4.

The first trim loads were a capacitor-sized NMOS gate behind an NMOS switch on each line node.
With the switch off, the node between them floats, and the refpulse testbench found no operating
point at tt (gmin and source stepping both failed, with NaN on the kit inverters' nodes). The
loads are now varactors: an NMOS gate on the line node with source and drain on the inverted PW
bit, so no node is ever left floating. With the bit low the channel node sits at VDD and only
overlap remains.

At 40 nm the varactors' off-state share was as large as their switched part (33.5 ps at PW = 0
against 46.5 ps at PW = 7 with 2-fin-line stages). At 100 nm, with 4-fin line stages and units
of 2, 4 and 8 fins per node, the testbench gives 25.8 ps at PW = 0 and 56.0 ps at PW = 7 at tt,
about 4.3 ps a step. Because the replica that makes SMP taps stage 2, it sees half the added
delay, and SMP moves by 2.4 ps from PW = 0 to PW = 7 against the pulse's centre.
