# Divider

The divider is a chain of four 2/3 cells in the modular form of C. S. Vaucher et al., "A Family
of Low-Power Truly Modular Programmable Dividers in Standard 0.35-um CMOS Technology" (IEEE
Journal of Solid-State Circuits, 2000). Only cell 0 runs at the input rate, and each later cell
runs at the output rate of the one before it. The flops are true single-phase clock (TSPC) flops
of the dynamic kind described in F. Barale, "Frequency Dividers Design for Multi-GHz PLL Systems"
(Chapter 3, Section 3.2), with the cell logic folded into their first stage. Its own outbuf
supplies CK.

Each cell holds two flops, clocked by the rising edge of its input:

| flop | next value | meaning |
|---|---|---|
| COUNT | not (COUNT or MOD and P) | high for one input cycle out of two, or out of three when MOD and P are high |
| MOD | COUNT and MOD of the next cell | high for exactly one input cycle in each division |

A cell's clock is the inverted COUNT of the cell before it. The MOD that a cell returns therefore
changes just after the previous cell has sampled it, and is used one count cycle later, so the
return path has a whole count cycle rather than one input cycle. The last cell sees a MOD that is
always high. With four cells N = 16 + 8 NS3 + 4 NS2 + 2 NS1 + NS0. When NS4 is low, a NOR gate
forces cell 2's MOD input high, cell 2 ends the chain and N = 8 + 4 NS2 + 2 NS1 + NS0. Any binary
N from 8 to 31 therefore divides correctly, and the range needed is 14 to 18.

DIV is MOD of cell 2, buffered. It exists in both chain lengths and gives one pulse of at least four
CK cycles (about 300 ps at 13 GHz) per division.

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 0.7 V |
| CK | in | CMOS from the divider's own outbuf (OUTP), OUTN carries 20 fF |
| NS0..NS4 | in | CMOS from kit BUFx2 cells, N in binary with NS0 the LSB |
| DIV | out | CMOS, f_CK / N, loaded by one kit INVx1 |

## Start-up

There is no reset. The COUNT loop of every cell toggles from any state, so every cell produces a
clock within a few input cycles. The last cell generates MOD once per its own cycle whatever its
state, and each MOD pulse is sampled exactly once on its way up the chain, so the first complete
division after the clocks run is already correct. A cycle-level model of the cell equations reaches
the right period from all 256 flop states for every N from 14 to 18 after at most one wrong period.

## Results at tt

`benches/divider_tb.sp` drives the outbuf from a stand-in CML pair (300 mV, common mode 0.5 V,
1 kohm) and the NS inputs from kit BUFx2 cells. It prints `ratio`, the input periods per DIV period
averaged over every DIV period after the first two, with the smallest and largest single period,
the number of wrong periods before the count settles, and the divider's own supply power. Run it
from `benches/` as `ngspice -D n=14 -D fin=13e9 -b divider_tb.sp`. The option `start=1` begins
with the supply up and the flops in a mixed state, while the default ramps the supply from 0 V.
The transient length follows N and the input frequency. The runs at 20 GHz used `-D tstep=0.5p`,
and those at 45 and 50 GHz `-D tstep=0.2p -D tstop=6n`. The testbench sets `abstol=1e-10` for the
same reason as the ring testbench (Newton stalls on the kit cells at the default current
tolerance).

Every run below divides exactly. The largest deviation of a single period from N is 0.002 input
cycles, which is the time resolution of the runs.

| input | N = 14 | 15 | 16 | 17 | 18 | power at N = 16 |
|---|---|---|---|---|---|---|
| 4 GHz | 14.000 | 15.000 | 16.000 | 17.000 | 18.000 | 9.5 uW |
| 5.6 GHz | 14.000 | 15.000 | 16.000 | 17.000 | 18.000 | 13.2 uW |
| 8.3 GHz | 14.000 | 15.000 | 16.000 | 17.000 | 18.000 | 19.5 uW |
| 13 GHz | 14.000 | 15.000 | 16.000 | 17.000 | 18.000 | 30.3 uW |
| 20 GHz | 14.000 | 15.000 | 16.000 | 17.000 | 18.000 | 46.1 uW |
| 45 GHz | 14.000 | | | | 18.000 | |

At 50 GHz neither N = 14 nor N = 18 gives a DIV edge, because the outbuf stops toggling. The divider
itself has not been pushed further alone. From a supply ramp no period is wrong. From the mixed
state (`start=1`) exactly one period is wrong for every N at 8.3 and 13 GHz, and the count is
correct from 1.0 to 2.6 ns on.

One run at each other corner divides N = 14 and N = 18 correctly at 8.3 and 13 GHz, and ff_hot does
so at 2 GHz as well, where the dynamic nodes of cell 3 hold their charge for about 2 ns. At the hot
corners the first period after the supply ramp is wrong.

## Open points

These are schematic figures with 0.15 fF of wire on each net, and an extracted layout will be
slower. A change of NS during counting has not been simulated. Cell 3 keeps running when NS4 is low,
though at an eighth of the input rate or less its power is small.
