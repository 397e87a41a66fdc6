# The ring's range at the passive crossings

Stages 1 and 2 have resistor loads, and the bias sets the tails with a resistor, so the ring's
frequency follows rfac. The tap capacitors are gates, which follow the process instead, so the
corners pair them to cancel: ff with rfac 0.8, ss with rfac 1.2. At the crossings the two work
together. With rfac and cfac at 1.2 at ff_cold, the ring before the ranges ran 5.27 GHz at band 0,
code 0, and 3.17 GHz at band 31, code 1023. With 0.8 at ss_hot, band 31 at code 1023 ran 6.64 GHz
(single settings in the ring bench's deck, transistors). N = 18 at ff and N = 14 to 16 at ss had no
band.

## Fix

We cut the fixed load from 198 to 111 fins a tap and added a coarse range: three more switched
capacitors of 36, 40 and 88 fins, set by R0..R2 as a thermometer code (see the ring's notes). With
the range capacitors out the ring is 1.47 times faster than before at ff_cold with rfac 1.2, and
with all of them in, 1.22 times slower at ss_hot with 0.8. Range 2 is the old load.

The widths are whole multiples of band bit 0, so range r + 1 at band b has the load of range r at
band b + 9, 10 or 22. The logic can then treat the 128 settings as one row of 73 loads, and hop
across a range end as across a band. The ring bench measures each load once, at both code ends,
and checks the claim by measuring band 0 of ranges 1 to 3 beside the load it shares.

## Results

Ring bench, transistors, every load of the four ranges at codes 0 and 1023:

| setting | f_low (GHz) | f_high (GHz) | overlap min | band step max | DAC range min | dac_step max | range match | bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 4.254 | 11.374 | 6.18% | 2.02% | 7.88% | 0.0091% | -0.07% | 293 s |
| ff_cold, rfac and cfac 1.2 | 2.571 | 7.771 | 7.32% | 2.35% | 9.80% | 0.0132% | -0.16% | 519 s |
| ss_hot, rfac and cfac 0.8 | 5.462 | 13.181 | 3.47% | 1.73% | 5.22% | 0.0062% | see below | 317 s |

The worst overlap and the largest step are in range 0, whose bands are 2 to 2.3% apart against
1.2 to 1.5% in range 2. At the ss_hot crossing the overlap keeps 0.47% to spare and f_low 2.5%,
both least where the DAC's range is narrowest (5.2%). All three runs are of the present
ring (see the note on the range switch-off). The ss_hot run's range match read -2.45%, because
band 0 of range 3 came 0.65 ns after five band bits fell, and the bench now measures band 0 of the
ranges first. The ff_cold crossing's sweeps repeated at 2 ps after the 3 ps step collapsed. The tt run is `python3 -m benches.ring_bench --corner tt`, the crossings
`signoff sim signoff/naplock.toml ring --corner ff_cold --at rfac=1.2 --at cfac=1.2` and the same at
ss_hot with 0.8.

The bench now measures 149 settings where it measured 64, and the slow ranges need longer windows.
At tt a first run lost its 3 ps step in the code-0 sweep at a switch that turned two range bits at
once, and repeated at 2 ps (689 CPU-seconds). The extra band-0 settings now come first, from range
3 down, so each switch turns one range bit, and the tt run above kept 3 ps.

## The loop at the crossings (model)

Bench model at each crossing (`make model-crossings`, blocks measured on transistors, the logic's
RTL in the model):

| setting | N = 14 cold start | N = 18 cold start | range chosen | relock | FTL bandwidth |
|---|---|---|---|---|---|
| ff_cold, rfac and cfac 1.2 | 2.643 us | 2.711 us | 0 at every N | 17 cycles | 0.362 MHz |
| ss_hot, rfac and cfac 0.8 | 2.648 us | 2.781 us | 3, and 2 at N = 18 | not relocked | no figure |

At ff_cold every row of bench model is met, and both temperature legs of the drift hop 9 to 10
times with LOCK held. At ss_hot N = 14 and 18 lock, but N = 15 to 17 do not within 5 us. The curve
measured at N = 16 there has beta 2.14, so the locked phase alternates, and the lock range is 0.35
and 0.49% against 0.8%. That is the injection's strength at this crossing, not the range, which
the search picked as planned (range 3, band 14 to 22 at N = 15 to 17).
