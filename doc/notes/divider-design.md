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

## Results

The divider is checked with the ring itself driving it, at the ring's own tap swing. Two
functions in `model/` do this. `divider_check.divider_count(setup, band, code, n)` runs the whole
analog top at full supply (bias, ring, DAC, refpulse, bbpd, both output buffers and the divider as
transistors, REF held low, injection off) from its operating point with the taps kicked, skips the
first DIV period, and counts the cycles of P3 - N3 in each following DIV period. It returns the
mean ratio and a pass flag that needs every counted period to be exactly N, together with CKP's
duty cycle and P3's swing and common mode. `divider_check.margin_count` drives the divider's own
outbuf and the divider alone from a tap pair (two sine sources through 1 kohm times rfac) at a
given frequency, swing and common mode. Both print their CPU time. Run them standalone as

```
python3 model/divider_check.py ring --corner ss_hot --run build/startup/fast_ss_hot --band 0 --code 0 --n 14 15 16 17 18 --frequency 7.6e9
python3 model/divider_check.py margin --corner ss_hot --run build/startup/margin_ss_hot --frequency 8.74e9 --swing 0.127 --cm 0.55 --n 14 18
```

### Fastest band, driven by the ring

Band 0 at code 0 is the fastest setting of the ring, faster than any the band search can visit.
Transistor runs `fast_<corner>`, and `fast3_ss_hot` for N = 14 to 17 at ss_hot, where the top's
operating point failed and the run started from preset nodes (see the note on the operating
point). The ring netlist is the one with 190-fin fixed load devices at tt and ss_cold and 198 fins
at the other corners (the tuning range was being changed while these ran), with the 63-fin DAC
bias diode. Each run counts at least two DIV periods after the first, and every counted period
holds exactly N ring cycles.

| corner | band 0 frequency (GHz) | P3 swing (mV) | P3 common mode (V) | N = 14 | 15 | 16 | 17 | 18 | CPU a run (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.3186 | 165 | 0.583 | right | right | right | right | right | 44 to 137 |
| ss_hot | 7.5991 | 127 | 0.549 | right | right | right | right | right | 129 to 164 |
| ss_cold | 8.4076 | 149 | 0.565 | right | right | right | right | right | 94 to 124 |
| ff_cold | 7.9195 | 196 | 0.607 | right | right | right | right | right | 93 to 135 |
| ff_hot | 8.1652 | 152 | 0.599 | right | right | right | right | right | 109 to 132 |

### 1.15 times the fastest band, at the ring's swing

The ring can't run faster than band 0, so for the margin the tap pair takes P3's swing and common
mode measured on band 0 at that corner (table above) and runs at 1.15 times that band's frequency.
Transistor runs `margin115_<corner>` (`margin115b_` at tt and ss_hot), with the output driver of
23 PMOS fins. The ring's swing at 1.15 times its top frequency would be smaller still, so this is
a check of the divider and its buffer at the measured swing, not a bound.

| corner | input (GHz) | swing (mV) | N = 14 | 15 | 16 | 17 | 18 |
|---|---|---|---|---|---|---|---|
| tt | 9.57 | 165 | right | right | right | right | right |
| ss_hot | 8.74 | 127 | right | right | right | right | right |
| ss_cold | 9.67 | 149 | right | right | right | right | right |
| ff_cold | 9.107 | 196 | right | right | right | right | right |
| ff_hot | 9.39 | 152 | right | right | right | right | right |

The slowest setting matters too, since cell 3's dynamic nodes must hold their charge for the
longest time there. At ff_hot, where they leak most, band 31 at code 1023 runs at 5.03 GHz and
N = 18 counts right over six DIV periods (run `slow_ff_hot`).

Each ring-driven count costs 95 to 165 s of CPU at 1 ps (44 to 63 s where a 2 ps step held), and
each margin count 24 to 33 s, with four or five other simulations on the machine.

### From a supply ramp

In the start-up runs (band 13, code 512, N = 16, see the start-up note) the count is right from
the second DIV period after the ring starts, 22.5 to 26.3 ns after the start of a 20 ns ramp, at
every corner.

`benches/divider_tb.sp` drives the buffer and divider from the tap pair at tt, by default at the
band-0 swing (165 mV, common mode 0.583 V) and 9.57 GHz. Run it from `benches/` as
`ngspice -D n=14 -b divider_tb.sp` (likewise `fin`, `swing`, `cm`, `start`, `tstop`, `tstep`).
With N = 18 it divides exactly from the supply ramp on, with the divider drawing 21 uW. Earlier
runs from a 300 mV pair at tt divided every N from 14 to 18 correctly from 4 to 20 GHz. That swing
is about twice what the ring gives at the cold corners, so those runs no longer stand for the
product.

## Open points

These are schematic figures with 0.15 fF of wire on each net, and an extracted layout will be
slower. A change of NS during counting has not been simulated. Cell 3 keeps running when NS4 is low,
though at an eighth of the input rate or less its power is small.
