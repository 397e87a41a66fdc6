# Ring oscillator

The ring is a three-stage differential CML oscillator. Every stage inverts, and the stages are
connected straight: stage 1 takes P3/N3, stage 2 takes P1/N1 and stage 3 takes P2/N2. The rising
crossings (P above N) therefore come in a fixed order, which the detector logic decodes.

| tap | rising crossing |
|---|---|
| P1 | 0 |
| N2 | T/6 |
| P3 | 2T/6 |
| N1 | 3T/6 |
| P2 | 4T/6 |
| N3 | 5T/6 |

## Ports

| port | use |
|---|---|
| VDD, VSS | supply |
| INJ | full-swing injection pulse, about 39 ps once per 2.5 ns |
| VBN | gate of the stage 1 and 2 tails and of the injection current sources |
| VBN3 | gate of the stage 3 tail |
| VBP3 | gate of the stage 3 PMOS loads |
| IDAC | stage 3 tail node, where the DAC sinks its current |
| B0..B4 | band code, 1 switches a capacitor in, so code 0 is the fastest band |
| P1 N1 P2 N2 P3 N3 | ring taps |

## Stages

Stages 1 and 2 are identical. Each has 1 kohm loads, a 64-fin pair (nmos_lvt, 20 nm) and a
40-fin tail (40 nm) that mirrors the bias diode 20 times, for about 450 uA. The pair runs at a
gm/Id of about 17, so the small-signal gain gm*R is about 3.3. A smaller pair (24 fins) with
750 ohm loads did not oscillate at all.

Stage 3 has 16-fin PMOS loads with their gates at VBP3 = 0.1 V, which keeps them in triode over most
of the swing. Its tail carries 370 uA from VBN3 at DAC code 0, and the DAC adds up to 200 uA at
IDAC, of which about 180 uA reaches the pair because the tail node drops as the current rises.
More current moves the PMOS loads towards saturation and raises their resistance from about 700
to 1000 ohm (small signal), so the stage slows down and the frequency falls with the code.

