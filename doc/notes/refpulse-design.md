# refpulse: reference buffer and injection pulse

## Design

REF enters through two inverters (`ref_bar`, `ref_buf`). The buffered edge starts a delay line of
five slvt inverters at 40 nm length with 4 fins, and a three-input NAND combines `ref_buf`, the
inverted line output `delay5` and the latched enable. A 24-fin inverter drives INJ into the
ring's two injection switches. The pulse therefore lasts one line delay. We chose slvt at 40 nm
because it moved least from ss_hot to ff_cold among the flavours we tried (1.73:1 for slvt
against 1.83:1 for lvt and 1.97:1 for rvt).

One width cannot stay within 0.2 to 0.3 of the output period at every corner and N = 14 to 18,
so PW[2:0] lengthens the pulse. Each PW bit drives an inverter whose output holds the channel
node of one varactor on each of stages 1 to 4 (2, 4 and 8 fins at 100 nm per node). With the bit
high the channel node is at VSS, the gates invert and the line slows. With the bit low it is at
VDD and only overlap remains. The loads are gate capacitance rather than `{cfac}` capacitors, so
they move with the line's own corner. The sequencer sets PW from N and the band code (table in
the lock-range note).

SMP has its own path from `ref_bar`, so the PW loads never touch it. Two small rvt inverters
(`smp_a`, `smp_b`) and an lvt buffer (`smp_buf`) drive the trim driver, an rvt inverter whose
output `trim_bar` carries SD's varactors, and a 10-fin rvt inverter turns `trim_bar` into SMP.
An inverter with the old replica's input devices stays on `delay2` as a dummy, so the line and the
pulse keep the load they were sized with. SD[5:0] switches binary varactor load (1 to 32 fins of
slvt at 200 nm, the lowest bit at 190 nm) onto `trim_bar`, built like the PW loads. Code 32 is
the mid code, and a step moves SMP by 0.42 to 0.51 ps (see the SD trim note). The SMP edge runs whether INJ_EN is high or
low.

We tried two versions of this path before settling on it, and each taught us something:

- The trim driver hung straight on `ref_buf`. Its 19 fins slowed `ref_buf`'s edge, and the step
  then fell from 0.55 ps at code 0 to 0.40 ps at code 63 at tt, because the input edge sets part
  of the fall of `trim_bar` while its load is light. A buffer of its own (`smp_buf`) gave steps
  even to within 0.04 ps over the codes.
- With `smp_buf` straight from `ref_bar`, the lock bench put SMP 3.6 to 6.5 ps early of its
  target at tt and 11 to 12.6 ps early at ss_hot. The pulse's centre follows the slvt line, which
  slows more at ss_hot than the trim does, so the path needs stages that slow with the line.
  The two rvt inverters ahead of `smp_buf` do that, but they also slow at ff_cold, where SMP now
  sits up to 8.5 ps late (see the SD trim note).

INJ_EN arrives from the logic just after CKR rises, which is inside the pulse. A latch of our own
(clocked inverter and keeper) passes it only while REF is low, so a change takes effect on the
next whole pulse and never chops one. CKR is `ref_buf` through two more inverters, the last with
8 fins for four flop clocks and 10 fF of logic clock.

## Ports

| port | direction | level | load in the testbench |
|---|---|---|---|
| REF | in | CMOS, 400 MHz | from a kit INVx2 |
| INJ_EN | in | CMOS, static | from a kit BUFx2 |
| SD0..SD5 | in | CMOS, static | from kit BUFx2, SMP delay trim, code 0 to 63 |
| PW0..PW2 | in | CMOS, static | from kit BUFx2, pulse width trim |
| INJ | out | CMOS pulse, 20 to 68 ps | the ring's injection switches |
| SMP | out | CMOS, rising once a cycle | 3 fF, the three sense amplifiers |
| CKR | out | CMOS, 400 MHz | four DFFHQNx1 clock pins and 10 fF |

## Results

`cd benches && ngspice -b refpulse_tb.sp` runs the dropped-pulse case. The parameters `pw` and
`sd` set the trims (3 and 32 by default) and `tref` the REF period. The testbench ramps the
supply, drives REF from a 20 ps edge source through INVx1 and INVx2, and INJ_EN and the trims from
BUFx2. INJ drives the real ring with its bias block (band 0, no DAC current), so the switch gates
see the ring's own operating point. Delays are taken at half the supply. The default run drops the
pulse on REF edge 3 and checks that only that pulse goes, and that SMP and CKR run on.

`python3 -m benches.refpulse_bench sweep --corner C --run FOLDER` steps SD through all 64 codes,
one a REF cycle at 1.6 GHz, with 10 fF on INJ in place of the ring, which makes the deck several
times slower. An early form of this path gave SMP 28.54 ps after REF at code 0 with the ring (0.5 ps
step) and 28.63 ps without it (2 ps step), at tt. `--ring` puts the
ring back, and `--at rfac=1.2,cfac=1.2` runs a passive crossing. The SD table is in the SD trim
note.

The pulse figures below are from the five-stage line with the varactor trims, run once a corner
with `pw` at 0 and at 7, before the SMP path was rebuilt for the four-bit trim. The pulse gate, the
line and the load on `delay2` are unchanged since, so the widths hold for the ring they were taken
on. The SMP rows belong to the replica path on `delay2` and are kept for the record.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| INJ width at PW = 0 (ps) | 25.8 | 34.3 | 28.6 | 19.8 | 23.8 |
| INJ width at PW = 7 (ps) | 56.0 | 67.8 | 56.4 | 49.6 | 58.8 |
| width a PW step (ps) | 4.3 | 4.8 | 4.0 | 4.3 | 5.0 |
| INJ centre to SMP at PW = 0, old path (ps) | 10.9 | 14.3 | | 9.0 | 11.0 |
| INJ centre to SMP at PW = 7, old path (ps) | 8.5 | 11.6 | 9.6 | 6.6 | 8.2 |
| INJ peak over the supply at PW = 0 | 0.93 | 0.94 | 0.95 | 0.90 | 0.90 |

INJ's centre depends on the ring's switch load. The ring that keeps half of stage 2's tail during
the pulse moved it 2.9 ps later at tt with PW = 3 and widened the pulse from 38.7 to 39.0 ps, so
SMP's position against the centre must be read with the ring it was taken on.

At the 0.25 T target a PW setting exists at every corner and N, but not one that serves all
corners at once: for N = 16 ss_hot needs PW of 2 or less and ff_cold 3 or more. The line still
spreads 1.73:1 from ss_hot to ff_cold, more than the window's 1.5:1, and on the present ring the
band code no longer tells those corners apart, so the sequencer cannot pick the right row from
it. The lock-range note gives the table and the widths the lock bench measured in place.

At ss_cold with PW low the width varactors' internal drain nodes left the testbench's operating
point singular. The testbench carries `.options rshunt=1e8`, as the top-level decks do, and now
ramps the supply, because a design deck without the ring still found no operating point at
ss_cold with every SD varactor off.

## Open points

- A line whose delay follows the ring's own R and gate capacitance (a resistor-loaded stage with
  the ring's MOS load) would track the ring over corners the way the band code no longer does,
  so PW could follow N alone.
- At PW = 0 INJ peaks at 90 to 95% of the supply, so the shortest settings narrow the injected
  current more than the width suggests.
- The dropped-pulse run was not repeated on the new SMP path (see the SD trim note).
- The PW = 7 step note belongs to the trim on `delay2`. SMP no longer sees the PW loads.
