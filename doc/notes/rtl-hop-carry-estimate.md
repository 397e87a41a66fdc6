# Second hop after a carry lands off the lock range

A hop estimates the landing code of the next band in the same direction from the step it has just
taken, on the assumption that neighbouring bands step alike. In the logic bench's case
`hop_zone_two_hops` (typical parameter set, N = 16) the loop calibrates in band 15 and hops to 16
on entering TRACK with a step of -618 codes. That step crosses the band code's binary carry, which
the set makes 1% larger than the others. The drift then takes the code to the top of band 16, and
the second hop loads 179 where band 17 needs 359, about 1.25% off and beyond the lock range. LOCK
falls for 201 cycles while the acquisition gear walks the code back, and the ring changes lock
state (a 72.3 ps phase step). The loop does follow the drift, and no search starts.

The Icarus calibration testbench, whose bands step evenly, lands the second hop within 16 codes of
ideal with LOCK held.

Not fixed. A step across a carry says little about the next one. Two ways out are to measure the
landing codes of two bands on each side at calibration, about 150 cycles a band, so that the
estimate is needed only after the second hop, or to take the next step from the calibration step
on the other side when the step just taken crosses a carry of two or more bits.
