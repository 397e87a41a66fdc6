# Bias

The bias block is a self-biased constant-gm reference. Nn1 (2 fins) and Nn2 (8 fins) form the NMOS
pair with Rs = 4.3 kohm in the source of Nn2, and Np1/Np2 mirror the current between the two
branches. The reference current is 25 uA at tt. VBN and VBI are copies of that reference, and
VBP3 is held a set gate drive below VDD by a small loop fed from it. VBN3 and VBD come from a
replica of the ring's stage 3 loads, so that stage 3 follows its own PMOS loads rather than the
reference. VBN, VBI, VBN3 and VBD carry 200 fF of decoupling to VSS, and VBP3 carries 50 fF to VDD.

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
device, whose gate drive moves least with its current. Cs sets the loop's dominant pole at sense.

| corner | VDD - VBP3, resistor (before) | VDD - VBP3, loop |
|---|---|---|
| tt | 0.601 V | 0.596 V |
| ss_hot | 0.561 V | 0.600 V |
| ss_cold | 0.585 V | 0.573 V |
| ff_cold | 0.648 V | 0.570 V |
| ff_hot | 0.607 V | 0.622 V |

Both columns are DC operating points of the bias block alone.

## VBP3 against the supply

Cs (on sense) and Cbp3 (on VBP3) are both 50 fF to VDD. Above the loop's bandwidth they hold
VBP3 a fixed distance below VDD, so a fast supply step leaves the loads' gate drive alone. When
both went to VSS, the gate drive followed VDD fully above the loop's bandwidth, and the loop's
poor margin made it peak at 1.32 times the supply near 220 MHz at tt (1.55 near 350 MHz at
ff_cold). Below the loop's bandwidth the gate drive still follows the reference current's rise
with VDD, which the capacitors cannot change.

We keep the follower's pole far above the loop's crossover with a small Cbp3. With Cs at 200 fF
and Cbp3 at 200 fF the margin was 71 to 107 degrees, but VBP3 rose with the supply ramp, slewed
down on the follower's 6 uA at ss_hot and was still 1.3% off its final value 60 ns after the
ramp began (see the note on VBP3's start-up with capacitors on VDD).

The ring bench prints these figures from one AC deck (`benches/bias_ac.py`). It holds bias, ring
and DAC at band 16 and code 512 with VDD as the AC source, and a second copy in which the sense
loop is opened at the follower's gate by a 1 GH inductor and fed through 1 F. The loop gain is
read there as the return at sense. Results, transistors, `python3 -m benches.bias_ac --corner C`:

| corner | gate drive per volt of VDD at 100 kHz | largest gain at any frequency | loop crossover | phase margin |
|---|---|---|---|---|
| tt | 0.393 | 0.393 | 168 MHz | 83 degrees |
| ss_hot | 0.652 | 0.652 | 60 MHz | 106 degrees |
| ss_cold | 0.310 | 0.310 | 128 MHz | 79 degrees |
| ff_cold | 0.195 | 0.195 | 396 MHz | 70 degrees |
| ff_hot | 0.527 | 0.527 | 215 MHz | 94 degrees |

The gain is largest at the bottom of the sweep at every corner, so nothing peaks (the budget is
1.1). The low-frequency follow is unchanged from the capacitors on VSS, and it is what still
moves the ring with the supply (see the note on supply pushing).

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
runs. VBP3 also rides up with the ramp through Cs and Cbp3, and the follower's bias Nk2 pulls it
down once the reference runs.
