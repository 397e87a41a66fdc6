# Ring: supply pushing

The stage 3 loads are PMOS devices with their sources on VDD, so the ring's frequency follows
their gate drive, VDD - VBP3. When VBP3 was a fixed 0.1 V across a resistor to VSS, every millivolt
of supply went straight into that gate drive, and the ring moved by 0.057% per mV, most of the
0.8% lock range for a 10 mV droop. The budget is 0.01% per mV. VBP3 is now held a set gate drive
below VDD by a loop in the bias block (see the bias note).

## Where the pushing comes from

Static runs of the ring testbench's blocks (bias, ring, DAC, kit drivers, injection off) at tt,
band 15, code 512, with VDD at 0.69, 0.70 and 0.71 V, measured from 2 to 4 ns (transistors, run
folder `build/ring/push/`):

| VBP3 from | loads' gate drive per volt of VDD | ring at 0.69 / 0.70 / 0.71 V (GHz) | pushing |
|---|---|---|---|
| 21 kohm resistor to VSS (before) | 0.80 | 6.2002 / 6.2365 / 6.2725 | +0.058% per mV |
| fixed 0.601 V below VDD (testbench source, for reference only) | 0 | 6.2538 / 6.2384 / 6.2235 | -0.024% per mV |
| loop, one-fin lvt load replica as the sense device | 0.64 | 6.2512 / 6.2769 / 6.3025 | +0.041% per mV |
| loop, 160 nm sram-flavour sense device (built) | 0.39 | 6.1963 / 6.2068 / 6.2171 | +0.017% per mV |

With the loads' drive held exactly, the rest of the ring slows as VDD rises (-0.024% per mV), so
the best drive would follow about a quarter of the supply step. The pushing is close to linear in
that follow: -0.024% + 0.10% times the follow, per mV. The follow cannot reach a quarter with this
bias, because the reference current itself rises 2.2% per 10 mV (see the note on the reference and
the supply). The sram-flavour sense device has the highest gm/I at 0.6 V of the kit's PMOS
flavours (6.4 per volt at 160 nm, against 3.3 for the lvt load), so it moves least with that
current.

## In lock

`benches/supply_step.py` (target `supply-step`) runs the ring's lock deck (`benches/ring_lock.sp`:
bias, ring, DAC and kit drivers, injection through kit inverters) at N = 16. It tunes the band and
code to 6.4 GHz with injection off, measures the free-running frequency at the nominal supply and
with the supply 10 mV up and 10 mV down, and then, injection on, locks for 10 reference cycles,
steps VDD by +10 or -10 mV (100 ps ramp) in the middle of the next cycle and runs 12 more. It
prints the pushing, the largest phase excursion of the ring's first rising edge after each
reference edge against its settled phase before the step, the phase offset at the end, and
whether lock held (every cycle after the step holds 16 periods and the last four phases stay
within 2 ps). In the free-running runs the supply steps at 0.2 ns and the frequency is measured
from 2 to 4 ns, so the pushing is nearly the settled one. A run that started at 10 mV below
nominal found no operating point at tt (the bias core's pgate), which is why the supply steps
there instead. wrdata prints times to four digits, so the bench drops rows that repeat a time
(ngspice's small steps at REF's edges and at the supply step).

Results (transistors, `python3 -m benches.supply_step --corner C --run build/ring/final/supply_C`):

| corner | band, code | free-running | pushing +10 mV | pushing -10 mV | phase excursion +10 / -10 mV | offset after | lock held | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 14, 546 | 6.3966 GHz | +0.027% per mV | +0.019% per mV | 3.9 / 2.5 ps | -2.2 / +1.3 ps | yes, both | 34 min |
| ss_hot | 13, 551 | 6.3991 GHz | +0.062% per mV | +0.051% per mV | 12.7 / 8.1 ps | -12.1 / +7.5 ps | yes, both | 25 min |

The CPU time is the sum over each corner's attempts (a tuning error, a record with repeated
times, an operating point that failed), whose finished runs the last attempt read back. A clean
run should take about 25 CPU-minutes a corner, most of it in the two lock runs. Both corners miss the 0.01% per mV budget. At tt the loop cut the pushing to
about half of the 0.057% per mV that the resistor gave. At ss_hot it is no better than that: at
0.665 V the core's PMOS mirror has less headroom (VDD - VBN is about 0.2 V), so the reference
current follows the supply more steeply, and the loop passes that on. Lock held for both steps at
both corners, but at ss_hot a 10 mV step moves the free-running ring by about 0.6%, about the
whole lock range there, and the locked phase by 12.7 ps.

A first version measured the free-running runs from 2 to 4 ns after a step at 0.2 ns. At tt that
gave -0.027% per mV (+10 mV) and -0.022% per mV (-10 mV): right after the step the loads' gate
drive is held, and the rest of the ring slows as in the table above, until the bias decoupling has
followed the reference current, which takes a few nanoseconds.

## With the capacitors on VDD

Cs and Cbp3 of the bias loop now go to VDD (see the bias note), so a supply step no longer reaches
the loads' gate drive in full before the loop answers. The same bench on that bias (transistors,
`make supply-step`, run folders `build/supply/C`):

| corner | band, code | free-running | pushing +10 mV | pushing -10 mV | phase excursion +10 / -10 mV | offset after | lock held | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 14, 546 | 6.3969 GHz | +0.0269% per mV | +0.0196% per mV | 2.25 / 1.35 ps | -2.25 / +1.35 ps | yes, both | 14.5 min |
| ss_hot | 13, 553 | 6.3982 GHz | +0.0618% per mV | +0.0525% per mV | 11.28 / 8.02 ps | -10.88 / +7.97 ps | yes, both | 12.2 min |

The settled pushing is the same as before, since it comes from the reference current, which the
capacitors do not change. The phase excursion after the step fell from 3.9 to 2.25 ps at tt and
from 12.7 to 11.28 ps at ss_hot, and the phase now moves to its new offset with almost no
overshoot (2.25 ps against -2.25 ps at tt, where it was 3.9 against -2.2 ps). Both corners still miss the 0.01% per mV budget.

With these capacitors the lock deck's first tuning run at tt stopped at its first time point,
with no solution at the bias core's pgate. The capacitors change nothing at DC, and the outcome
flipped with changes that do not touch DC either (a plain operating point of the same deck
converged, and the same run with Cbp3 back on VSS ran), so Newton's start in this deck is
fragile. The deck now carries the ring bench's 1e8 ohm shunt on every node, with which it runs.

## Open

The budget needs a reference current that does not follow VDD, which means removing the core's
two asymmetries (the PMOS mirror's drain voltages and Nn2's drain), or a supply for the core that
does not move. The loop also changed the ring's temperature drift (see the ring note's known
limits).
