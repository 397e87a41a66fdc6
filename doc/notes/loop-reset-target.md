# From reset registers the loop did not settle onto the stable zero

With every register at reset (FTL target 0, SD 32) the slow corners sample SMP beside tap
boundary 2, a sixth of a period from the boundary that target 0 uses. The acquisition gear then
walked the code away from the curve's stable zero until each pulse corrected 11 to 12 ps of a
13.3 ps peak, or sat in the sextant that target 0 reads as neither early nor late. In the model at
ss_hot, ff_hot and N = 14 to 18 LOCK never rose, and the whole transistor loop from those codes at
ss_hot and ss_cold read -25.7 and -25.0 dBc. The benches had hidden it: bench model wrote each
corner's target and SD start into the registers from the lock bench's own sweep, and bench loop
started from the model's aligned state with the FTL held.

## Cause

The FTL and the lock detector work only when the target boundary sits on SMP at the stable zero,
and nothing in the logic found that boundary. The alignment loop moves SD only in TRACK, which
needs LOCK, which needs early and late samples around the target.

## Fix

A PHASE state between the calibration and ACQUIRE finds the target and SD with injection on and
the code held (the note on the loop logic gives the search). FTL resets to 0x3617, whose target
field 3 hands the target to the logic; WAIT resets to 120 cycles instead of 200, since the search
takes 123 cycles and the slowest start-up measured from a 0 V ramp is 51 ns. ACQUIRE after the
search keeps the found SD as the alignment loop's reference state, so TRACK's coarse step does not
undo it. Bench model now runs every group with every register at reset, and bench loop adds a free
run at the slow corners from the state in which the model's search handed over to ACQUIRE, with
the FTL free, whose spur the row takes.

## Attempts

1. Single reads per probe. In the model with the corners' fitted parameters and every register at
   reset, every corner locked (2.81 to 2.87 us with WAIT at 200), but the mean correction after LOCK
   reached 3.8 ps at ss_hot and 6.7 ps at tt at N = 18: the ring's own jitter (0.7 to 0.9 ps a
   cycle) flipped reads near the boundary, and one noisy read could take the wrong base sextant.
2. The majority of three reads per probe, three drops per probe after drops. The same runs put the
   correction after LOCK within 2.7 ps of zero at every corner and N, and the search then took 123
   cycles, so WAIT came down to 120 cycles to keep the cold start near 2.8 us.

## Runs

Standalone runs on this machine, with the logic of the fix (`signoff sim` one bench at one corner,
and bench model from the corners' fitted parameters of the same session's `signoff sim ... model`
runs):

| run | figures |
|---|---|
| bench model, ss_hot, every register at reset | cold start 2.738 to 2.798 us over N = 14 to 18 (target 2, SD 33 at N = 14), relock 16 cycles, FTL bandwidth 0.67 MHz, align_converged 0 |
| bench model, ss_cold, every register at reset | cold start 2.798 us worst, relock 17 cycles, FTL bandwidth 0.40 MHz, align_converged 1 |
| bench loop, ss_hot, free run of 56 cycles (transistors) | from code 588 and SD 33 with target 2, the code settles into a 589 to 594 dither, early 31 and late 25 over the run (5 and 5 in the last 8 cycles), correction 2.05 ps, spur -36.4 dBc; the bench then asked for a span of 3 codes and gave no spur, so settling is now judged by the median's move |
| bench loop, ss_cold, free run of 40 cycles (transistors) | from code 543 and SD 28 with target 2, the code walks 16 codes down and dithers over 5, early 14 and late 26 over the run (5 and 5 in the last 8 cycles), correction -0.78 ps, spur -41.8 dBc; the step run's held FTL gives -41.2 dBc and ftl_direction 1 |
