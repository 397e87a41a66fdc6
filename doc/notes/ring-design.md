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
| INJ | full-swing injection pulse, once per reference period |
| VBI | gate of the injection current sources, with its own decoupling in the bias block |
| VBN | gate of the stage 1 and 2 tails |
| VBN3 | gate of the stage 3 tail |
| VBP3 | gate of the stage 3 PMOS loads |
| IDAC | stage 3 tail node, where the DAC sinks its current |
| B0..B4 | band code, 1 switches capacitance in, so code 0 is the fastest band |
| R0..R2 | coarse range as a thermometer code, range r has R0 to R(r-1) high, so range 0 is the fastest |
| P1 N1 P2 N2 P3 N3 | ring taps |

## Stages

Stages 1 and 2 are identical at rest. Each has 1 kohm loads (ideal, scaled by rfac), a 64-fin
pair (nmos_lvt, 20 nm) and a 49-fin tail (40 nm, 25 fins on VBN and 24 on VBI behind a switch),
for about 450 uA. The pair runs at a gm/Id of about 17, so the small-signal gain gm*R is about 3.3.

Stage 3 has 16-fin PMOS loads with their gates at VBP3 (about 0.6 V below VDD, held there by
the bias block), in triode over most of the swing. Its tail copies a one-fin replica of these loads 20 times (see the bias note), 362 uA at
tt, and the DAC adds up to 164 uA at IDAC. More current pushes the loads towards saturation and
raises their resistance, so the ring slows as the DAC code rises, at every corner.

## Injection

While INJ is high, every stage's tail changes. Stage 1 gains 240 fins on VBI (Ni1 behind Ns1),
stage 2 loses its 24 switched fins (Nr2, whose switch a local inverter of INJ opens), and stage 3
gains 40 fins on VBN3 (Ni3 behind Ns3). Stage 1's added current moves the phase, stage 2's
removal speeds the ring and stage 3's addition slows it, so the injection's mean pull stays near
zero. Stage 2 keeps at least its fixed 25 fins, so its swing never collapses. At rest stages 1 and
2 carry the same tail, 25 fins on VBN and 24 on VBI behind a switch. The note on the torn injected
cycle gives the settings compared and the lock range.

## Capacitance

Every capacitor on the taps is the gate of an nmos_slvt device at 80 nm. The fixed load is 111
fins on each tap with its channel at VSS. Each band bit switches 4, 8, 16, 32 or 64 fins on each
tap: the channel node of a bit's six capacitors is driven by an inverter from Bk, so B high puts
it at VSS (gates inverted, capacitance in) and B low puts it at VDD, which leaves about a seventh.
The three differential pairs of taps draw no net current from that node at the ring frequency,
so one small inverter serves six capacitors.

The coarse range switches 36, 40 and 88 more fins on each tap in the same way, from R0, R1 and R2,
except that each PMOS is half its pull-down, so that a range leaves as fast as it comes.
These are 9, 10 and 22 times band bit 0, so range r + 1 at band b carries the same load as range r
at band b + 9, 10 or 22. All four ranges therefore form one row of 73 loads, and the logic's hops
cross a range end as they cross a band. At tt the ring bench reads band 0 of ranges 1, 2 and 3
within 0.07% of the setting that shares its load (positions 9, 19 and 41 in the table), against
band steps of 1.2 to 2%. Range 2
carries 187 fins in and R2's 88 out, close to the 198-fin fixed load of the ring before the ranges,
and it reads within 0.2% of that ring at both ends of the band code (8.212 against 8.196 GHz at
band 0, code 0, and 5.2153 GHz for both at band 31, code 1023, tt).

| range | R2 R1 R0 | positions of bands 0 to 31 |
|---|---|---|
| 0 | 0 0 0 | 0 to 31 |
| 1 | 0 0 1 | 9 to 40 |
| 2 | 0 1 1 | 19 to 50 |
| 3 | 1 1 1 | 41 to 72 |

