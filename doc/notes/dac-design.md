# Fine-tuning DAC

The DAC sinks current from the stage 3 tail node (IDAC) of the ring. It has 15 unary cells of
64 LSB for the four MSBs (T0..T14, thermometer) and six binary cells of 1 to 32 LSB (L0..L5). Each
cell is an NMOS current source on VBD (nmos_lvt, 200 nm) with an NMOS switch (20 nm) to IOUT.
One LSB is two fins at the density of the bias diode, so a unary cell has 128 fins and the whole
array 2046.

## Ports

| port | use |
|---|---|
| VDD, VSS | supply (VDD is not used by the cells) |
| VBD | gate of every current source, from the bias block |
| T0..T14 | unary cells, thermometer code of the four MSBs |
| L0..L5 | binary cells of 1, 2, 4, 8, 16 and 32 LSB |
| IOUT | output, tied to the ring's IDAC |

The switches are 1 fin for the small cells, 2 fins for L5 and 4 fins for the unary cells, which
keeps every switch drop under about 20 mV. The IDAC node sits at 0.18 V at mid code, which leaves
the 200 nm sources in saturation (they work in weak inversion).

## Results at tt

An operating-point run of bias, ring and DAC at band 13 gives these currents.

| code | DAC current | stage 3 pair current |
|---|---|---|
| 0 | 0.006 uA | 370.6 uA |
| 1 | 0.21 uA | 370.8 uA |
| 511 | 102.18 uA | 463.9 uA |
| 512 | 102.36 uA | 464.1 uA |
| 1023 | 202.62 uA | 553.2 uA |

The mean LSB is 0.198 uA. About 90% of the DAC current reaches the pair, because the stage 3 tail
loses current as its drain drops. In frequency the DAC spans 8.9% at band 0 and 13.3% at band 31
(see the ring's results), which is a mean step of 0.009% to 0.013% of frequency per code. Every
step is positive at DC without mismatch, including the carries into the unary cells.

## Known limits

The sources run in weak inversion (gm/Id about 26 per volt), so the 15 mV single-fin threshold
offset gives about 39% current error per fin. At the mid-code carry the step is one unary cell
against all six binary cells, whose spread is about 3 LSB (1 sigma), or about 0.035% of frequency.
That will exceed the 0.05% step limit on some of the 25 mismatch seeds. More fins per LSB, or
sources in strong inversion with more headroom at IDAC, are the ways out. The mismatch run has not
been done.
