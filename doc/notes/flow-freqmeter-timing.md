# Frequency meter missed 400 MHz at the slow corner

The first pass of the logic through the flow stopped with 16 endpoints failing setup at the slow
library, all of them bits of the frequency meter's `error` (about -1.14 ns after floorplan repair,
RVT cells, 5% derate). The whole calculation ran in the one cycle between the end of the window
and `done`: the product 6 N C, the division by 3 as a multiplication by 683, then the scaling by
384 and the saturation. The slow library has no adder faster than a ripple of full adders, so the
chain came to about 3.6 ns against 2.5 ns.

We first registered `coarse` and let `done` come one or two cycles later. Both versions broke
cases of the Icarus calibration test (the narrow-DAC landing code and the hop-zone landing), since
a later `done` moves every following measurement against the ring model's phase, and those cases
sit within one count of the meter's resolution. We kept the meter's timing exactly instead. The
product 6 N C less the running sum is now registered on the window's last cycle (`partial_q`),
and the last cycle's advance, which is still held in `expected`, is taken off on the next. `count`,
`error` and `done` come on the same cycles as before, and every Icarus test passes unchanged.

With RVT cells alone the registered half still missed by about 90 ps after clock tree synthesis
(the sextant decode feeding the sum), and the second half by about 70 ps once the subtraction moved
there. The flow now may use LVT cells as well (`ASAP7_USE_VT = RVT LVT`), and the repair closes
both halves.
