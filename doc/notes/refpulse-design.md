# refpulse: reference buffer and injection pulse

## Design

REF enters through two inverters (`ref_bar`, `ref_buf`). The buffered edge starts a delay line of
seven slvt inverters at 40 nm length, and a three-input NAND combines `ref_buf`, the inverted
line output `delay7` and the latched enable. A 24-fin inverter drives INJ into the ring's two
injection switches (160 fins each). The pulse therefore lasts one line delay, about T/4 at
6.4 GHz. We chose slvt at 40 nm because it moved least from ss_hot to ff_cold among the flavours
we tried (1.73:1 for slvt against 1.83:1 for lvt and 1.97:1 for rvt).

SMP comes from a replica of the pulse gate and its driver at a third to a fifth of their size.
The replica is driven from `delay2`, two line stages after `ref_buf`, and its dummy gate load
(`Nreplica_load_n/p`) was sized so that its edge matches INJ's when INJ drives the real ring.
Two more inverters follow, so SMP rises a few picoseconds after the centre of the INJ pulse. A
corner that slows the line slows the replica path alike, which keeps SMP near the centre. The
SMP edge runs whether INJ_EN is high or low.

The delay from INJ's centre to SMP is set by one device pair, the dummy inverter
`Nsmp_trim_n/p` on `smp_bar`. Both devices carry the same fin count, now 4, and each fin adds
about 0.5 ps (3.1 ps at 1 fin, 4.5 ps at 4, 6.5 ps at 8 and 10.0 ps at 16, at tt). A coarser
step, not simulated yet, is to drive the replica from `delay4` instead of `delay2`, which adds
two line stages of about 5 ps each.

INJ_EN arrives from the logic just after CKR rises, which is inside the pulse. A latch of our own
(clocked inverter and keeper) passes it only while REF is low, so a change takes effect on the
next whole pulse and never chops one. CKR is `ref_buf` through two more inverters, the last with
8 fins for four flop clocks and 10 fF of logic clock.

## Ports

| port | direction | level | load in the testbench |
|---|---|---|---|
| REF | in | CMOS, 400 MHz | from a kit INVx2 |
| INJ_EN | in | CMOS, static | from a kit BUFx2 |
| INJ | out | CMOS pulse, 39 ps | the ring's injection switches |
| SMP | out | CMOS, rising once a cycle | 3 fF, the three sense amplifiers |
| CKR | out | CMOS, 400 MHz | four DFFHQNx1 clock pins and 10 fF |

## Results

`cd benches && ngspice -b refpulse_tb.sp`. The testbench drives REF from a 20 ps edge source
through INVx1 and INVx2, and INJ_EN from BUFx2. INJ drives the real ring with its bias block
(band 0, no DAC current), so the switch gates see the ring's own operating point. Delays are
taken at half the supply on the first rising edge with injection on.

| figure | printed as | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| INJ width (ps) | pulse_ps | 38.9 | 51.5 | 42.6 | 30.9 | 37.2 |
| INJ centre to SMP (ps) | smp_delay_ps | 4.5 | 6.1 | 4.9 | 3.8 | 4.9 |
| REF to CKR (ps) | ckr_delay_ps | 33.6 | 46.6 | 39.2 | 25.1 | 29.5 |
| INJ peak over the supply | inj_swing | 0.995 | 0.996 | 1.003 | 0.987 | 0.983 |
| INJ rise time, twice 25 to 50% (ps) | inj_edge_ps | 9.4 | 11.9 | 8.3 | 8.3 | 10.0 |
| INJ below vdd/4 with INJ_EN low | inj_off | 1 | 1 | 1 | 1 | 1 |
| SMP present with INJ_EN low | smp_when_off | 1 | 1 | 1 | 1 | 1 |
| INJ width after INJ_EN returns (ps) | pulse_again_ps | 39.0 | 51.5 | 42.6 | 30.9 | 37.2 |
| power with loads (uW) | power_uw | 11.1 | 10.3 | 8.8 | 13.8 | 16.9 |

The width must stay within 30 to 45 ps. It does at four corners but reaches 51.5 ps at ss_hot,
where the locking strength falls to sin(2 pi f tau) = 0.72 at 7.2 GHz. It stays clear of T/2
(69 ps at 7.2 GHz). The SMP delay moves by 2.3 ps over the corners, against an alignment budget
of about 1 ps. The sense amplifier adds its own offset, which moves the same way (see the bbpd
notes).

## Open points

- The width at ss_hot is 6.5 ps over the window. A plain inverter line spreads 1.67:1 across the
  corners while the window is 1.5:1, so it needs compensation, not resizing.
- The replica load matches the ring as it is now. A change in the ring's switch size needs a new
  INJ driver and a new `Nreplica_load_n/p` size.
- The ring in the testbench runs free, so the INJ load is that of an unlocked ring, and the width
  moves by about 0.1 ps from one pulse to the next.
