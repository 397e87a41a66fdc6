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
| P1 N1 P2 N2 P3 N3 | ring taps |

## Stages

Stages 1 and 2 are identical. Each has 1 kohm loads (ideal, scaled by rfac), a 64-fin pair
(nmos_lvt, 20 nm) and a 40-fin tail (40 nm) that mirrors the bias diode 20 times, for about
450 uA. The pair runs at a gm/Id of about 17, so the small-signal gain gm*R is about 3.3.

Stage 3 has 16-fin PMOS loads with their gates at VBP3 (about 0.1 V), in triode over most of the
swing. Its tail copies a one-fin replica of these loads 20 times (see the bias note), 362 uA at
tt, and the DAC adds up to 164 uA at IDAC. More current pushes the loads towards saturation and
raises their resistance, so the ring slows as the DAC code rises, at every corner.

## Injection

INJ switches an extra current source into the tails of stages 1 and 2: Ni1 and Ni2 on VBI, each
in series with a switch (Ns1, Ns2) at the VSS end. They are sized with the pulse generator, and
the injection notes give their sizes and the lock range.

## Capacitance

Every capacitor on the taps is the gate of an nmos_slvt device at 80 nm. The fixed load is 198
fins on each tap with its channel at VSS. Each band bit switches 4, 8, 16, 32 or 64 fins on each
tap: the channel node of a bit's six capacitors is driven by an inverter from Bk, so B high puts
it at VSS (gates inverted, capacitance in) and B low puts it at VDD, which leaves about a seventh.
The three differential pairs of taps draw no net current from that node at the ring frequency,
so one small inverter serves six capacitors.

Gate capacitance is used because it does not follow cfac, and in the kit's models it moves
against rfac: per fin it is about 45% lower at ss than at ff, while the ideal loads are 50%
higher. So R*C holds within a few percent, and the corner spread at a fixed band and code is
small: at band 0, code 0 the five corners lie within 7.5% of each other (7.59 GHz at ss_hot to
8.16 GHz at ff_hot), against 2.9x for the first ring. The band capacitors are binary, which gives
equal steps in period. The largest step is 1.4 to 1.7%, at the fast end or at the B4 carry, well
inside the 4.5% aimed for.

## Results

From the `ring` bench, run as `signoff sim signoff/naplock.toml ring --corner C` (transistors).
The bench drives the ring with its real next stages: the detector (SMP and CKR at 400 MHz from
kit inverters), both output buffers with 20 fF on the serializer's pair and the divider's clock
gates on the other, the top's wire, and every band and code line through a kit BUFx2. It measures
every band at codes 0 and 1023, with one transient for each code. Overlap is how far band b + 1
at code 0 lies above band b at code 1023. Drift is the frequency change at the band nearest
6.4 GHz, code 512, from -40 to 125 C at the corner's process and supply.

| corner | f_low (GHz) | f_high (GHz) | overlap min | band step max | DAC range min | DAC step max | drift | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 5.150 | 8.034 | 4.91% | 1.49% | 6.44% | 0.0082% | -2.55% | 270 s |
| ss_hot | 5.023 | 7.588 | 4.09% | 1.74% | 5.50% | 0.0071% | -6.43% | 243 s |
| ss_cold | 5.297 | 8.117 | 4.79% | 1.41% | 6.08% | 0.0086% | -6.26% | 262 s |
| ff_cold | 4.924 | 7.913 | 5.52% | 1.60% | 7.19% | 0.0086% | +1.80% | 268 s |
| ff_hot | 5.028 | 8.158 | 7.49% | 1.53% | 9.13% | 0.0106% | +1.87% | 224 s |

The run was `signoff sim signoff/naplock.toml ring --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2
--out build/ring/signoff_v3`, and every row was met. The rows ask at most 5.6 GHz for f_low, at
least 7.2 GHz for f_high, at least 3% of overlap and at most 0.05% a DAC step. The ends of the
range keep 5.4% to spare at the worst corners (5.30 GHz at ss_cold, 7.59 GHz at ss_hot). The
smallest overlap is at band 0 or at the B4 carry (band 15 to 16). The bench CPU time is that of
its ngspice runs, measured by the bench itself, with a load average near 7 on the 8 cores. A run
of nearly the same bench on a quieter machine took 165 to 206 s a corner.

## Tuning near 6.4 GHz

For the model, the band nearest 6.4 GHz at mid code and its frequency at five codes, with the
band step there (mean of codes 0 and 1023) and the mean DAC gain over the whole code.

| corner | band | code 0 | 256 | 512 | 768 | 1023 (GHz) | band step | mean %/code |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 6.5661 | 6.5076 | 6.3987 | 6.2744 | 6.1657 | 1.40% | 0.0062 |
| ss_hot | 11 | 6.5954 | 6.5199 | 6.4183 | 6.3102 | 6.2279 | 1.20% | 0.0056 |
| ss_cold | 16 | 6.5972 | 6.5631 | 6.4612 | 6.3373 | 6.2111 | 1.02% | 0.0059 |
| ff_cold | 12 | 6.6400 | 6.5549 | 6.4320 | 6.2987 | 6.1885 | 1.35% | 0.0069 |
| ff_hot | 14 | 6.7118 | 6.5443 | 6.3802 | 6.2313 | 6.1312 | 1.27% | 0.0088 |

The period is close to linear in the band code, so between bands the model can interpolate the
period. The binary carries stand out, most of all B4's (band 15 to 16): at ss_hot the steps range
from 0.54% to 1.74%, the largest at that carry. Along the code it is not linear: at tt the four quarters of the code move the
frequency by 0.9%, 1.7%, 1.9% and 1.7%, so the gain is lowest near code 0.

## Check against the whole top

A free-running run of the whole analog top at tt (every block, injection off, REF running, kit
buffers on every control, `free_running_frequency` of the loop bench, measured over one reference
period from 1.2 to 3.7 ns) gives 6.3982 GHz at band 15, code 512. The ring bench gives 6.3987 GHz
at the same setting (the tt run of `build/ring/signoff_v3`), 0.01% higher. The first ring's bench
was 2.4% slow.

## Supply

At tt the operating point of bias, ring and DAC at code 0 draws 1.38 mA (0.96 mW), of which the
bias takes 154 uA. The DAC adds up to 164 uA at code 1023. The detector and buffers are counted
in their own notes.

## Known limits

- Drift from -40 to 125 C is -6.3 to -6.4% at the slow corners, more than the whole DAC range at
  ss_hot (5.5%), so calibrating at one end and running at the other needs band hops. With band
  steps near 1.2%, one hop each way does not cover it. The ff corners drift +1.8 to +1.9%.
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
