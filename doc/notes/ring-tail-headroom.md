# Ring: tail headroom of stages 1 and 2

Stage 2's gates sit at P1/N1's common mode, so its tail node rests one gate-source drop below it.
On the ring of 069f1e6 that was 0.16 V at ss_cold and ss_hot, in the knee of the 40 nm tail
devices, and stage 2 carried 7% less than stage 1 at ss_cold and 12% less at ss_hot. During the
pulse stage 1's added current pulled P1/N1 down by about 0.2 V, and stage 2 fell to 19% of its
rest current at ss_hot and 7% at ss_cold, against the floor of half (DR34, DR50, DR56).

The lifted-tail ring below was built and measured on its own branch, and it is not in the
product: it meets the tail floor, but the loop on it lost range, spur and supply-step lock (see
the last section). The product keeps the ring of 069f1e6, and budget-tail-current stays open.

## What was tried

Four things, all in the stages and the injection:

- The pairs of stages 1 and 2 are slvt. At the same current they drop about 50 mV less between
  gate and source, which lifts both tails by that much.
- A 160 nm PMOS source on each of P1, N1, P2 and N2 carries part of the tail current, 47 uA a tap
  at ss and up to 99 uA at ff_hot, from a local mirror on VBI. The resistors then carry less and
  the taps' common mode rises. Stage 2 gets the same sources as stage 1, so the first two stages
  stay identical at rest.
- Both changes sped the ring up, so the loads went from 1 kohm to 1.1 kohm and the tails from 49
  to 45 fins (23 on VBN, 22 on VBI). The product of tail and load, and with it the swing, is
  nearly what it was.
- During the pulse a PMOS switch from VDD feeds each of P1 and N1. The switches have their own
  inverter of INJ, so they turn on with Ni1. The pulse itself is weaker: Ni1 at 60 fins (240
  before), the feed at 8 fins and Ni3 at 10 fins (40 before). The first form of this ring
  (bef7ba6: Ni1 at 180, the feed at 24 and Ni3 at 40 fins) tore the injected cycle in lock (see
  the failures below).

Stage 2 still loses its switched half (Nr2) during the pulse, which leaves it 53 to 56% of its rest
current. That removal is where most of the curve's phase pull comes from.

## Results

Short deck of bias, ring and DAC (not committed): band 8, code 512, 3 fF on the taps of stages 1
and 2 and 5 fF on stage 3, three 40 ps INJ pulses through kit inverters, transistors. A stage's
current is the sum of its pair's two channel currents, and the least value from the pulse's start
to 150 ps after its end is taken against the mean over 1.40 to 1.95 ns.

| corner | tail 1 at rest | tail 2 at rest | stage 2 against stage 1 at rest | stage 2, least in the pulse | stage 1's added current | P1/N1 dip in the pulse | band 8 frequency, ring of 069f1e6 and now |
|---|---|---|---|---|---|---|---|
| tt | 0.30 V | 0.28 V | -1% | 56% | 0.93 times | 33 mV | 6.667 and 6.689 GHz |
| ss_hot | 0.28 V | 0.25 V | -3% | 54% | 0.87 times | 32 mV | 6.494 and 6.645 GHz |
| ss_cold | 0.28 V | 0.26 V | -1% | 55% | 0.98 times | 26 mV | 6.567 and 6.645 GHz |
| ff_cold | 0.33 V | 0.33 V | 0% | 55% | 1.02 times | 25 mV | 6.098 and 6.135 GHz |
| ff_hot | 0.31 V | 0.28 V | -3% | 55% | 0.85 times | 31 mV | 6.885 and 6.932 GHz |

Stage 1's added current is its peak in the pulse less its rest current, over its rest current.
It is now under the 1.5 to 3 times of the pulse budget, which the first form of this ring met
(1.9 to 2.4 times) at the cost of a torn cycle.
The lock bench reads the same figures on the whole top at the slow corners (`tail1_min_pct` to
`tail3_min_pct`, `tail1_rest_mv` and `tail2_rest_mv`), and its runs are in the lock-range note.
There stage 2 keeps 53.6% at ss_cold and 54.2% at ss_hot.

## In the loop

The loop bench on the ring of 75da400 (`python3 -m benches.loop_bench loop --corner C --run
build/loop/c5_C`, transistors, with at most two simulations at once) locked and settled from the
quarter-period step in 3 cycles at tt and ss_hot. The figures against those of the CI run of
9c7a1dd on the ring before:

| figure | tt | tt, ring of 069f1e6 | ss_hot | ss_hot, ring of 069f1e6 |
|---|---|---|---|---|
| settle (cycles) | 3 | 3 | 3 | 1 |
| power (mW) | 1.532 | 1.50 | 1.126 | 1.09 |
| spur, worse edge (dBc) | -34.8 | -40.8 | -36.3 | -40.9 |
| half-periods (%) | 47.97 to 52.51 | 48.9 to 50.5 | 46.69 to 52.15 | 46.7 to 52.1 |
| largest CKP edge distance from its cycle's line (ps) | 4.54 | 0.92 | 4.55 | 3.61 |
| correction c of each pulse (ps) | -2.26 | 1.51 | -0.68 | -0.30 |
| ftl_direction | 1 | 1 | 1 | 0 |
| model_match (%) | 2.6 | 3.8 | 9.3 | 13.5 |

The edge shift is over its 3 ps budget at both corners, and the spur follows from it. Row spur
(at most -35 dBc at ss) holds at ss_hot with 1.3 dB to spare. ss_cold, ff_cold and ff_hot were
not run in the loop on this ring.

