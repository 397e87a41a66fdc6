# naplock

naplock is the 6.4 GHz transmit clock of a 12.8 Gb/s half-rate serializer on ASAP7 (0.7 V ±5%,
-40 to 125 °C). It is an injection-locked ring clock multiplier: a three-stage differential CML
ring runs near N × 400 MHz (N = 14 to 18, 5.6 to 7.2 GHz), and a short pulse on each rising REF
edge, switched into the tails of two ring stages, pulls the ring's phase onto the reference once
a cycle. A frequency-tracking loop (FTL) holds the ring's own frequency on N × REF through a
10-bit current DAC, so the injection only has to remove phase error, and lock and relock take a
few reference cycles.

The detector samples all three differential taps at the injection instant. Tail injection is
common-mode, so the ring can lock in either of two states half a period apart; the three samples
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

| figure | value | limit | source |
|---|---|---|---|
| whole loop locks at tt (N = 16) | yes, 16 output cycles in every REF cycle | locks | transistors, `loop` bench at tt |
| cycles to settle after a REF step of T/4 | 3 | at most 20 | transistors, `loop` bench at tt |
| supply power in lock, outputs loaded | 1.24 mW | at most 7 mW | transistors, `loop` bench at tt |
| reference spur at the output, tt | -22.7 dBc | at most -35 dBc at ss | transistors, `loop` bench at tt (preset code, FTL not settled) |
| loop from the other lock state (ring started T/2 later) | locks, settles in 3 cycles | locks | transistors, `make loop-both` at tt |
| ring tuning at tt, band 0 to band 31 | 11.90 to 3.44 GHz | 5.6 to 7.2 GHz at every corner | transistors, `benches/ring_tb.sp` sweep at tt |
| injection pulse width at tt | 39 ps | about T/4 | transistors, `benches/refpulse_tb.sp` at tt |

The figures of the `loop` bench come from one standalone run of `model/naplock_bench.py loop
--corner tt` with band 14 and code 372; the sign-off run repeats it at every corner and its own
figures are in `build/signoff/naplock/`. The settle count is taken from the mean of the last ten
cycles. After the quarter-period step the ring moved to its other lock state, as the review of
the plan expected for a step that lands next to the unstable zero.

The spur at tt is a sawtooth of about 9 ps a reference cycle: the preset code leaves the ring about
0.35% off N × REF while the injection pulses run, and the FTL is far too slow to remove that within
the 46 cycles of the run. The loop will start from the codes of the settled FTL once the model
exists.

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
