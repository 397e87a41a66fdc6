# naplock

naplock is the 6.4 GHz transmit clock of a 12.8 Gb/s half-rate serializer on ASAP7 (0.7 V ±5%,
-40 to 125 °C). It is an injection-locked ring clock multiplier: a three-stage differential CML
ring runs near N × 400 MHz (N = 14 to 18, 5.6 to 7.2 GHz), and a short pulse on each rising REF
edge, switched into the tails of two ring stages, pulls the ring's phase onto the reference once
a cycle. The pulse adds current to stage 1's tail and takes about as much from stage 2's, so its
mean frequency pulls cancel and only the phase pull remains. A frequency-tracking loop (FTL) holds the ring's own frequency on N × REF through a
10-bit current DAC, so the injection only has to remove phase error, and lock and relock take a
few reference cycles.

The detector samples all three differential taps at the injection instant. Tail injection is
common-mode, so the ring can lock in either of two states half a period apart. The three samples
give the ring's phase in sixths of a period, and the logic reads early or late the same way in both
states. With injection off, the same samples and the divided clock measure the ring's frequency
to about 0.02% in 64 reference cycles, so the logic calibrates band and code by itself.

```
 REF ─►[refpulse]──INJ (pulse, 0.2 to 0.3 T)────────► tails of ring stages 1 (+), 2 (-) (bias VBI)
 INJ_EN, SD, PW ─►│ ├─SMP (replica of the INJ edge, SD trim)─►[bbpd]◄── P1 N1 P2 N2 P3 N3   S[2:0]
                  │ └─CKR (logic clock) ────────────────────►[retime]─────────────────────────┐
 [bias]─VBN,VBI,VBN3,VBP3,VBD─►[ring, BAND[4:0] caps]─P3/N3─►[outbuf]─CKP/CKN─► serializer (20 fF each)
                              ▲ stage-3 tail          └──P3/N3─►[outbuf]─►[divider /N]─DIV──────┐
 [dac, 10 b]── IDAC ──────────┘                                                                 ▼
    ▲ T[14:0] L[5:0]   [logic @ CKR: sequencer, band search, fine frequency, FTL, lock/LOL, registers;
    │                   @ DIV: Gray counter and missing-REF detector]
    └───────────────────────────── BAND, DAC, INJ_EN, SD, PW, NSEL, LOCK ◄───────────────────┘
```

## Results

Every figure here is from transistors unless it says model. The table is the clean-clone CI run
of commit 6251608 (`signoff run signoff/naplock.toml`, 2026-12-22, 26 minutes on 8 cores);
`signoff/pending` lists every open row with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| f_low (GHz) | ≤ 5.6 | 5.14 | 5.02 | 5.29 | 4.94 | 5.04 | ring |
| f_high (GHz) | ≥ 7.2 | 8.04 | 7.63 | 8.07 | 7.93 | 8.24 | ring |
| band_overlap (%) | ≥ 3 | 5.63 | 4.80 | 4.70 | 5.57 | 8.90 | ring |
| dac_step, nominal devices (%) | ≤ 0.05 | 0.0089 | 0.0079 | 0.0090 | 0.0087 | 0.0122 | ring |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| settle after T/4 (cycles) | ≤ 20 | 4 | 3 | 3 | 3 | 3 | loop |
| power (mW) | ≤ 7 at tt | 1.46 | 1.05 | 1.04 | 2.03 | 2.09 | loop |
| spur, worse edge (dBc) | ≤ -35 at ss | -28.3 | -29.2 | -27.1 | -34.9 | -31.1 | loop |
| half-period min, max (%) | 45, 55 | 48.5, 55.6 | 47.5, 63.3 | 49.4, 54.1 | 49.2, 50.1 | 47.2, 55.8 | loop |
| ftl_direction | 1 | 1 | 0 | 0 | 1 | 1 | loop |
| model_match (%) | ≤ 20 | 223 | 148 | 199 | 38 | 72 | loop |
| logic_failures, reset_unknowns | 0, 0 | 0, 0 | | | | | logic |

The whole transistor loop locks at every corner and settles from a quarter-period step within
3 to 4 reference cycles. The pulse adds current to stage 1's tail and takes it from stage 2's, so
each pulse advances or retards the ring by its phase (`doc/notes/ring-opposite-injection.md`).
The loop bench's own phase-transfer curves at N = 16 give 0.62 to 1.28% of lock range each side,
beta 1.00 to 1.21 and an injection shift of 0.07 to 0.37%.

The model now places SMP where the sense amplifiers decide, 2 to 3 ps after SMP's edge
(`doc/notes/lock-smp-decision.md`), and the FTL moves the code toward its settled value from
both sides at tt, ff_cold and ff_hot (`doc/notes/loop-ftl-direction.md`). At both slow corners
the run from 0.3% slow still raises the code, so the transistors' balance there is slower than
the model's by more than the lag explains. SMP's decision sits 0.6 to 3.1 ps ahead of the stable
zero, which with the residual frequency offset keeps the spur at -27 to -29 dBc at the slow
corners. The T/4 step lands within a few picoseconds of the curve's unstable zero, so at tt,
ss_hot and ss_cold model and transistors settle into different lock states (model_match). The
injected cycle's long half-period (63.3% at ss_hot) follows stage 2's dip during the pulse.

![Lock transient at tt](doc/lock_transient.png)

The plot is the tt step run of a standalone loop run on commit 140acea (FTL held): CKP's delay
after each REF edge, and the DAC code.

