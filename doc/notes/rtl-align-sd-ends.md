# SD's ends outside the lock range in the model

SMP samples the ring at the pulse's centre, after part of the correction, so a step of SMP moves
the lock point by more than a step: twice at a curve slope of 1, and 1.7 to 3.8 times in runs of
the model with the RTL on the logic bench's typical set. With the model's 1 ps SD step, SD 0 asks
the FTL for more correction than the curve's peak. The acquisition gear then drives the correction
to about -26 ps and LOCK never holds (case `alignment_from_either_end`). From SD 15 the correction
is about 15 ps, and a dropped pulse leaves the ring that far off, which at times carries it across
the unstable zero, so LOCK fell for 96 cycles while SD walked down. The loop settled at SD 8 with
-2.2 ps left, because one step moves the correction by more than the 1.5 ps budget.

With 0.3 ps steps and SMP's path 2.2 ps longer (case `alignment_fine_step`), both ends lock and SD
settles from either end within three codes of the same value, with the correction inside the
budget and LOCK high throughout.

The logic is not at fault, but the SD step and range in refpulse have to follow the measured curve:
a step of about a quarter of the 1.5 ps budget divided by that amplification, and a range whose
ends keep the correction within about half the lock range, so that a dropped pulse cannot carry
the ring across the unstable zero.
