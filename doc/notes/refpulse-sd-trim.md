# refpulse: four-bit SMP delay trim

The alignment loop steps SD until the sample taken after a dropped pulse reads no correction, so
SD has to reach the PTC's stable zero at every corner, with the sampler's offset of either sign
on top. SD[3:0] is a binary code from 0 to 15 with 8 as the mid code. This note gives the path,
how its fixed part was chosen, the delay against code at the five corners, and the dropped-pulse
timing that the logic relies on.

The path and the delay table below are those of the trim on `delay2`. SMP now starts from
`ref_buf` with a fixed varactor and a 116 nm unit, and its sweeps and the lock bench's figures for
it are in the SMP centre note (`refpulse-smp-centre.md`). The dropped-pulse behaviour and the path
mismatch figures have not been run again on the new path.

## Path

The replica now starts from `delay2` through an inverter with the old replica gate's input
devices (3 NMOS and 1 PMOS fins), so the line and the pulse carry exactly the load they had.
That inverter drives `replica_bar`, which carries the trim, and one 10-fin rvt inverter turns it
into SMP. Each SD bit switches a varactor onto `replica_bar` (1, 2, 4 and 8 fins of slvt at
100 nm), built like the PW loads with the channel node on an inverted bit. The bit drivers are
sized with their loads (2, 2, 4 and 8 fins, see the MSB driver note).

The old path had a three-high replica stack, a 5-fin inverter, a 4-fin dummy load, two more
inverters and 2.2 ps steps. Eight new steps at mid code plus the required 3.1 ps advance left no
room for those stages, so the stack and the two inverters went. The rvt output inverter was kept
because it delays SMP more at the slow corners, where the stable zero lies later, which recovered
about 1 ps of the slow corners' path error on the design deck against an slvt one.

## Fixed part

The lock bench found the sense amplifiers deciding 3.1 ps ahead of the stable zero at tt with
the old SD = 0, 0.6 ps at ss_cold and 2.1 ps at ss_hot (see the note on SMP's boundary from the
decisions). We anchored the mid code to the old path in time from REF, because the SMP path does
not see INJ's load, and aimed SMP at code 8 at tt 3.1 ps before the old SD = 0. The old path gave
SMP 52.77 ps after REF at tt, 68.40 ps at ss_hot and 56.97 ps at ss_cold on this testbench, so the
zero lies near 49.67, 66.30 and 56.37 ps. Code 8 now gives 49.71 ps at tt.

## Delay against code

`benches/refpulse_tb.sp` with `sweep=1` and `tref=1.25n`: SD steps through 0 to 15, one code a
REF cycle, changed in REF's low half through kit buffers, PW = 3, INJ on the ring with its bias.
The table gives SMP's delay after REF's rising edge at the block's input in ps, both taken at half
the supply. The figures are from transistors, one run a corner.

| SD | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 43.63 | 56.83 | 48.01 | 35.13 | 41.29 |
| 1 | 44.45 | 57.66 | 48.74 | 36.00 | 42.23 |
| 2 | 45.24 | 58.45 | 49.46 | 36.83 | 43.09 |
| 3 | 46.02 | 59.25 | 50.17 | 37.66 | 43.97 |
| 4 | 46.78 | 60.02 | 50.86 | 38.46 | 44.80 |
| 5 | 47.54 | 60.78 | 51.54 | 39.26 | 45.65 |
| 6 | 48.27 | 61.53 | 52.21 | 40.04 | 46.45 |
| 7 | 49.00 | 62.27 | 52.87 | 40.80 | 47.26 |
| 8 | 49.71 | 62.99 | 53.53 | 41.55 | 48.04 |
| 9 | 50.42 | 63.71 | 54.17 | 42.30 | 48.82 |
| 10 | 51.10 | 64.42 | 54.80 | 43.02 | 49.56 |
| 11 | 51.79 | 65.12 | 55.43 | 43.75 | 50.32 |
| 12 | 52.47 | 65.81 | 56.06 | 44.46 | 51.04 |
| 13 | 53.15 | 66.50 | 56.68 | 45.18 | 51.78 |
| 14 | 53.81 | 67.18 | 57.29 | 45.88 | 52.48 |
| 15 | 54.48 | 67.86 | 57.90 | 46.58 | 53.20 |

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest step (ps) | 0.82 | 0.83 | 0.73 | 0.88 | 0.93 |
| smallest step (ps) | 0.66 | 0.68 | 0.61 | 0.70 | 0.70 |
| mean step (ps) | 0.72 | 0.74 | 0.66 | 0.76 | 0.79 |
| span below code 8 (ps) | 6.08 | 6.16 | 5.52 | 6.42 | 6.75 |
| span above code 8 (ps) | 4.77 | 4.87 | 4.37 | 5.03 | 5.16 |
| SMP against INJ centre at code 8, new ring (ps) | -0.04 | -0.48 | +1.08 | +0.25 | -1.08 |

