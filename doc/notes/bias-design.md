# Bias

The bias block is a self-biased constant-gm reference. Nn1 (2 fins) and Nn2 (8 fins) form the NMOS
pair with Rs = 4.3 kohm in the source of Nn2, and Np1/Np2 mirror the current between the two
branches. The reference current is 25 uA at tt. Every output is a diode or resistor fed from a
copy of Np1 and carries 200 fF of decoupling, which also absorbs the kicks from the injection
switches on VBN.

## Outputs

| port | source | tt value | load |
|---|---|---|---|
| VBN | Nn1, the core's own diode | 0.462 V | ring tails of stages 1 and 2 (20 times) and the injection sources |
| VBN3 | 2-fin diode fed by 5/6 of the reference | 0.441 V | stage 3 tail, 370 uA |
| VBD | 44-fin diode (200 nm) fed by about 4.7 uA | 0.250 V | DAC current sources, 0.11 uA a fin |
| VBP3 | 21 kohm resistor fed by about 4.7 uA | 0.099 V | stage 3 PMOS loads |

The whole block draws 83 uA from the supply at tt. VBP3 is a low, nearly constant voltage (the
reference current times a resistor of the same kind as Rs), so the stage 3 loads stay in triode.
The stage 3 tail has its own diode so that the injection kicks on VBN do not reach it directly.

## Start-up

A small inverter (Nsu1, Nsu2) watches VBN and drives the gate of Nsu3, which pulls the PMOS gate
node down while VBN is low. The inverter uses a weak rvt NMOS, so Nsu3 is released only when VBN is
near 0.4 V. In operation the inverter output sits at 4 mV and Nsu3 is off.

`benches/ring_startup.sp` ramps the supply from 0 to 0.7 V with bias, ring and DAC attached and
compares the outputs with the operating point at full supply.

| ramp | VBN within 1% | VBN3 within 1% | VBD within 1% | VBP3 within 1% | ring swing at 25..30 ns |
|---|---|---|---|---|---|
| 100 ps | 11.5 ns | 11.0 ns | 22.5 ns | 23.0 ns | 210 mV |
| 1 ns | 12.1 ns | 11.7 ns | 23.2 ns | 23.7 ns | 210 mV |

The ring also starts by itself in this run, with no initial condition. A bias-only run with a
100 ps ramp reaches a settled VBN at ss_hot, ss_cold, ff_cold and ff_hot as well (0.44 to 0.49 V).
