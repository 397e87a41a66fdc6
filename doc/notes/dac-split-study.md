# A split DAC that was not taken in

The DAC in `circuits/dac.sp` still spreads about 2.5 LSB (1 sigma) at its unary carries under the
specification's mismatch, so row dac_step is met on nominal devices only (pending row
`dac-step-mismatch`). A split DAC was built and measured beside it, and is kept out of the product
for now because the whole loop got worse with it.

## The design tried

Sixteen cells of 64 LSB. The cells below code[9:6] are on, and the next cell feeds a split of
eight groups of 4, 2, 1 and 1 LSB parts, so every cell carry and every group carry is monotonic by
construction. Only the binary carries inside a group compare different devices, and the split has
64 fins a LSB for them. Each cell that is on reaches IOUT through its own cascode, sized like the
whole split, so its drain sits at the same voltage whether it is on or feeding. A part that is off
dumps its share to VDD through its complement, so the split always divides the whole cell. The
feed and split switches are sram flavour, since lvt switches leaked enough out of the split's
common node to make every cell carry negative at ff_hot (-0.8 LSB). The cascodes and the split
take their gate from their own diode with 10 pF, because a cell that turned on kicked the output
11% high for several nanoseconds when those gates hung off VBD through 5 kohm. The logic drives
93 pins (cell on, cell feeds, parts and their complements).

## What it gave

Ring bench standalone on transistors, 25 seeds of 15 mV over sqrt(fins) on every DAC device:

| corner | worst step over the seeds (%) | steps of zero or less | mean step (%) | bench CPU (min) |
|---|---|---|---|---|
| tt | 0.0205 | 0 | 0.0104 | 4.0 |
| ss_hot | 0.0146 | 0 | 0.0083 | 2.8 |
| ss_cold | 0.0230 | 0 | 0.0100 | 4.6 |
| ff_cold | 0.0276 | 0 | 0.0109 | 5.4 |
| ff_hot | 0.0213 | 0 | 0.0120 | 3.4 |

Row dac_step is met over the seeds at every corner. The whole loop at tt on the old four-bit SD,
with the split DAC, locked and settled in 4 cycles, but ftl_direction fell from 1 to 0, model_match
rose from 3.8 to 23.5% and the spur from -40.8 to -33.7 dBc. Both rows were met before, so the
split DAC can't go in as it stands.

## Cause and next step

Two causes are open and neither was run apart: the split still settles more slowly after a code
step than the old DAC (0.9% mean error over the tuning count against 0.26%), which skews the
model's DAC gain, and that run held SD at the end of the old four-bit range. The next attempt
speeds the split's settling (a smaller hold capacitor on the cascode gates with a stiffer diode)
and runs the loop from the calibrated state with the six-bit SD before the DAC goes in.
