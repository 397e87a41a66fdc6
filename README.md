# naplock

naplock is the 6.4 GHz transmit clock of a 12.8 Gb/s half-rate serializer on ASAP7 (0.7 V ±5%,
-40 to 125 °C). It is an injection-locked ring clock multiplier: a three-stage differential CML
ring runs near N × 400 MHz (N = 14 to 18, 5.6 to 7.2 GHz), and a short pulse on each rising REF
edge, switched into the tails of two ring stages, pulls the ring's phase onto the reference once
a cycle. A frequency-tracking loop (FTL) holds the ring's own frequency on N × REF through a
10-bit current DAC, so the injection only has to remove phase error, and lock and relock take a
few reference cycles.

The detector samples all three differential taps at the injection instant. Tail injection is
common-mode, so the ring can lock in either of two states half a period apart. The three samples
give the ring's phase in sixths of a period, and the logic reads early or late the same way in both
states.

```
 REF ─►[refpulse]──INJ (pulse, ~T/4)──────────────────────► tails of ring stages 1, 2
 INJ_EN ─►│ ├─SMP (replica of the INJ edge)─►[bbpd]◄── P1 N1 P2 N2 P3 N3    S[2:0] (CKR domain)
          │ └─CKR (logic clock) ────────────►[retime]─────────────────────────────────────┐
 [bias]─VBN,VBN3,VBP3,VBD─►[ring, BAND[4:0] caps]─P3/N3─►[outbuf]─CKP/CKN─► serializer (20 fF each)
                             ▲ stage-3 tail          └──P3/N3─►[outbuf]─►[divider /N]─DIV─┐
 [dac, 10 b]── IDAC ─────────┘                                                            ▼
    ▲ T[14:0] L[5:0]   [logic @ CKR: FTL integrator, sextant decode, presets]             │
    └──────────────────────────────── BAND, DAC, INJ_EN, NSEL ◄──────────────────────────┘
```

## Results

This is a first cut: every block is in transistors and the whole loop locks at the typical
corner. Most rows of the specification are not met or not measured yet, and each of them is
listed in `signoff/pending`.

The loop figures below come from `signoff run signoff/naplock.toml` on 2026-12-21 (the `loop`
bench: the whole transistor deck with the logic in d_cosim, N = 16, from preset codes, ten
reference cycles after lock-in, a REF step of T/4, then 30 cycles). Every figure is from
transistors.

| corner | preset band, code | locked | settle after T/4 (cycles) | power (mW) | spur (dBc) |
|---|---|---|---|---|---|
| tt | 13, 710 | yes | 4 | 1.28 | -22.2 |
| ss_hot | 3, 431 | no | not settled | 0.94 | -22.0 |
| ss_cold | 7, 415 | yes | 3 | 0.86 | -22.7 |
| ff_cold | 31, 1023 | no | not settled | 1.66 | -16.5 |
| ff_hot | 24, 743 | yes | 4 | 1.91 | -20.3 |

The limits are: lock at every corner, settling within 20 cycles, at most 7 mW at tt and at most
-35 dBc at the slow corners. The settle count is taken against the mean of the last ten cycles.
After the quarter-period step the ring moved into its other lock state, as the review of the plan
expected for a step that lands next to the unstable zero. A standalone run at tt started half a
period later (`make loop-both`, same presets) locked in the other state, settled in 4 cycles after
the step and then sat in the first state. In these runs CKP's locked delay after REF is 104 ps in
one state and 36.5 ps in the other, 67.5 ps apart instead of T/2 = 78.1 ps, so the two states are
not exact mirror images at the output.

At ff_cold no band reaches 6.4 GHz, because the ring's tuning range does not cover the corner
spread yet. At ss_hot, and as the spur everywhere, the loop suffers from presets taken with the
injection off: each injection pulse kicks the bias of the stage tails, so the ring's mean
frequency under injection differs from the free-running one by 0.3% at tt and by more than the
lock range at ss_hot (see `doc/notes/loop-preset-offset.md`). The FTL is far too slow to remove
that within the run.

![Lock transient at tt](doc/lock_transient.png)

The plot is the `make` run at tt (transistors, band 13, code 710): CKP's delay after each REF
edge, and the DAC code that the logic drives. The ring locks within four cycles, and the step
moves it into its other lock state within four more. The FTL's gain is far too low to move the
code within the run.

Block figures at tt, from the block testbenches (transistors):

| figure | value | testbench |
|---|---|---|
| ring tuning, band 0 code 0 to band 31 code 1023 | 11.90 to 3.44 GHz | `benches/ring_tb.sp` sweep |
| injection pulse width | 38.9 ps | `benches/refpulse_tb.sp` |
| SMP after the pulse centre | 4.5 ps | `benches/refpulse_tb.sp` |
| sampler resolution | 1 mV | `benches/bbpd_tb.sp` |
| output buffer duty cycle at 6.4 GHz | 49.45% | `benches/outbuf_tb.sp` |
| divider, N = 14 to 18 | divides correctly from 4 to 20 GHz | `benches/divider_tb.sp` sweep |

## Using it

| command | does |
|---|---|
| `make` | the whole transistor loop at tt, and `doc/lock_transient.png` |
| `make test` | what CI runs: unit tests, the logic's Icarus test and `signoff run` |
| `make loop-both` | the tt loop started from each lock state |
| `make kit` | run-time copies of the kit's cell netlists and the corner headers, under `build/` |

The project needs ngspice 45 with its OSDI and d_cosim support, Icarus Verilog 13, Python 3.11 with
NumPy (and Matplotlib for the plot), ASAP7 under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run signoff/naplock.toml` runs every bench at the five corners of the specification and
holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows stay open it ends with SIGNOFF OPEN. `signoff sim signoff/naplock.toml loop --corner tt`
runs one bench at one corner while designing.

## Layout

| folder | holds |
|---|---|
| `circuits/` | one block a file as a SPICE subcircuit, and the analog top `naplock.sp` |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | block testbenches, and the behavioural stand-ins used to close the loop first |
| `model/` | the loop bench and the waveform measurements |
| `tests/` | unit tests of the measurements and the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, simulation rates and design notes |
| `tools/` | generators for the run-time kit cell copy and the corner headers |
