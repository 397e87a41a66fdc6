# Second hop after a carry lands off the lock range

A hop estimates the landing code of the next band in the same direction from a step it has already
taken, on the assumption that neighbouring bands step alike. In the logic bench's case
`hop_zone_two_hops` (typical parameter set, N = 16) the loop calibrates in band 15 and hops to 16
on entering TRACK with a step of -618 codes. That step crosses the band code's binary carry, which
the set makes 1% larger than the others. When the next landing was taken from that step, the
drift took the code to the top of band 16 and the second hop loaded 179 where band 17 needs 359,
about 1.25% off and beyond the lock range. LOCK fell for 201 cycles while the acquisition gear
walked the code back, and the ring changed lock state (a 72.3 ps phase step).

The Icarus calibration testbench, whose bands step evenly, landed the second hop within 19 codes
of ideal with LOCK held, so it could not show the fault.

## Fix

The sequencer keeps the last step that crossed no carry of band bit 3 or 4 and no range end, as a
step up, and estimates the next landing from it whenever the hop just taken crossed one. At
calibration the step is seeded from the measured landing code on the side whose hop crosses no
carry: in band 15 the step 14 to 15. Every later hop across no carry replaces it with its own step.

With the fix, `hop_zone_two_hops` passes on the typical set and leaves the list of misses. The
first hop steps -786 codes in the calibration testbench and the second lands at 65 against an
ideal 46.
