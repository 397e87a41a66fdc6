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
to about 0.02% in 64 reference cycles, so the logic calibrates band and code by itself. With
injection on and the code held, it then finds which tap boundary the FTL must hold and the delay
code (SD) that puts the sampling edge SMP on it at the phase where a pulse corrects nothing, so the loop locks
from its reset registers at every corner.

```
 REF ─►[refpulse]──INJ (pulse, 0.2 to 0.3 T)────────► tails of ring stages 1 (+), 2 (-) (bias VBI)
 INJ_EN, SD, PW ─►│ ├─SMP (own path, 6-bit SD trim)───────►[bbpd]◄── P1 N1 P2 N2 P3 N3   S[2:0]
                  │ └─CKR (logic clock) ────────────────────►[retime]─────────────────────────┐
 [bias]─VBN,VBI,VBN3,VBP3,VBD─►[ring, R[2:0] B[4:0] caps]─P3/N3─►[outbuf]─CKP/CKN─► serializer (20 fF each)
                              ▲ stage-3 tail             └──P3/N3─►[outbuf]─►[divider /N]─DIV───┐
 [dac, 10 b]── IDAC ──────────┘                                                                 ▼
    ▲ T[14:0] L[5:0]   [logic @ CKR: sequencer, range and band search, fine frequency, target and SD search, FTL,
    │                   alignment, lock/LOL, registers;
    │                   @ DIV: Gray counter and missing-REF detector]
    └───────────────────────────── RANGE, BAND, DAC, INJ_EN, SD, PW, NSEL, LOCK ◄────────────┘
```

## Results

