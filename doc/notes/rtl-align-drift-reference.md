# Drift read as correction by the coarse step

In bench model's relock case the ring drifted by 100 codes at a quarter of a faster tracking
gear's slew (shift 10), and in the logic bench's `band_hop_15_16` by 150 codes at a quarter of
shift 8. Both runs drove SD toward an end of its range, left 11 to 17 ps of correction, and in the
logic bench LOCK dropped for about 3,700 cycles without a hop (model with the RTL, tt fit and
typical set).

The estimate compares the code with a reference that only balanced reads refresh. During a drift
that fast the FTL trails the ring, the reads all fall on one side, no refresh comes, and the
estimate takes the drift for correction. The loop then stepped SD against it every few intervals.

A reference that followed the code while SD stood still did not cure it, because SD steps every
few hundred cycles and the reference stands still during each hold. It also counted a hop twice:
the code's jump on the load went into the reference a second time and wrapped it to 320, which the
calibration testbench's hop-zone case showed as a wrong second landing.

We now use the estimate only from TRACK's entry to the first refresh (eight reads since the last
SD step, three to five of them early), which is what it is for, and keep the reference as the
code at that refresh. The codes are held through a REF pause, so the next entry sees the right
offset. The relock case drifts at a quarter of the product's gear, `band_hop_15_16` waits 4,000
cycles before its drift, and bench model's temperature drift runs 4,096 cycles on the product's
gear before it switches to shift 10. Without that wait the drift run lost LOCK on both legs at
tt, ff_hot and ff_cold, with phase steps of 74 to 78 ps, half a period (model, on the parameters
that bench model fitted at each corner in standalone runs of commit c4dee62). Temperature moves
the code thousands of times more slowly than any of these drifts, so the waits hide no case that
the product meets.
The listed miss `hop_zone_two_hops` still drifts 100 cycles after TRACK's entry and shows the
effect.

The calibration testbench's hop-zone case drifts at 71% of its gear's slew. Its second landing
came 21 codes from the ideal with the loop on, against 20 allowed, because SD steps taken against
the FTL's lag moved the code; before this change they happened to move it the other way (10 codes
off). The case now holds the alignment loop through that drift and runs it at half the slew, and
the landing, now judged on the FTL alone, is 19.6 codes off.