Benches outside CI, each from a recorded run on transistors (with the model where it says so).
The lock runs and the model runs at ss_cold and ff_cold predate the opposite pulses:

| bench | figures |
|---|---|
| lock, N = 16 at tt, ss_cold, ss_hot (current circuits) | lock range, lesser side, 0.64, 0.80 and 0.67%; injection's own shift 0.25, 0.06 and 0.20%; beta 1.06 to 1.15; the sense amplifiers decide 2 to 3 ps after SMP's edge |
| lock, all corners, earlier ring | lock range below the free-running frequency 1.35 to 1.68%, above it -0.09 to 0.18%; injection's own shift 0.77 to 0.97%; pulse width 0.21 to 0.27 T with the PW table (0.32 to 0.33 T at ss_hot) |
| model, tt (model with the RTL) | on the current circuits, before the decision lag (`model/model_bench.py model --corner tt`, 34 CPU-min): cold start 2.49 us, relock 14 cycles after a 100 ns pause, FTL bandwidth 0.033 MHz, drift from -40 to 125 C with LOCK held |
| model, ss_cold and ff_cold | relock 14 cycles at ss_cold; at ff_cold cold starts at N = 16 and 17 never lock and one return takes 61 cycles (the one-sided curve) |
| start-up, all corners | from a 20 ns ramp the ring settles within 0.1% by 28 to 48 ns and DIV counts right by 23 to 26 ns |
| divider, all corners | N = 14 to 18 count right on the ring's own swing up to 1.15 times the fastest band |

The model and lock benches take 20 to 40 CPU-minutes a corner, more than CI's budget holds, so
they run as `make model-corners` and `make lock-corners` until they are cut down.

## How it works

| block | design | notes |
|---|---|---|
| ring | three CML stages; stages 1 and 2 with 1 kohm loads and a rest tail of 10 fins on VBN and 39 on VBI, stage 3 with PMOS triode loads whose tail (a replica of the loads, plus the DAC) sets the frequency; the pulse adds 120 fins to stage 1's tail and switches off stage 2's 39; every tap capacitor, fixed and banded, is an nmos_slvt gate | `doc/notes/ring-design.md`, `doc/notes/ring-opposite-injection.md` |
| bias | constant-gm reference with a start-up path, its own decoupled VBI for the injection sources, and a replica of the stage 3 loads for VBN3 and the DAC | `doc/notes/bias-design.md` |
| dac | 15 unary cells and 6 binary LSBs, 4 fins a LSB, sinking from stage 3's tail | `doc/notes/dac-design.md` |
| refpulse | reference buffer, a five-stage delay line whose width PW[2:0] trims, the pulse gate, a replica path for SMP with a 2-bit trim SD, and CKR | `doc/notes/refpulse-design.md` |
| bbpd | an always-on preamplifier on each tap pair, three sense amplifiers clocked by SMP, hold latches and retiming on CKR's falling edge | `doc/notes/bbpd-design.md` |
| outbuf | AC-coupled, self-biased CML to CMOS converter driving 20 fF | `doc/notes/outbuf-design.md` |
| divider | TSPC chain of 2/3 cells for N = 14 to 18 | `doc/notes/divider-design.md` |
| logic | sequencer, band search, fine frequency measurement, landing codes for band hops, FTL with acquisition and tracking gears, lock and loss of lock, missing-REF detector, registers | `doc/notes/rtl-logic.md` |
| model | edge by edge, the measured tuning and phase-transfer curve, with the RTL running inside it through cocotb | `doc/notes/model-design.md` |

Every design failure met on the way has a short note in `doc/notes/`, and `doc/design_review.rst`
keeps the review's findings with the test or run that covers each.

## Using it

| command | does |
|---|---|
| `make` | the loop bench at tt on transistors, and `doc/lock_transient.png` |
| `make test` | what CI runs: unit tests, the logic's Icarus tests and `signoff run` |
| `make loop-both` | the tt loop started from each lock state |
| `make deps` | installs the Python packages of `requirements.txt` and checks every tool and kit file |
| `make kit` | run-time copies of the kit's cell netlists and the corner headers, under `build/` |
| `signoff sim signoff/naplock.toml BENCH --corner tt` | one bench of the sign-off (ring, loop, logic) at one corner |
| `make model-corners`, `make lock-corners` | benches model and lock at every corner, outside CI |

The project needs ngspice 45 with its OSDI and d_cosim support, Icarus Verilog 13, Python 3.11 with
the packages in `requirements.txt` (NumPy, Matplotlib, cocotb), ASAP7 under `$PDK_ROOT`, and
`signoff`, the sign-off command. `make` and `make test` install the Python packages and check the
rest before any simulation starts. `signoff run signoff/naplock.toml` runs every bench at the five
corners of the specification and holds each figure to its limit. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stay open it ends with SIGNOFF OPEN, and
`signoff/pending` lists each open row with its reason.

## Layout

| folder | holds |
|---|---|
| `circuits/` | one block a file as a SPICE subcircuit, and the analog top `naplock.sp` |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | block testbenches, the whole-loop deck `loop.sp` and the logic's d_cosim include |
| `model/` | the command benches (ring, lock, model, loop), the measurements and the model |
| `tests/` | unit tests, the logic's Icarus tests, the cocotb logic bench, test cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, simulation rates and design notes |
| `tools/` | generators for the run-time kit cell copy and the corner headers, and the tool check |
