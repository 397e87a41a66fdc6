# Bias reference moves with the supply

The constant-gm reference gives about 2.2% more current for each 10 mV of VDD at tt. A DC sweep of
the bias block alone from 0.68 to 0.72 V moves VBN by 0.32 V per volt, and every copy (VBN, VBI,
the stage 3 replica, the DAC) follows. Two asymmetries in the core cause it. Np2's drain sits at
VBN, so its source-drain voltage grows with VDD while the diode Np1's stays at its gate drive, and
Nn2's drain (pgate) rises with VDD while the diode Nn1's stays at VBN. The core's loop amplifies
both. With Np1 and Np2 on a separate, fixed supply in the same sweep, VBN moved by less than
0.1 mV over the 40 mV.

This limits how well VBP3 can be referred to VDD. The gate drive that a fixed current gives a PMOS
moves with that current by (dI/I)/(gm/I). With the reference's 2.2% per 10 mV and a one-fin load
replica (gm/I of 3.3 per volt at 0.6 V gate drive), the loads' gate drive still follows 0.64 of
the supply step, and the ring moved 0.041% per mV. The bias now uses a 160 nm sram-flavour PMOS
as the sense device (gm/I 6.4 per volt at the same drive), which brings the follow to 0.39 and
the ring to 0.017% per mV (see the note on supply pushing).

Things we tried on the core that did not help enough, from DC sweeps at tt:

| change | VBN per volt of VDD | loads' gate drive per volt |
|---|---|---|
| as built | 0.32 | 0.64 (lvt replica) |
| Np1, Np2, Np6 at 120 nm | 0.31 | |
| Nn2 at 120 nm | 0.39 | |
| slvt cascode on Nn2, Rs retuned to 25 uA | 0.31 to 0.36 | 0.37 to 0.43 (sram sense) |
| Nn1, Nn2 at 120 nm, VBN from a separate copy, Rs 3.6 kohm | 0.24 | 0.52 (lvt replica) |
| sense current through a degenerated sink | 0.32 | 0.38 to 0.90 |

With the capacitors on VDD we tried once more to make the sense current itself follow VDD less,
in the AC deck of the bias note (gate drive per volt of VDD at 100 kHz, transistors):

| sense current source | tt | ss_hot | ff_cold |
|---|---|---|---|
| Nk1, lvt, 40 nm, 1 fin (built) | 0.39 | 0.65 | 0.19 |
| Nk1 at 80 nm (2 fins) or 160 nm (4 fins) | 0.50 to 0.57 | 0.79 to 0.86 | 0.25 to 0.29 |
| Nk1 at 20 nm, or as an rvt or slvt device | 0.43 to 0.61 | 0.70 to 0.88 | 0.21 to 0.24 |
| Nk1 at 2 fins less a PMOS copy of the core's diode current (1 or 2 fins) | 0.51 to 0.60 | 0.77 to 0.87 | 0.26 to 0.28 |
| follower bias Nk2 at 2 fins | 0.42 | 0.68 | 0.21 |

Every copy of the reference follows VDD by its own gm/I times VBN's rise, and the 40 nm lvt copy
has the lowest gm/I of those tried at VBN, so nothing cheap beat it.

We also tried cancelling the rise with a PMOS (Npc) from VDD into sense, its gate on VBN. Its
current grows with VDD - VBN and takes over part of Npd's, so Npd needs less gate drive as VDD
rises. Signed gate drive per volt of VDD at 100 kHz:

| Npc | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none (built) | 0.393 | 0.652 | 0.310 | 0.195 | 0.527 |
| lvt, 40 nm, 1 fin | 0.341 | 0.605 | 0.301 | 0.090 | 0.448 |
| lvt, 40 nm, 2 fins | 0.289 | 0.557 | 0.292 | -0.020 | 0.365 |
| lvt, 40 nm, 3 fins | 0.236 | 0.506 | 0.283 | -0.133 | 0.279 |
| lvt, 80 nm, 4 fins | 0.281 | 0.548 | 0.291 | -0.042 | 0.349 |

Three fins bring tt to about the quarter follow at which the ring's pushing crosses zero, but
ff_cold turns negative by about as much, and ss_hot, where the pushing is worst, moves least,
because VDD - VBN is only 0.2 V there and Npc barely conducts. The compensation spreads over the
corners as much as it removes, so it was not built.

A core that meets the pushing budget needs both asymmetries removed: a cascode on the PMOS mirror
(there is no headroom for one at 0.665 V with lvt devices) or a core supplied from a regulated
node. The supply step bench (`benches/supply_step.py`) measures the result in lock.
