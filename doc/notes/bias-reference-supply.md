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

A core that meets the pushing budget needs both asymmetries removed: a cascode on the PMOS mirror
(there is no headroom for one at 0.665 V with lvt devices) or a core supplied from a regulated
node. The supply step bench (`benches/supply_step.py`) measures the result in lock.