Every corner is monotonic with every step under 1 ps. The step is largest at the low codes and
shrinks as the node's load grows, because `delay2`'s own edge sets part of the fall of
`replica_bar` at low codes. The span is therefore short of the +-8 ps aimed for. A larger unit
would gain at most 7% before ff_hot's first step reaches 1 ps.

The sweep at tt drove the ring as committed before the change that keeps half of stage 2's tail
during the pulse, and the other corners the ring after it, so the tt entry of the centre row comes
from the dropped-pulse run on the new ring (edge 2). SMP from REF does not depend on that
load (49.709 ps at code 8 on both rings at tt). INJ's centre does, and it lies 2.9 ps later on the
new ring at tt (SMP 0.04 ps before the centre at code 8 against 2.84 ps after it on the old ring).

## Pulse width

The trim node follows `delay2`, which carries two stages of the PW loads, so the step depends on
PW. On the design deck (10 fF on INJ in place of the ring, which does not change SMP's delay from
REF) the step grows with PW, and at PW = 7 the first step passes 1 ps at the fast corners.

| PW = 7, design deck | tt | ff_cold | ff_hot |
|---|---|---|---|
| largest step (ps) | 0.94 | 1.00 | 1.07 |
| smallest step (ps) | 0.73 | 0.76 | 0.79 |
| span below and above code 8 (ps) | 6.9, 5.3 | 7.3, 5.6 | 7.6, 5.8 |

At PW = 0 and tt the steps are 0.65 to 0.72 ps (5.5 ps below code 8, 4.6 ps above), and SMP stays
within 0.2 ps of the pulse's centre from PW = 0 to 7 at code 8 (+2.43 and +2.25 ps on the design
deck). A unit about 8% smaller (92 nm in place of 100 nm) would bring ff_hot at PW = 7 under 1 ps,
at the cost of 8% of the span everywhere (see the step note).

## Range against the corners

| corner | code at the estimated zero | room below the zero (ps) | room above the zero (ps) |
|---|---|---|---|
| tt | 7.9 | 6.0 | 4.8 |
| ss_hot | 12.7 | 9.5 | 1.6 |
| ss_cold | 12.5 | 8.4 | 1.5 |
| ff_cold | no lock bench data | | |
| ff_hot | no lock bench data | | |

The estimate places the zero at code 7.9 at tt, so the range holds 6.0 ps early and 4.8 ps late
there. At the slow corners the zero lies near code 12.5, so the trim reaches only about 1.5 ps
past it, against the 3.7 to 4.9 ps of 3-sigma sampler offset at ss_cold (see the bbpd mismatch
note). A sampler whose offset pushes the zero later by more than that, with the path mismatch of 1.2 to
1.4 ps at 3 sigma on top (see below), leaves the alignment loop at code 15, and the FTL then
balances up to 3.5 ps short of the zero. The fast corners have no lock bench data, so their zero
is unknown.