Gate capacitance is used because it does not follow cfac, and in the kit's models it moves
against rfac: per fin it is about 45% lower at ss than at ff, while the ideal loads are 50%
higher. So R*C holds within a few percent, and the corner spread at a fixed band and code is
small: at band 0, code 0 the five corners lie within 7.5% of each other (7.59 GHz at ss_hot to
8.16 GHz at ff_hot), against 2.9x for the first ring. The band capacitors are binary, which gives
equal steps in period. The largest step is 1.4 to 1.7%, at the fast end or at the B4 carry, well
inside the 4.5% aimed for.

## Results

From the `ring` bench (transistors). The bench drives the ring with its real next stages: the
detector (SMP and CKR at 400 MHz from kit inverters), both output buffers with 20 fF on the
serializer's pair and the divider's clock gates on the other, the top's wire, and every range,
band and code line through a kit BUFx2. It measures each of the 73 loads of the four ranges at
codes 0 and 1023, in the fastest range that has it, with one transient for each code. Overlap is
how far the next load at code 0 lies above a load at code 1023, so it includes the step from band
31 of one range to the next range. Drift is the frequency change at the load nearest 6.4 GHz, code
512, from -40 to 125 C at the corner's process and supply.

| setting | f_low (GHz) | f_high (GHz) | overlap min | band step max | DAC range min | DAC step max | drift | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 4.254 | 11.374 | 6.18% | 2.02% | 7.88% | 0.0091% | +6.26% | 293 s |
| ss_hot | 4.354 | 10.720 | 5.50% | 1.79% | 6.92% | 0.0077% | -0.76% | 377 s |
| ss_cold | 4.325 | 10.938 | 4.72% | 1.92% | 5.89% | 0.0090% | -0.76% | 283 s |
| ff_cold | 3.721 | 10.920 | 6.16% | 2.36% | 8.49% | 0.0100% | +12.87% | 507 s |
| ff_hot | 4.266 | 12.339 | 9.69% | 2.17% | 12.02% | 0.0142% | +13.60% | 466 s |
| ff_cold, rfac and cfac 1.2 | 2.571 | 7.771 | 7.32% | 2.35% | 9.80% | 0.0132% | | 519 s |
| ss_hot, rfac and cfac 0.8 | 5.462 | 13.181 | 3.47% | 1.73% | 5.22% | 0.0062% | | 317 s |

The corners are standalone runs (`python3 -m benches.ring_bench --corner C`), the crossings
`signoff sim signoff/naplock.toml ring --corner C --at rfac=R --at cfac=R`, each beside other
simulations on the 8 cores. The runs at ff_cold repeated sweeps at 2 ps after the 3 ps step
collapsed. Before the range switches' PMOS grew, the ss_cold and ff_cold crossing runs read the
same figures within 0.2%, and the overlap within 0.2 points. Every
row is met, at the crossings too. The worst overlap sits in range 0, whose bands are 2 to 2.4%
apart. The least margins are at the
ss_hot crossing, 2.5% on f_low and 0.47% on the overlap, where the DAC's range is narrowest.

Before the ranges, with the present stages, the same bench read:

| corner | f_low (GHz) | f_high (GHz) | overlap min | band step max | DAC range min | DAC step max | drift | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 5.215 | 8.196 | 6.33% | 1.46% | 7.82% | 0.0087% | +6.66% | 256 s |
| ss_hot | 5.311 | 8.059 | 5.60% | 1.31% | 6.86% | 0.0072% | -0.39% | 228 s |
| ss_cold | 5.290 | 8.059 | 4.70% | 1.39% | 5.85% | 0.0079% | -0.39% | 261 s |
| ff_cold | 4.583 | 7.468 | 6.81% | 1.59% | 8.49% | 0.0096% | +13.34% | 354 s |
| ff_hot | 5.233 | 8.655 | 10.29% | 1.49% | 11.93% | 0.0138% | +13.95% | 269 s |

