# Bias

The bias block is a self-biased constant-gm reference. Nn1 (2 fins) and Nn2 (8 fins) form the NMOS
pair with Rs = 4.3 kohm in the source of Nn2, and Np1/Np2 mirror the current between the two
branches. The reference current is 25 uA at tt. VBN and VBI are copies of that reference, and
VBP3 is held a set gate drive below VDD by a small loop fed from it. VBN3 and VBD come from a
replica of the ring's stage 3 loads, so that stage 3 follows its own PMOS loads rather than the
reference. Every output carries 200 fF of decoupling.

## Outputs

| port | source | tt value | load |
|---|---|---|---|
| VBN | Nn1, the core's own diode | 0.462 V | ring tails of stages 1 and 2 (20 times) |
| VBI | 2-fin diode fed by a copy of the reference | 0.462 V | injection sources only, so a pulse's kick stays off VBN |
| VBP3 | follower Nf, driven by the sense loop | VDD - 0.596 V | stage 3 PMOS loads and their replica |
| VBN3 | 2-fin diode fed by the replica Np3 | 0.438 V | stage 3 tail (20 times) |
| VBD | 1008-fin diode (200 nm) fed by twice the replica current | 0.222 V | DAC current sources, 0.04 uA a fin |

## Stage 3 load drive

The stage 3 loads hang from VDD, so their resistance follows VDD - VBP3. VBP3 used to be 0.1 V
across a resistor to VSS, and a 10 mV supply step then moved every load's gate drive by 10 mV
and the ring by 0.057% per mV. Now Npd, with its source on VDD and its gate on VBP3, must pass
Nk1's 12.5 uA, and the follower Nf closes the loop from Npd's drain (sense) to VBP3. VDD - VBP3 is
then Npd's gate drive at that current, whatever VDD is, except that the reference current itself
rises with VDD (see the note on the reference and the supply). Npd is a 160 nm sram-flavour
device, whose gate drive moves least with its current. Cs sets the loop's dominant pole at sense,
and 50 fF lets VBP3 settle within about 10 ns of the supply ramp at ss_cold.

| corner | VDD - VBP3, resistor (before) | VDD - VBP3, loop |
|---|---|---|
| tt | 0.601 V | 0.596 V |
| ss_hot | 0.561 V | 0.600 V |
| ss_cold | 0.585 V | 0.573 V |
| ff_cold | 0.648 V | 0.570 V |
| ff_hot | 0.607 V | 0.622 V |

Both columns are DC operating points of the bias block alone.

## Stage 3 replica

Np3 is one fin of the stage 3 load (gate VBP3, 20 nm) and drives the VBN3 diode directly, so the
stage 3 tail carries 20 times whatever one load fin passes at the diode's voltage. When the PMOS
loads are weak (ss_hot) the tail current falls with them, and when they are strong (ff_cold) it
rises, so the loads' drop, stage 3's common mode and the DAC's share of the tuning stay close to
their tt values. With a copy of the constant-gm reference instead, the DAC tuned the wrong way at
ss_hot (see the note on the DAC tuning at ss_hot). Nn7, Np7 and Np4 copy twice the replica
current into the VBD diode, so the DAC's full scale keeps its ratio to the tail.

| corner | replica current | stage 3 tail at code 0 | DAC full scale |
|---|---|---|---|
| tt | 20.5 uA | 362 uA | 164 uA |
| ss_hot | 12.6 uA | 227 uA | 108 uA |
| ss_cold | 15.8 uA | 276 uA | 119 uA |
| ff_hot | 26.2 uA | 472 uA | 228 uA |

The DAC full scale is the ring bench's figure (final run in the ring note). The other currents
and the voltages above come from a DC operating point of bias, ring and DAC at band 16, code 0,
with the ring held balanced. That deck is a scratch run, not a testbench in the tree, and it did
not converge at ff_cold.

The whole block draws 168 uA from the supply at tt, 41 uA of it in the VBD diode and 25 uA in the VBP3 loop.

## Start-up

A small inverter (Nsu1, Nsu2) watches VBN and drives the gate of Nsu3, which pulls the PMOS gate
node down while VBN is low. The inverter uses a weak rvt NMOS, so Nsu3 is released only when VBN is
near 0.4 V. In operation the inverter output sits near 4 mV and Nsu3 is off. Nsu4 lifts VBD while
the start-up node is high, since the diode's few microamps alone take tens of nanoseconds to charge
the DAC's gates (see the note on the DAC bias at start-up). While the core is off, Npd lifts
sense and the follower lifts VBP3, so the loads and the replica stay off until the reference
runs. From a 20 ns ramp of VDD (bias block alone), VBP3 was within 2 mV of its final value 10 ns
after the ramp at ss_cold and within 0.1 mV at tt and ff_hot.
