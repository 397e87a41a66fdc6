# Ring: holding P1 and N1 up during the pulse

Stage 1's added current flows through its 1 kOhm loads and lowers the common mode of P1 and N1
by half its drop. Stage 2's pair takes that common mode, so its tail node falls and its tail
current with it. On a short deck of bias, ring and DAC (band 8, code 512, 40 ps pulses) the
committed ring's stage 2 tail falls to 16% of its rest current at ss_hot and 3% at ss_cold,
with the common mode at 0.23 V against 0.44 V at rest (ss_hot).

We fed P1 and N1 from PMOS sources during the pulse. Three faults came up on the way:

- With one switch above both sources, the two sources joined P1 to N1 through their shared
  drain node whenever the switch was off. The swing at rest fell from 180 mV to 26 mV. Each
  source now has its own switch.
- The switches on `injb`, the inverter that already drives Nsr2, turned on after Ni1, so the
  common mode still dipped at the pulse's start and stage 2 fell to 42% at ss_cold. Their own
  24-fin inverter of INJ brought it to 53%.
- With stage 2 held at half, the lock range fell instead of rising: 0.438% against 0.557% at
  ss_hot and N = 18, lock bench, transistors. Most of the present pulse's phase pull comes from
  starving stage 2, and the sources take that away.

The sources were not adopted. The runs and figures are in `lock-range.md` under the attempts on
the current ring.