## Failures on the way

- Lift sources of 40 nm ran in triode at the top of the swing, where the tap comes within a few
  tens of millivolts of VDD. They acted as a resistor across the load, the swing fell by about
  30 mV and the ring ran 8% faster at ss_cold (7.07 against 6.57 GHz at band 8). At 160 nm they
  stay saturated there.
- Wider slvt pairs (128 and 192 fins) lowered the gate-source drop further, but at ss_hot the pairs'
  own drain-source voltage shrank as the tail rose. The swing of stage 1 fell to 104 mV and the
  ring ran 14 to 26% faster (7.43 and 8.18 GHz against 6.49 GHz). The pairs stay at 64 fins.
- The first loop run on this ring, with 40 fins still added to stage 3's tail during the pulse
  (bef7ba6, `python3 -m benches.loop_bench loop --corner tt --run build/loop/final_tt`,
  transistors), locked but tore the injected cycle: `edge_shift_ps` 9.51, half-periods 43.47 to
  55.04% (rows 45 and 55) and a spur of -30.8 dBc. The cause was stage 3's pulse (Ni3). On the old
  ring stage 1's pair ran short of headroom in the pulse and its pull stayed small, and Ni3 was
  sized against it. With P1/N1 held, stage 1 pulls harder and Ni3 on top of it moved one edge. Ni3
  is now 10 fins, with Ni1 at 60 and the feed at 8 fins to keep the curve's mean. The table below
  is from a short locked deck (bias, ring and DAC, a 0.27-period pulse every 16 free-running
  periods at band 8, code 512, not committed), which reads the largest distance of a P3-N3 rising
  edge from the straight line through its cycle's edges.

  | ring | corner | edge off its line | half-periods |
  |---|---|---|---|
  | 069f1e6 | tt | 1.56 ps | 48.5 to 52.7% |
  | bef7ba6 | tt | 8.40 ps | 45.0 to 55.2% |
  | bef7ba6 | ss_hot | 8.30 ps | 44.9 to 54.0% |
  | bef7ba6, no feed on P1/N1 | tt | 0.89 ps | 49.3 to 50.9% |
  | bef7ba6, feed at 8 or 12 fins | tt | 5.46 and 7.10 ps | 46.1 to 54.3% |
  | bef7ba6, Ni1 at 60 to 120 fins | tt | 7.03 to 8.25 ps | 45.1 to 55.0% |
  | bef7ba6, Nr2 at 14 fins | tt | 8.89 ps | 44.4 to 55.5% |
  | bef7ba6, Ni3 at 80 fins | tt | 9.98 ps | 44.4 to 55.6% |
  | bef7ba6 without Ni3 | tt | 1.77 ps | 49.2 to 51.7% |
  | bef7ba6 without Ni3 | ss_hot | 0.89 ps | 49.8 to 50.9% |
  | bef7ba6 without Ni3 | ss_cold | 3.97 ps | 47.5 to 53.1% |
  | bef7ba6 without Ni3 | ff_hot | 0.65 ps | 49.8 to 50.7% |
  | bef7ba6, Ni3 at 20 and Ni1 at 120 or 180 fins | tt | 6.00 and 5.99 ps | 46.1 to 54.0% |
  | bef7ba6 without Ni3, Ni1 at 30 and the feed at 4 fins | tt | 1.73 ps | 49.0 to 51.4% |
  | committed: Ni3 at 10, Ni1 at 60, the feed at 8 fins | tt | 4.01 ps | 47.3 to 52.7% |

  The short deck read the loop's torn edge within 1.1 ps on both rings at tt (9.51 and 0.92 ps in
  the loop bench).
- The lock bench's rest window for the tail currents ended a fraction of a picosecond after the
  record, and the bench stopped with "the averaging window must lie inside the record". The window
  now ends at the record's last point.

## Stage 1's current and the curve's mean

With the common mode held, stage 1's added current moves mostly the curve's mean. In lock-bench
runs at N = 18 at ss_hot (transistors, `build/lock/V_18_ss_hot`, on the ring a step before the
committed lift reference), Ni1 at 120, 180, 240, 360 and 480 fins gave means of -2.96, -0.64,
+2.33, +7.33 and +9.82 ps, while half of advance plus retard stayed between 13.1 and 16.6 ps. So
Ni1 sets the mean, and with Ni3 at 40 fins 180 fins centred the curve at both slow corners. More
stage 3 current (Ni3 at 60 and 80 fins) moved it by less than 2 ps and took nothing off the
lesser side. Ni3 does carry part of the phase pull: without it the mean rose to +8 ps at ss_hot
and half of advance plus retard fell from 13.2 to 10.6 ps at N = 18. The committed pulse (Ni1 at
60, Ni3 at 10 fins) keeps the mean within -0.5 ps at ss_hot and -3.2 ps at ss_cold, with 9.3 ps
of phase-dependent pull at N = 18 at ss_hot.

## Why it was not taken in

On the weaker pulse that keeps the injected cycle whole, the lock range fell to 0.334% at ss_hot
and 0.620% at ss_cold (lock bench, transistors), against 0.495% and 0.696% on the ring of
069f1e6. The loop at tt read a spur of -34.8 dBc and an edge shift of 4.5 ps, and at ss_hot the
ring lost lock on both 10 mV supply steps. The stronger pulse reached 0.817% at ss_cold but tore
the injected cycle (9.51 ps edge shift, half-periods 43.47 to 55.04% at tt). The next attempt
has to add the phase pull without stage 1's added current, for example a pulse on stage 3 alone
with the tails lifted.
