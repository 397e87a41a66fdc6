# Start-up from a supply ramp

The bias is a self-biased constant-gm reference, so besides its operating point it has a state in
which no current flows at all. The start-up path keeps it out of that state. Nsu1 and Nsu2 form an
inverter that watches VBN. While VBN is low its output (`kick`) is high, Nsu3 pulls the PMOS gate
node down and the core's mirrors conduct. Nsu1 is a weak rvt device, so `kick` falls only when VBN
is near 0.4 V. Nsu4 is a follower from VDD onto VBD, gated by `kick`, which charges the DAC's gate
load while the core starts (see the note on the DAC bias). In operation `kick` sits between 0.5
and 15 mV over the corners, and Nsu3 and Nsu4 are off.

From a ramp the sequence is the following. VBN follows the supply and the ring starts by itself
once the tails conduct, a little after the ramp ends. The two output buffers and the divider follow
the ring within one or two nanoseconds, and the divider's count is right from its second DIV
period on. The ring's frequency then keeps moving for another 10 to 25 ns, while VBP3 and VBD
settle. VBP3 is a resistor fed by a current copy with its 200 fF decoupling, a time constant of
4.2 ns at tt and 6 ns at the slow corners (rfac and cfac both 1.2), and it is the last bias output
to settle at every corner.

## Testbench

`model/startup.py` (function `startup_time`) builds the whole analog top (bias, ring, DAC,
refpulse, bbpd, both output buffers and the divider, all transistors) with 20 fF on CKP and CKN and
a kit inverter on each net the logic reads. The band, code and N bits and INJ_EN come from kit
BUFx2 cells on the same supply, REF is held low through kit inverters and injection is off. VDD
rises from 0 V to the corner's supply in 20 ns, and the transient runs for 70 ns with a 1 ps
maximum step. The settled bias comes from an operating point of the bias alone at full supply
(see the note on the operating point). The figures, all from the start of the ramp, are:

| figure | meaning |
|---|---|
| bias | every bias output (VBN, VBI, VBN3, VBP3, VBD) within 1% of its operating point from here on |
| ring | the mean frequency over each block of 16 ring cycles within 0.1% of the final frequency (mean over the last 5 ns) from the end of this block on |
| count | the DIV edge from which every DIV period holds exactly N cycles of P3 - N3 |
| DCK, CKP | every cycle's duty within one point of the final duty from here on |

A ring that is still drifting over the last 5 ns (its two halves differ by more than 0.025%), a
bias output that is still off at the end, or fewer than three right DIV periods at the end fail
the run. Run it standalone as
`python3 model/startup.py --corner ss_cold --run build/startup/ramp_ss_cold`.
`benches/ring_startup.sp` is the same deck for ngspice alone at tt. It prints the 1% settling time
of each bias output, the ring frequency over the last 5 ns and the last DIV period in ring cycles.

## Results

Transistor runs `r3_ramp_<corner>` and `r4_ramp_<corner>` (band 13, code 512, N = 16, 20 ns ramp),
all with the same netlists: the ring with 198-fin fixed load devices and the bias with the DAC
reference of 41 uA into a 1008-fin diode, and with Nsu4. Times are from the start of the ramp.

| corner | run | bias (ns) | last bias output | ring within 0.1% (ns) | count right (ns) | DCK duty (ns) | CKP duty (ns) | final (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | `r4_ramp_tt` | 39.49 | VBP3 | 37.95 | 22.84 | 22.18 | 22.19 | 6.5648 | 738 |
| ss_hot | `r4_ramp_ss_hot` | 47.03 | VBP3 | 46.92 | 26.27 | 24.96 | 25.13 | 6.2760 | 700 |
| ss_cold | `r4_ramp_ss_cold` | 51.14 | VBP3 | 47.63 | 25.21 | 23.33 | 23.34 | 6.7036 | 740 |
| ff_cold | `r3_ramp_ff_cold` | 31.24 | VBP3 | 28.25 | 22.49 | 19.31 | 19.47 | 6.3511 | 817 |
| ff_hot | `r3_ramp_ff_hot` | 29.75 | VBP3 | 30.51 | 23.18 | 20.99 | 21.00 | 6.4672 | 816 |

Every corner starts, and the divider's count is right at every corner from its second DIV period
after the ring starts. The latest figure is VBP3 at ss_cold, 51.1 ns after the start of the ramp.
A sequencer wait of 32 CKR cycles (80 ns) from the start of the ramp therefore leaves 29 ns to
spare, and the wait register's reset value of 200 cycles (500 ns) is nearly ten times the need.

Earlier netlists settled later. With the DAC reference at 2.3 uA and without Nsu4, the ring's
frequency at tt was still drifting by 0.04% at 70 ns (`r1_ramp_tt`). With Nsu4 and the same
reference the ring settled in 41.2 to 56.1 ns (`r1_ramp_<corner>`, `r2_ramp_tt`).

## Cost

Each run took 700 to 817 s of CPU time on the installed ngspice with KLU, with seven or eight other
simulations on the eight cores (an earlier netlist took 518 to 568 s with four or five). That is more
than the model bench can spend on it inside its 6 minutes a corner. Every figure is in by 51.1 ns,
so the record could end near 60 ns instead of 70 ns, which would save about a seventh. At 2 ps the
step collapsed near the end of the record at tt (trouble at the REF net), and the repeat at 1 ps
then cost more than a plain 1 ps run.
