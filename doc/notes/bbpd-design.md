# bbpd: tap sampler and retiming

## Design

Each of the three tap pairs (P1/N1, P2/N2, P3/N3) drives an always-on preamplifier, an 8-fin
lvt pair with 2 kOhm loads and a triode tail of 45 to 108 uA over corners, whose outputs feed a StrongARM
sense amplifier clocked by SMP. The taps see only the preamplifier gates, so their load does not
change with SMP (0.395 fF while sampling, 0.401 fF in reset, see the tap-load note). The
sense amplifier's input pair has 16 lvt fins a side. The tail has 8 fins and the cross-coupled pairs 4 fins. Four PMOS devices
precharge both sense nodes and both drains of the input pair while SMP is low, so no charge is
left over from the previous decision. A tap's bit is 1 when P was above N at the sampling
instant.

Each sense node drives a one-fin inverter, and the two inverters set a NOR latch (`hold`,
`hold_bar`). The latch keeps the decision while the amplifier precharges, until the next SMP.
The inverters keep the latch's state-dependent load off the sense nodes, which had made the
amplifier favour its previous decision (see the hysteresis note).

A kit DFFLQNx1 retimes each held bit on the falling edge of CKR and drives S0, S1 or S2 directly.
SMP rises about 19 ps after CKR (17 to 22 ps over the corners), so a flop on CKR's rising edge
would race the sampler. On the falling edge the held bit has settled for more than a nanosecond,
and it stays until the next SMP, another 1.25 ns later.

Our detector has no flip-flop with a reset path, so the reset delay that flip-flop detectors
need does not apply. The amplifiers reset while SMP is low, and the latch is simply overwritten.

## Timing and latency

| event | time after REF edge k |
|---|---|
| CKR rises | 34 ps |
| SMP rises, taps sampled | 52 ps |
| `hold` settled, 1 mV input | 81 ps |
| CKR falls, S0..S2 updated | 1.28 ns plus clock to output |
| logic register takes S0..S2 on CKR's rising edge k+1 | 2.53 ns |

The logic therefore reads, on each rising edge of CKR, the sample taken one REF cycle earlier.

## Sextant code

S[2:0] is {S2, S1, S0}. With P1's rising crossing at phase 0, and the other taps at 60 degree
steps as the ring gives them, the code at each sextant centre is:

| phase (degrees) | 30 | 90 | 150 | 210 | 270 | 330 |
|---|---|---|---|---|---|---|
| S[2:0] | 3 | 1 | 5 | 4 | 6 | 2 |

The two lock states differ by 180 degrees, so they read complementary codes (3 against 4, for
example).

## Results

`cd benches && ngspice -b bbpd_tb.sp`. The testbench drives SMP and CKR from refpulse, and the
taps from six sine sources through 1 kOhm, with 60 degree steps. It runs:

- three sextant runs, in which the taps run 1/6 period ahead of REF each cycle, so six cycles
  sample the six sextant centres. The runs cover 300 mV and 0.5 V at 6.47 GHz, 250 mV and 0.45 V
  at 5.67 GHz, and 350 mV and 0.6 V at 7.13 GHz (swing single-ended, peak to peak). Each code is
  read at the rising edge of CKR that follows the sample by one cycle;
- a resolution run with DC inputs of 20, 10, 5, 2 and 1 mV, each sign in turn, so that every
  decision follows the opposite one;
- a bisection of the crossing time of a 6.4 GHz, 300 mV tap against the first SMP edge, for a
  rising and a falling crossing of P1 over N1.

| figure | printed as | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| wrong codes in 18 samples | code_errors | 0 | 0 | 0 | 0 | 0 |
| smallest input resolved (mV) | resolution_mv | 1 | 1 | 1 | 1 | 1 |
| SMP to `hold`, 1 mV (ps) | decision_ps_1mv | 29.4 | 40.1 | 34.9 | 22.4 | 26.5 |
| tap load while sampling (fF) | input_cap_ff | 0.99 | 0.83 | 0.87 | 1.24 | 1.16 |
| tap load in reset (fF) | input_cap_reset_ff | 0.36 | 0.34 | 0.34 | 0.38 | 0.38 |
| source to tap delay (ps) | tap_lag_ps | 0.51 | 0.49 | 0.49 | 0.53 | 0.53 |
| sampling offset, rising (ps) | sampling_offset_rising_ps | 3.18 | 4.15 | 4.00 | 2.44 | 2.28 |
| sampling offset, falling (ps) | sampling_offset_falling_ps | 3.18 | 4.15 | 4.00 | 2.44 | 2.28 |
| power with loads (uW) | power_uw | 3.7 | 3.4 | 3.1 | 4.3 | 4.9 |

The sampling offset is the time from SMP's midpoint to the crossing that leaves the amplifier
undecided, taken at the source. About 0.5 ps of it is the delay of the 1 kOhm source into the tap
(tap_lag_ps), so the amplifier samples about 2.7 ps after SMP's midpoint at tt. It is the same
for both crossing directions and for all three taps, so the SMP trim in refpulse absorbs it at
one corner. Over the corners it moves by 1.9 ps, mostly in the same direction as refpulse's
SMP delay, so the two add.

The table above is from the first detector, without preamplifiers. With them, at tt, the
testbench reads no wrong code, 1 mV resolution, 30.3 ps from SMP to `hold` at 1 mV, and a
sampling offset of 0.96 ps for both crossing directions, about 156 uW in all. The other corners
were not rerun.

Mismatch was first estimated from the fins (22 mV at 3 sigma at the taps). Seeded runs since
give 33 mV at tt and 29 mV at ss_cold, about 3.7 ps at the taps' slope in lock (see the bbpd
mismatch note).

## Open points

- Taken together with refpulse, the amplifier's effective sampling instant lies 7.7 ps after the
  INJ centre at tt (4.5 ps of SMP delay plus 3.2 ps of sampling offset), and between 6.3 and
  10.2 ps at the other corners. A fixed trim cannot hold that spread within the 1 ps budget.
- The stand-in source is 1 kOhm with only the wire on the tap. The ring's taps carry 20 fF or more
  besides, which will take up more of the kickback and add its own delay, so the offset must be
  measured again on the ring.
- The offset in picoseconds rests on a sine's slope at the measured swing, since the taps were
  not probed in lock.