Stage bandwidths follow the phase condition of Mo, Skafidas and Evans ("A 60-GHz Broad-Band
Frequency Divider in 0.13-um CMOS", Section 3): atan(w/w1) + atan(w/w2) + atan(w/w3) = pi. At band
13 and mid code, the operating point gives about 890 ohm and 57 fF on each stage 1 and 2 output,
so f1 = f2 = 3.1 GHz, and about 830 ohm and 60 fF on stage 3, so f3 = 3.2 GHz. With three nearly
equal poles the small-signal condition predicts 5.5 GHz, while the large-signal ring runs at
6.4 GHz. Over the DAC range f3 moves from about 3.8 GHz (code 0) to 2.6 GHz (code 1023), which is
the fine tuning.

## Bands

Every output carries a fixed 21.5 fF and five binary band capacitors, each switched to VSS by an
NMOS whose width scales with its capacitor.

| bit | capacitor | switch fins |
|---|---|---|
| B0 | 2.2 fF | 4 |
| B1 | 4.4 fF | 8 |
| B2 | 8.8 fF | 16 |
| B3 | 17.6 fF | 32 |
| B4 | 35.2 fF | 64 |

Binary weights give equal steps in period, not in frequency, so the relative step is largest at
the fast end. Near-geometric steps would need a decoded (thermometer-like) band array with more
control lines than B0..B4.

## Injection

INJ switches an extra current source into the tails of stages 1 and 2. Each source is a 160-fin
NMOS on VBN in series with a 160-fin switch on INJ, the switch at the VSS end. During a 39 ps pulse
the source peaks at about 920 uA, twice the 450 uA tail, while the tail itself sags to about
330 uA because the tail node drops. The injection devices load the tail nodes, and going from 80
to 160 fins raised the free-running frequency by about 1%, so the fixed capacitor was set with the
final devices in place. The expected lock range follows Section 4 of the same paper, which scales
with Iinj/Iosc and the pulse's share of the reference period.

## Results at tt

The testbench `benches/ring_tb.sp` runs bias, ring and DAC together, with every control driven by
a kit BUFx2 from a DC level and the agreed loads (1 fF on P1 N1 P2 N2, 4 fF on P3 N3). It measures
the frequency of P1 over N1 between 1 and 3 ns. The sweep `ngspice -b -D sweep ring_tb.sp` gives
every band at DAC codes 0 and 1023.

| band | code 0 (GHz) | code 1023 (GHz) | DAC range | step to next band | overlap with next band |
|---|---|---|---|---|---|
| 0 | 11.898 | 10.925 | 8.9% | 4.53% | 4.2% |
| 1 | 11.382 | 10.424 | 9.2% | 5.01% | 4.0% |
| 2 | 10.840 | 9.900 | 9.5% | 4.51% | 4.8% |
| 3 | 10.372 | 9.448 | 9.8% | 5.37% | 4.2% |
| 4 | 9.843 | 8.945 | 10.0% | 4.40% | 5.4% |
| 5 | 9.429 | 8.548 | 10.3% | 4.75% | 5.3% |
| 6 | 9.001 | 8.143 | 10.5% | 4.24% | 6.0% |
| 7 | 8.635 | 7.795 | 10.8% | 5.34% | 5.2% |
| 8 | 8.197 | 7.386 | 11.0% | 4.04% | 6.7% |
| 9 | 7.879 | 7.086 | 11.2% | 4.30% | 6.6% |
| 10 | 7.554 | 6.783 | 11.4% | 3.85% | 7.2% |
| 11 | 7.274 | 6.521 | 11.5% | 4.42% | 6.8% |
| 12 | 6.966 | 6.236 | 11.7% | 3.65% | 7.8% |
| 13 | 6.721 | 6.010 | 11.8% | 3.85% | 7.7% |
| 14 | 6.471 | 5.779 | 12.0% | 3.46% | 8.2% |
| 15 | 6.255 | 5.579 | 12.1% | 4.53% | 7.3% |
| 16 | 5.984 | 5.333 | 12.2% | 3.25% | 8.7% |
| 17 | 5.795 | 5.159 | 12.3% | 3.43% | 8.6% |
| 18 | 5.603 | 4.984 | 12.4% | 3.09% | 9.0% |
| 19 | 5.435 | 4.830 | 12.5% | 3.50% | 8.7% |
| 20 | 5.252 | 4.663 | 12.6% | 2.93% | 9.4% |
| 21 | 5.103 | 4.526 | 12.7% | 3.08% | 9.4% |
| 22 | 4.950 | 4.389 | 12.8% | 2.78% | 9.7% |
| 23 | 4.816 | 4.267 | 12.9% | 3.37% | 9.2% |
| 24 | 4.659 | 4.125 | 12.9% | 2.64% | 10.0% |
| 25 | 4.539 | 4.017 | 13.0% | 2.77% | 9.9% |
| 26 | 4.417 | 3.906 | 13.1% | 2.52% | 10.3% |
| 27 | 4.308 | 3.808 | 13.1% | 2.84% | 10.0% |
| 28 | 4.189 | 3.700 | 13.2% | 2.40% | 10.6% |
| 29 | 4.091 | 3.612 | 13.3% | 2.53% | 10.5% |
| 30 | 3.990 | 3.520 | 13.3% | 2.32% | 10.8% |
| 31 | 3.899 | 3.440 | 13.3% | | |

The step is the ratio of neighbouring bands at code 0, and the overlap is how far the next band
at code 0 lies above this band at code 1023. The whole sweep takes 6.5 min of CPU (about
30 simulated ns per CPU minute).

| quantity | tt figure |
|---|---|
| tuning, band codes alone (code 0) | 11.90 to 3.90 GHz, 3.05:1 |
| tuning with the DAC | 11.90 to 3.44 GHz, 3.46:1 |
| largest band step | 5.37% (band 3 to 4) |
| smallest overlap | 4.0% (band 1 to 2) |
| 6.4 GHz | band 13 near code 495 (6.387 GHz at code 512) |
| single-ended swing, P1 | 169 to 258 mV peak to peak |
| single-ended swing, P3 | 147 to 314 mV peak to peak, rising with the code |
| common mode | about 0.48 V (P1), 0.55 V (P3) at balance |
| supply current, bias and ring with DAC | 1.32 mA (code 0) to 1.51 mA (code 1023), 0.93 to 1.06 mW |

## Injection lock at tt

`benches/ring_lock.sp` drives INJ through INVx3 and INVx11 from a pulse source with 15 ps edges,
which gives a 39 ps pulse at half supply. It first measures the free-running frequency at band 13
and code 472 (6.4185 GHz, 0.29% above 6.4 GHz), then runs 30 reference cycles with injection.

| figure | result |
|---|---|
| output periods per reference period, cycles 21 to 30 | 16 in every cycle |
| P3 crossing after the INJ edge | 26.17 to 26.27 ps, a spread of 0.10 ps |
| run time | 2 min 10 s for 82 ns (about 38 ns per CPU minute) |

The same deck with `-D code=N` gives the lock edges. At 0.52% and 0.82% above 6.4 GHz the ring
slips (16 and 17 periods alternate), and at 0.76% below it locks with the P3 crossing 118.4 ps
after INJ. The lock range is not centred, because the pulses add tail current and slow the ring.

## Known limits

- The fast side of the lock range is between 0.29% and 0.52% at tt, short of the 0.8% that the
  specification asks at the slow corner. Stronger or wider injection, or a shift of the free-running
  target by the FTL, has to be weighed against the beta budget.
- The swing of P1 and P2 stays below the agreed 250 mV at low codes, and P3 drops to 147 mV at code
  0. More tail current or a higher load resistance would raise it at the cost of common mode.
- The fast-end band step (5.4%) is above the 4.5% aimed for, and the DAC range at band 0 (8.9%) only
  just covers it with 4% of overlap.
- One quick run at the other corners (band 0 code 0, band 13 code 512, band 31 code 1023) shows a
  spread of about 2.9x between ss_hot and ff_cold, well above the 2.25x of R and C alone. The top
  reaches 7.41 GHz at ss_hot, but the bottom is 6.46 GHz at ff_cold, so 5.6 GHz is not reached
  there. The corners need a wider range or a bias that tracks the load.