Every figure here is from transistors unless it says model. The table is the clean-clone CI run
of commit dff7e17 (`bash .ci/run` with an empty HOME, 2026-12-25, 104.2 minutes of wall time and
578 CPU-minutes on this machine's 8 cores), which ended SIGNOFF OPEN with every failure on the
pending list. `signoff/pending` lists every open row with its reason, and `doc/open_rows.rst` the
attempts on each. Rows lock_range and spur are judged at the slow corners only, power at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| f_low (GHz) | ≤ 5.6 | 4.25 | 4.35 | 4.33 | 3.72 | 4.27 | ring |
| f_high (GHz) | ≥ 7.2 | 11.37 | 10.72 | 10.94 | 10.92 | 12.31 | ring |
| band_overlap (%) | ≥ 3 | 6.18 | 5.50 | 4.64 | 6.20 | 9.42 | ring |
| dac_step, nominal devices (%) | ≤ 0.05 | 0.0091 | 0.0077 | 0.0087 | 0.0101 | 0.0142 | ring |
| lock_range, lesser side over N = 14, 16, 18 (%) | ≥ 0.8 at ss | | 0.493 | 0.742 | | | lock |
| locked | 1 | 1 | 1 | 1 | 1 | 1 | loop |
| settle after T/4 (cycles) | ≤ 20 | 2 | 3 | 2 | 3 | 1 | loop |
| power (mW) | ≤ 7 at tt | 1.51 | 1.11 | 1.07 | 1.99 | 2.15 | loop |
| spur, worse edge (dBc) | ≤ -35 at ss | -39.3 | -38.0 | -41.8 | -27.1 | -40.2 | loop |
| half-period min, max (%) | 45, 55 | 49.0, 50.4 | 46.8, 51.8 | 47.8, 52.2 | 49.3, 52.7 | 49.1, 50.8 | loop |
| ftl_direction | 1 | 1 | 0 | 1 | 0 | 1 | loop |
| model_match, worse of +-T/8 (%) | ≤ 20 | 1.4 | 7.1 | 8.8 | 3.1 | 2.4 | loop |
| coldstart, every register at reset (us, model) | ≤ 3 | 2.80 | 2.80 | 2.80 | 2.80 | 2.80 | model |
| relock, every register at reset (cycles, model) | ≤ 50 | 16 | 16 | 17 | 13 | 17 | model |
| ftl_bandwidth, worst of 1 and 3-code steps (MHz, model) | ≤ 2 | 0.49 | 0.67 | 0.40 | 0.62 | 0.51 | model |
| logic_failures, reset_unknowns | 0, 0 | 0, 0 | | | | | logic |
| flow_violations, slack slow, slack fast (ns) | 0, ≥ 0, ≥ 0 | 0, -0.278, 0.019 | | | | | flow |

Rows of the project's own configuration in the same run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| vbp3_drive_peak, VDD to the stage-3 loads' gate drive | ≤ 1.1 | 0.39 | 0.65 | 0.31 | 0.19 | 0.53 |
| vbp3_loop_margin (degrees) | ≥ 60 | 83 | 106 | 79 | 70 | 94 |
| state_flips_after_lock (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| align_converged (model) | 1 | 1 | 0 | 1 | 0 | 0 |

| crossing row | limit | ff_cold, rfac and cfac 1.2 | ss_hot, rfac and cfac 0.8 |
|---|---|---|---|
| f_low (GHz) | ≤ 5.6 | 2.57 | 5.46 |
| f_high (GHz) | ≥ 7.2 | 7.78 | 13.23 |
| band_overlap (%) | ≥ 3 | 7.39 | 3.78 |

Figures of the same run that are budgets rather than rows:

| figure | budget | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| target found, SD at N = 14, 16, 18 after the search (model, cold start) | | 2; 25, 21, 26 | 2; 33, 33, 38 | 2; 36, 30, 30 | 2; 17, 14, 20 | 2; 28, 24, 28 |
| where the search hands over: range, band, code, SD (model, N = 16) | | 2, 16, 572, 26 | 2, 15, 588, 33 | 2, 16, 543, 28 | 1, 19, 445, 17 | 2, 18, 540, 27 |
| calibrated state: range, band, code, SD (model) | | 2, 16, 566, 26 | 2, 15, 584, 32 | 2, 16, 537, 27 | 1, 19, 439, 19 | 2, 18, 533, 28 |
| correction c of each pulse in settled lock, FTL held (ps) | ≤ 1.5 | 1.74 | 0.75 | 1.30 | -6.91 | 1.54 |
| free run: code move, early and late, c (FTL free) | | | +3, 23 and 17, 1.78 ps | -16, 14 and 26, -0.78 ps | | |
| largest CKP edge distance from its cycle's line (ps) | ≤ 3 | 0.82 | 3.18 | 1.75 | 5.44 | 1.19 |
| dropped-pulse tone, worst multiple of REF/32 (dBc, model) | ≤ -45 | -68.6 | -77.4 | -68.2 | -76.4 | -78.8 |
| alignment case, worst window c (ps, model) | | 1.35 | 1.02 | 1.97 | 3.94 | 1.97 |
| SMP from its target at SD 32, worst N (ps) | ≤ 4 | | -4.20 | 1.81 | | |
| beta | 0.7 to 1.6 | | 0.94 to 1.00 | 0.96 to 1.10 | | |

The loop locks from its reset registers. After the calibration, with injection on and the code
held, the logic finds the FTL's target boundary and SD's start code itself (PHASE, 123 cycles): it
bisects SD for the tap boundaries either side of SMP and again for the read one REF cycle after a
dropped pulse, and puts SMP on the nearer boundary where a pulse corrects nothing. Every entry to
PHASE searches, so a restart after a new N finds that N's own target and SD. Bench model runs
every case with every register at reset, and it picks target 2 at every corner, with SD from 14 to
38 over corners and N. The cold start takes 2.80 us at every corner, since every step of it is a
fixed number of cycles, and the start-up wait is now 120 cycles.

The loop bench starts from the state the model reaches from its reset registers. The model,
fitted to the corner's transistor tuning and phase-transfer curve, runs the logic from a cold start
until its alignment loop has settled, and a model run that gives none fails the bench. The step run
starts from that calibrated state with the FTL held there (pending row loop-ftl-held), locks at
every corner and settles from a quarter-period step within 1 to 3 reference cycles. At the slow
corners, where the spur row is judged, a free run starts from where the model's search handed over
to ACQUIRE (the calibrated code and the target and SD that the logic found), with every other
register at reset and the FTL free. The acquisition gear moves the code toward the transistor
ring's own zero (3 codes at ss_hot, 16 at ss_cold) and dithers there over about five codes, with
early and late balanced, and the spur reads -38.0 and -41.8 dBc. The step run's held FTL gives
-41.6 and -41.2 dBc there. At ff_cold the model settles in range 1, whose measured offset leaves the
code about 0.28% off the transistor ring, and the spur there reads -27.1 dBc (stretch row).

SMP now comes from the reference buffer through its own path, and SD has 6 bits of about 0.47 ps
with at least 14 ps either side of its mid code. The alignment loop takes a coarse step on entry
to TRACK, counts only balanced reads, keeps an SD for each lock state and drops no pulse at a
large correction, so no case in bench model leaves its lock state after LOCK. Every alignment case
converges at tt and ss_cold; at ss_hot, ff_cold and ff_hot some still end with SD moving
(align_converged, pending). The ring has a coarse range of four, so both
passive crossings keep 5.6 to 7.2 GHz, and the logic picks the range with the band at 16. The
FTL's bandwidth rests on `.noise` of the ring and the detector at each corner.

Four rows stay open on this design. The lock range is 0.493% at ss_hot and 0.742% at ss_cold, the
best ss_cold figure so far. ftl_direction reads 0 at ss_hot and ff_cold from the calibrated state.
align_converged is 0 at ss_hot, ff_cold and ff_hot. The flow misses setup at the slow corner by
0.278 ns on the logic with ranges, the reworked alignment loop and the target search.

![Lock transient at tt](doc/lock_transient.png)

The plot is the tt step run of a standalone loop run on commit 140acea (FTL held), before the
step run took the sweep's 3 ps step: CKP's delay after each REF edge, and the DAC code. `make plots` redraws it.

The logic's layout comes from the stock ORFS flow for asap7. The table below is a standalone run
of a01b355 with `python3 -m benches.flow_bench --run build/flow` (27.5 CPU-minutes and 32.0 minutes
of wall time beside other simulations), before the range and alignment changes, after which the
CI run of dff7e17 reads -0.278 ns at the slow corner (91.3 CPU-minutes). Slack is the worst of setup, hold, recovery,
removal and the crossing's max-delay on the extracted layout, with a 5% derate.

| row | limit | figure | parts |
|---|---|---|---|
| flow_violations | 0 | 0 | router DRC 0, antenna 0, slew and capacitance 0 at both libraries, unrouted nets 0 |
| flow_slack_slow (ns) | ≥ 0 | 0.035 | setup 0.138, hold 0.035, recovery 1.169, removal 0.035 |
| flow_slack_fast (ns) | ≥ 0 | 0.019 | setup 0.734, hold 0.019, recovery 1.285, removal 0.023 |

The router's own checker, run again on the final database, marks 102 spacing and end-of-line
spots that the router does not count, 97 of them between shapes of one net and most inside
standard cells (`doc/notes/flow-drc-recheck.md`).
The run takes over three times its planned 8 CPU-minutes, nearly all in detailed routing
(`doc/notes/flow-runtime.md`).

![Routed logic, metals M2 to M7](doc/flow_layout.png)

Runs outside CI, on transistors:

| run | figures |
|---|---|
| supply steps of +-10 mV in lock (`make supply-step`), VBP3's capacitors on VDD | pushing 0.027% per mV at tt and 0.062% at ss_hot, largest phase excursion 2.25 and 11.3 ps, lock held (`doc/notes/ring-supply-pushing.md`) |
| pulse settings at ss_hot, N = 16 | a table of five settings against lock range, edge shift, half-periods and spur (`doc/notes/ring-injected-cycle-tear.md`) |
| SD trim at every corner (`make sd-sweeps`) | 64 codes around mid code 32, monotonic, least step 0.40 to 0.43 ps and largest 0.49 to 0.52 ps, at least 14.0 ps either side of code 32 at every corner and passive crossing; the step into code 2 reads 0.398 ps at ff_hot, just under the 0.4 ps floor (`doc/notes/refpulse-sd-trim.md`) |
| SMP against its target, lock bench at N = 14, 16 and 18 (`make lock-smp`) | at SD's mid code SMP sits -0.31 to +1.49 ps from its target at ss_hot and ss_cold, -1.22 to +2.89 at ff_hot, +2.60 to +3.29 at tt but -4.26 at N = 18 in one lock state, and +2.89 to +8.49 at ff_cold, so the 4 ps budget is missed at ff_cold and by 0.26 ps at tt; beta 0.95 to 1.14; bench model locks at N = 16 at ss_hot and ff_hot with every N's sweep given four locked pulses (`doc/notes/lock-ptc-locked-pulses.md`) (`doc/notes/refpulse-sd-trim.md`) |
| detector mismatch, 8 seeds (`make sampler-offset`, `make smp-path`) | sampler offset at each amplifier's decision level, 3 sigma: tap 3 (the FTL's target boundary) 2.59, 4.83 and 2.45 ps at tt, ss_hot and ss_cold, tap 1 3.4 to 5.4 ps, tap 2 10.0 to 14.8 ps; INJ-to-SMP path 1.59 and 1.58 ps at ss_hot and ss_cold (3 sigma) (`doc/notes/bbpd-mismatch.md`) |
| SD check at tt (`make loop-sd`), two transistor loops from the model's calibrated state at SD 23 and 31, either side of the chosen 27, a pulse dropped three times | the read after each drop: early, early and late at SD 23 (one late read from the first drop), late three times at SD 31, so the sign changes across the model's SD; the bench's all-or-nothing figure `sd_read_flips` reads 0 (standalone run on the integration branch) |
| ring with lifted tails (slvt pairs, PMOS sources on the taps of stages 1 and 2, a PMOS feed on P1 and N1 during the pulse), lock bench at ss and loop at tt and ss_hot | both tails rest above 0.25 V at ss_cold and stage 2 keeps 53.6% of its tail in the pulse, but the lock range fell to 0.334% at ss_hot and 0.620% at ss_cold, the spur at tt to -34.8 dBc, and lock was lost on 10 mV supply steps at ss_hot; not adopted (`doc/notes/ring-tail-headroom.md`) |
| split DAC (16 cells of 64 LSB, the next cell divided into 4, 2, 1, 1 LSB parts), ring bench with 25 seeds and loop at tt | worst step 0.0146 to 0.0276% over the seeds with no step of zero or less, but ftl_direction 0 and model_match 23.5% at tt; not adopted (`doc/notes/dac-split-study.md`) |
| ring with PMOS sources on P1 and N1 during the pulse, lock bench at N = 18 and in full at ss | stage 2 held at 53% or more of its tail, lesser side 0.370% at ss_hot and 0.630% at ss_cold against 0.457 and 0.774% for the committed ring in runs of one form; not adopted (`doc/notes/lock-range.md`) |
| SMP from the reference buffer, lock bench at tt and ss and loop bench at tt and ss_cold | SMP 0.8 to 5.1 ps late on boundary 2 over N = 14 to 18, ftl_direction still 0; taken back after its CI run (`doc/notes/refpulse-smp-centre.md`) |
| the ring bench over its four ranges at every corner and at the passive crossings, and bench model at the crossings (`make model-crossings`) | f_high 7.771 GHz at ff_cold with rfac and cfac 1.2, f_low 5.462 GHz and overlap 3.47% at ss_hot with 0.8; cold start at N = 14 and 18 in 2.64 to 2.78 us at both crossings (model), N = 15 to 17 not locking at the ss_hot crossing (`doc/notes/ring-passive-crossings.md`) |
| N = 18 sweeps of 40 pulses at ss_cold and ff_hot, model from the saved parameters | beta 1.14 and 1.01, cold start 2.503 and 2.496 us, relock 15 and 15 cycles (model; `doc/notes/model-n18-relock.md`) |
| the loop's step run at 3, 2 and 1 ps, tt and ss_hot, the CI run's codes and codes that bring the correction near zero | at one code the spur moves from -40.8 to -43.6 to -37.7 dBc at tt (-40.9, -36.3, -33.7 at ss_hot) with the correction; with it near zero 3 ps and 1 ps give -46.4 and -45.9 dBc and 1.19 and 1.26 ps of edge shift (`doc/notes/loop-time-step-accuracy.md`) |

## How it works

| block | design | notes |
|---|---|---|
| ring | three CML stages; stages 1 and 2 with 1 kohm loads and a rest tail of 25 fins on VBN and 24 on VBI, stage 3 with PMOS triode loads whose tail (a replica of the loads, plus the DAC) sets the frequency; the pulse adds 240 fins to stage 1's tail, switches off stage 2's 24 (half its tail) and adds 40 fins to stage 3's; every tap capacitor, fixed, ranged and banded, is an nmos_slvt gate, and a coarse range of four (R0..R2) adds whole band steps so that the passive crossings keep 5.6 to 7.2 GHz | `doc/notes/ring-design.md`, `doc/notes/ring-injected-cycle-tear.md` |
| bias | constant-gm reference with a start-up path, its own decoupled VBI for the injection sources, VBP3 held a set gate drive below VDD by a sense loop whose capacitors go to VDD, and a replica of the stage 3 loads for VBN3 and the DAC | `doc/notes/bias-design.md`, `doc/notes/bias-reference-supply.md`, `doc/notes/ring-supply-pushing.md` |
| dac | 15 unary cells and 6 binary LSBs, 4 fins a LSB, sinking from stage 3's tail | `doc/notes/dac-design.md` |
| refpulse | reference buffer, a five-stage delay line whose width PW[2:0] trims, the pulse gate gated by INJ_EN, SMP on its own path from the input buffer with a 6-bit trim SD (about 0.47 ps a code, mid code 32), and CKR; SMP and CKR run on while a pulse is dropped | `doc/notes/refpulse-design.md`, `doc/notes/refpulse-sd-trim.md` |
| bbpd | an always-on preamplifier on each tap pair, three sense amplifiers clocked by SMP, hold latches and retiming on CKR's falling edge | `doc/notes/bbpd-design.md` |
| outbuf | AC-coupled, self-biased CML to CMOS converter driving 20 fF | `doc/notes/outbuf-design.md` |
| divider | TSPC chain of 2/3 cells for N = 14 to 18 | `doc/notes/divider-design.md` |
| logic | sequencer, range and band search, fine frequency measurement, landing codes for band hops, FTL with acquisition and tracking gears, the SMP alignment loop (one pulse dropped every 32nd cycle, SD stepped from the read after it), lock and loss of lock with a held-sextant check, missing-REF detector, registers | `doc/notes/rtl-logic.md`, `doc/notes/rtl-alignment-loop.md` |
| logic layout | the logic on the stock ORFS flow for asap7 with RVT and LVT cells at 30% utilization, CKR at 400 MHz and DIV at 714 MHz with a one-period max-delay across the crossing, timed on the extracted layout at the slow and fast libraries alone with a 5% derate | `doc/notes/flow-design.md`, `doc/notes/flow-freqmeter-timing.md`, `doc/notes/flow-drc-recheck.md` |
| model | edge by edge, the measured tuning and phase-transfer curve, with the RTL running inside it through cocotb | `doc/notes/model-design.md` |

Every design failure met on the way has a short note in `doc/notes/`, and `doc/design_review.rst`
keeps the review's findings with the test or run that covers each.

## Using it

| command | does |
|---|---|
| `make` | the loop bench at tt on transistors from the model's calibrated state (10.9 CPU-minutes in the CI run of 4675441, beside the other benches) |
| `make test` | what CI runs: unit tests, the logic's Icarus tests and `signoff run` |
| `make plots` | refreshes `doc/lock_transient.png` from its own tt loop run |
| `make loop-both` | the tt loop started from each lock state |
| `make loop-sd` | the read after a dropped pulse at two SD codes either side of the model's choice, tt |
| `make supply-step` | supply steps of +10 and -10 mV in lock on the ring's lock deck, tt and ss_hot |
| `python3 -m benches.bias_ac --corner tt` | VBP3's gate drive against VDD and the bias sense loop's phase margin, one AC deck (about 2 CPU-seconds) |
| `make deps` | installs the Python packages of `requirements.txt` and checks every tool and kit file |
| `make kit` | run-time copies of the kit's cell netlists and the corner headers, under `build/` |
| `signoff sim signoff/naplock.toml BENCH --corner tt` | one bench of the sign-off (ring, lock, model, loop, logic, flow) at one corner |
| `make model-corners`, `make lock-corners` | benches model (every corner) and lock (slow corners) standalone |
| `make flow` | the logic through the stock ORFS flow for asap7 and its timing at the slow and fast libraries (bench flow, into `build/flow`) |
| `make flow-plot` | draws `doc/flow_layout.png` from the flow's own GDS, running the flow first if there is none |
| `make model-crossings` | bench model at ff_cold with rfac and cfac 1.2 and at ss_hot with 0.8 |

The project needs ngspice 45 with its OSDI and d_cosim support, Icarus Verilog 13, Python 3.11 with
the packages in `requirements.txt` (NumPy, Matplotlib, cocotb), ASAP7 under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys (with `read_slang`) and OpenROAD, and
`signoff`, the sign-off command. The picture of the layout also needs KLayout's Python module
(`$PYTHON_EXE`). `make` and `make test` install the Python packages and check the
rest before any simulation starts. `signoff run signoff/naplock.toml` runs every bench at the five
corners of the specification and holds each figure to its limit. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stay open it ends with SIGNOFF OPEN, and
`signoff/pending` lists each open row with its reason.

## Layout

| folder | holds |
|---|---|
| `circuits/` | one block a file as a SPICE subcircuit, and the analog top `naplock.sp` |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `flow/` | the logic's ORFS design configuration, its SDC, the timing report and the layout drawing |
| `benches/` | block testbenches, the whole-loop deck `loop.sp`, and the command benches as a Python package (`ring_bench`, `lock_bench`, `model_bench`, `loop_bench`, `flow_bench`), with the shared deck building (`spice`), waveform measurements (`measure`), the bias block's AC figures (`bias_ac`) and the device noise at the bias points (`noise`) |
| `model/` | the edge-by-edge model, its tuning and its phase-transfer curve |
| `tests/` | unit tests, the logic's Icarus tests, the cocotb logic bench, test cases and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, simulation rates and design notes |
| `tools/` | generators for the run-time kit cell copy and the corner headers, and the tool check |