The zero estimates come from the old ring. The new ring delays INJ's centre by 2.9 ps at tt, and
if the zero moves with it, code 8 now sits about 3 ps early at tt and the slow corners fall out of
range. The lock bench's decision lag must be measured again on the new ring before the fixed part
is final. The fixed part can be made later without cost (a fixed varactor on `replica_bar` or the
rvt inverter's size), but not earlier, because it already starts from `delay2` with one inverter.

## Path mismatch

The alignment loop also has to absorb the mismatch between INJ's centre and SMP, since the two
paths share only the line up to `delay2`. Eight seeds with `delvtrand` on every refpulse device
(sigma 15 mV over the square root of the fins), the testbench at `tref=1.25n`, SD = 8, PW = 3, on
the new ring, read on REF edge 2.

| figure | tt | ss_cold |
|---|---|---|
| INJ centre to SMP without mismatch (ps) | -0.18 | +1.08 |
| 3 sigma of INJ centre to SMP (ps) | 1.2 | 1.4 |
| largest of 8 from the nominal (ps) | 0.58 | 0.65 |
| 3 sigma of REF to SMP (ps) | 1.6 | 1.9 |
| 3 sigma of the pulse width (ps) | 1.2 | 1.4 |

The path mismatch adds about 1.2 to 1.4 ps at 3 sigma to what the trim must reach, a third of the
sampler's offset. The nominal figure differs from the one in the delay table because edge 2 still
follows the start-up of the ring's bias.

## Dropped pulse

`benches/refpulse_tb.sp` with `sweep=0` (the default, 400 MHz, SD = 8, PW = 3): INJ_EN is driven
through a kit BUFx2 and falls 29 ps after CKR's rising edge 2, then rises again just after edge 3.

| figure | tt, old ring | tt, new ring |
|---|---|---|
| pulses on REF edges 1 to 4 | on, on, off, on | on, on, off, on |
| INJ peak on the dropped edge, over the supply | 0.0007 | 0.0012 |
| INJ width on edges 2 and 4 (ps) | 38.70, 38.85 | 39.03, 39.37 |
| SMP shift on the dropped edge (ps) | -0.40 | -0.40 |
| SMP shift on the next edge (ps) | +0.003 | +0.001 |
| CKR shift on the dropped edge (ps) | -0.33 | -0.33 |
| CKR shift on the next edge (ps) | +0.005 | +0.005 |

When INJ_EN falls just after CKR's rising edge k, the latch is closed (REF is high), so the pulse
on REF edge k is whole and the latch passes the low level when REF falls. The pulse on REF edge
k + 1 is dropped whole, with no runt. INJ_EN must stay low for exactly one CKR cycle, rising again
just after CKR's rising edge k + 1, so that the latch passes the high level in the low half before
edge k + 2. Each further cycle low drops one more pulse. A change of INJ_EN is safe anywhere in
REF's high half, and only the latch's closing at REF's rising edge decides.

SMP and CKR run on. On the dropped edge both come 0.3 to 0.4 ps early, since `ref_buf` no longer
drives the pulse gate's discharge, and on the next edge they are back within 0.01 ps. The sample
the alignment loop reads (one REF cycle after the dropped pulse) is therefore taken with the
normal SMP timing.

Runs: `build/refpulse/tb/` (`sweep_<corner>`, `drop_tt` on the old ring, `drop_tt_ring003f410` on
the new one) and `build/refpulse/mismatch/` (seeds 0 to 8 at tt and ss_cold, 0 without mismatch),
about 9 CPU-minutes a sweep, 4 to 5 a drop run and 1.5 a seed on a loaded machine.
`python3 -m benches.refpulse_bench sweep` (or `drop`) `--corner tt --run FOLDER` runs the same
testbench at any corner and prints the table's figures. Its drop run at tt gave the same shifts
within 0.01 ps.
