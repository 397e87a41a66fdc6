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

SMP comes from a replica of the pulse gate and its driver at a third to a fifth of their size.
The replica is driven from `delay2`, so it sees the first two stages' share of the PW loads,
about half of what the pulse sees, and stays near the pulse's centre as PW changes. Two more
inverters follow (`smp_bar`, SMP). SD[1:0] adds varactor load on `smp_bar` in the same way
(4 and 8 fins), about 2.2 ps a step at tt. A corner that slows the line slows the replica path
alike. The SMP edge runs whether INJ_EN is high or low.

INJ_EN arrives from the logic just after CKR rises, which is inside the pulse. A latch of our own
(clocked inverter and keeper) passes it only while REF is low, so a change takes effect on the
next whole pulse and never chops one. CKR is `ref_buf` through two more inverters, the last with
8 fins for four flop clocks and 10 fF of logic clock.

## Ports

| port | direction | level | load in the testbench |
|---|---|---|---|
| REF | in | CMOS, 400 MHz | from a kit INVx2 |
| INJ_EN | in | CMOS, static | from a kit BUFx2 |
| SD0, SD1 | in | CMOS, static | from kit BUFx2, SMP delay trim |
| PW0..PW2 | in | CMOS, static | from kit BUFx2, pulse width trim |
| INJ | out | CMOS pulse, 20 to 68 ps | the ring's injection switches |
| SMP | out | CMOS, rising once a cycle | 3 fF, the three sense amplifiers |
| CKR | out | CMOS, 400 MHz | four DFFHQNx1 clock pins and 10 fF |

## Results

`cd benches && ngspice -b refpulse_tb.sp` (parameters `pw` and `sd` set the trims). The
testbench drives REF from a 20 ps edge source through INVx1 and INVx2, INJ_EN and the trims from
BUFx2. INJ drives the real ring with its bias block (band 0, no DAC current), so the switch gates
see the ring's own operating point. Delays are taken at half the supply on the first rising edge
with injection on. The figures below are from the five-stage line with the varactor trims and the
replica's first dummy load (13 fins), run once a corner with `pw` at 0 and at 7 and `sd` at 0.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| INJ width at PW = 0 (ps) | 25.8 | 34.3 | 28.6 | 19.8 | 23.8 |
| INJ width at PW = 7 (ps) | 56.0 | 67.8 | 56.4 | 49.6 | 58.8 |
| width a PW step (ps) | 4.3 | 4.8 | 4.0 | 4.3 | 5.0 |
| INJ centre to SMP at PW = 0 (ps) | 10.9 | 14.3 | | 9.0 | 11.0 |
| INJ centre to SMP at PW = 7 (ps) | 8.5 | 11.6 | 9.6 | 6.6 | 8.2 |
| INJ peak over the supply at PW = 0 | 0.93 | 0.94 | 0.95 | 0.90 | 0.90 |

The ss_cold row at PW = 0 was taken after the shunt was added (see below), with the replica's
present 4-fin dummy load, so its SMP delay (6.1 ps) is not comparable and is left out. An SD
step adds 2.2 ps to SMP at tt (6.5 ps from SD = 0 to 3). The dummy load on `replica` was then
cut from 13 to 4 fins, which moves SMP about 6.5 ps earlier at tt (PW = 3, SD = 1: 12.1 ps
before, 5.9 ps after at PW = 2), to bring it onto the locked crossing measured in the lock bench.

At the 0.25 T target a PW setting exists at every corner and N, but not one that serves all
corners at once: for N = 16 ss_hot needs PW of 2 or less and ff_cold 3 or more. The line still
spreads 1.73:1 from ss_hot to ff_cold, more than the window's 1.5:1, and on the present ring the
band code no longer tells those corners apart, so the sequencer cannot pick the right row from
it. The lock-range note gives the table and the widths the lock bench measured in place.

At ss_cold with PW low the width varactors' internal drain nodes left the testbench's operating
point singular. The testbench now carries `.options rshunt=1e8`, as the top-level decks do.

## Open points

- A line whose delay follows the ring's own R and gate capacitance (a resistor-loaded stage with
  the ring's MOS load) would track the ring over corners the way the band code no longer does,
  so PW could follow N alone.
- At PW = 0 INJ peaks at 90 to 95% of the supply, so the shortest settings narrow the injected
  current more than the width suggests.
- The replica load and SD range were set from the lock bench at tt only.
