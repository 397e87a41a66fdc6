# Fine-tuning DAC

The DAC sinks current from the stage 3 tail node (IDAC) of the ring. It has 15 unary cells of
64 LSB for the four MSBs (T0..T14, thermometer) and six binary cells of 1 to 32 LSB (L0..L5). Each
cell is an NMOS current source on VBD (nmos_lvt, 200 nm) with an NMOS switch (20 nm) to IOUT.
One LSB is four fins at the density of the bias diode (0.16 uA at tt), so a unary cell has 256
fins and the whole array 4092. More current slows the ring, so the frequency falls as the code rises.

## Ports

| port | use |
|---|---|
| VDD, VSS | supply (VDD is not used by the cells) |
| VBD | gate of every current source, from the bias block |
| T0..T14 | unary cells, thermometer code of the four MSBs |
| L0..L5 | binary cells of 1, 2, 4, 8, 16 and 32 LSB |
| IOUT | output, tied to the ring's IDAC |

The switches are 1 fin for the small cells, 2 fins for L5 and 4 fins for the unary cells, which
keeps every switch drop under about 20 mV. VBD is a copy of the ring's stage 3 replica current
(see the bias note), so the DAC's full scale keeps its ratio to the stage 3 tail at every corner.

## Results

From the `ring` bench (`signoff sim signoff/naplock.toml ring --corner C`, transistors). The
current is the DAC's DC output with IOUT held at the ring's mean IDAC voltage. The step is each
code's current step times the gain measured at codes 0, 256, 512, 768 and 1023 on the band nearest
6.4 GHz, scaled to the band with the widest DAC range.

| corner | full scale | mean step | largest step | smallest step | largest at code |
|---|---|---|---|---|---|
| tt | 164.3 uA | 0.0063% | 0.0082% | 0.0026% | 512 |
| ss_hot | 107.6 uA | 0.0057% | 0.0071% | 0.0030% | 512 |
| ss_cold | 119.4 uA | 0.0061% | 0.0086% | 0.0015% | 768 |
| ff_cold | 263.9 uA | 0.0070% | 0.0086% | 0.0041% | 512 |
| ff_hot | 227.6 uA | 0.0092% | 0.0106% | 0.0053% | 256 |

These come from the ring bench run recorded in the ring note (`--out build/ring/signoff_v3`). Every step
is positive without mismatch. The gain is not flat over the code: on the tt reference band the
frequency falls 0.9%, 1.7%, 1.9% and 1.7% over the four quarters of the code. The largest step
sits where the gain is highest and a unary cell carries, at code 256, 512 or 768. The full scale was cut by 30%
after the DAC turned the ring back at the top of its code at ff_hot (see that note).

## Mismatch

The sources run in weak inversion, so a cell's current error is about 26 per volt times its
threshold offset (15 mV over the square root of its fins). With four fins per LSB, each unary
carry (one unary cell against all six binary cells, 256 against 252 fins) spreads by about 2.2 LSB
(1 sigma), which is near 0.018% of frequency at the steepest part of the curve at tt. The worst of
25 seeds could then pass 0.04%, close to the 0.05% row. Sources in moderate inversion (longer gates at
the same fins, with care for IDAC, whose mean is 0.16 to 0.23 V and which dips to 0.08 V in each
half period) or a flatter gain curve are the ways out. The mismatch run over 25 seeds has not
been done.