With VBP3 fixed against VSS, an earlier table read f_low 4.92 to 5.30 GHz, f_high 7.59 to
8.16 GHz, overlap 4.09 to 7.49% and drift -6.43% (ss) to +1.87% (ff). Holding the loads' gate
drive against VDD took away the supply's part of the corner spread, so the slow corners got faster
and ff_cold slower, and it changed the drift (see the known limits).

## Tuning near 6.4 GHz

For the model, the band nearest 6.4 GHz at mid code and its frequency at three codes, with the
band step there (mean of codes 0 and 1023) and the mean DAC gain over the whole code.

| corner | band | code 0 | 512 | 1023 (GHz) | band step | mean %/code |
|---|---|---|---|---|---|---|
| tt | 16 | 6.6370 | 6.4158 | 6.1551 | 1.18% | 0.0074 |
| ss_hot | 16 | 6.6271 | 6.4054 | 6.2019 | 1.09% | 0.0065 |
| ss_cold | 16 | 6.5723 | 6.4303 | 6.2045 | 1.14% | 0.0056 |
| ff_cold | 8 | 6.6238 | 6.3806 | 6.0987 | 1.43% | 0.0081 |
| ff_hot | 18 | 6.8039 | 6.3617 | 6.0574 | 1.21% | 0.0114 |

The period is close to linear in the band code, so between bands the model can interpolate the
period. The binary carries stand out, most of all B4's (band 15 to 16): at ss_hot the steps range
from 0.54% to 1.74%, the largest at that carry (ring before the VBP3 loop). Along the code it is
not linear: at tt the four quarters of the code moved the frequency by 0.9%, 1.7%, 1.9% and 1.7%
on that ring, so the gain is lowest near code 0.

## Check against the whole top

This check was made on the ring before the present pulse and VBP3 loop. A free-running run of the whole analog top at tt (every block, injection off, REF running, kit
buffers on every control, `free_running_frequency` of the loop bench, measured over one reference
period from 1.2 to 3.7 ns) gives 6.3982 GHz at band 15, code 512. The ring bench gives 6.3987 GHz
at the same setting (the tt run of `build/ring/signoff_v3`), 0.01% higher. The first ring's bench
was 2.4% slow.

## Supply

At tt the operating point of bias, ring and DAC at code 0 drew 1.38 mA (0.96 mW) before the VBP3
loop, of which the bias took 154 uA. The loop adds about 20 uA. The DAC adds up to 164 uA at code 1023. The detector and buffers are counted
in their own notes.

## Known limits

- Drift from -40 to 125 C is now -0.4% at the slow corners, +6.7% at tt and +13.3 to +13.9% at
  the ff corners (it was -6.4% and +1.9%). The loop holds the loads at the sense device's gate
  drive for the reference current, and that rises by 26 to 52 mV from -40 to 125 C (bias block
  alone, DC), where the resistor's VBP3 made it fall by 25 to 41 mV. At ff this is more than the
  DAC range, so calibrating at one end and running at the other needs several band hops. A sense
  current that falls with temperature would fix it.
- The DAC's gain still varies about twofold along the code. 18-fin loads on stage 3 gave a
  more even gain in a lumped-load run, but the swing at code 0 fell to about 120 mV at ss_hot and
  ff_hot, so the loads stayed at 16 fins.
- The pairs are still 20 nm. Longer pairs would cut flicker noise, at the cost of stage
  bandwidth that the fast bands need.
- The injection lock figures of the first ring (`benches/ring_lock.sp`) have not been repeated on
  this ring. `benches/ring_tb.sp` keeps lumped tap loads and is only a quick look: at tt it gives
  6.162 GHz at band 16, code 512 in 10 s, with 235 mV of swing on P1 and 219 mV on P3.
- The bench's CPU time passed its 4-minute budget at four corners under load. Its two band
  sweeps take about 80% of it.
