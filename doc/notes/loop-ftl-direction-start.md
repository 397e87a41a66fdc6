# Loop bench: where the direction run's first pulse lands

The direction run starts the ring from the kick in `ring_kick`, and the logic turns injection and
the acquisition gear on together, so the first pulse comes at REF edge 3. With REF at
`FIRST_EDGE`, that pulse landed within 0.1 of a period of the phase-transfer curve's unstable zero
at every corner. The fast side was then still pulling in during most of its counted cycles, while
the slow side, loaded into a ring that was already locked, always moved the right way.

## What the records show

The phases below are the ring's phase at the pulse's centre after P1's rise, as a fraction of the
period and modulo half a period. The stable zero is taken midway between the locked phases of the
fast and the slow side. The CI run is the clean-clone run of 576621e
(`spec/loop/C/direction`, transistors).

| corner | target | first pulse, CI run | stable zero | first pulse from the unstable zero |
|---|---|---|---|---|
| tt | 2 | 0.17 | 0.37 | +0.05 |
| ss_cold | 2 | 0.19 | 0.35 | +0.08 |
| ss_hot | 0 | 0.05 | 0.39 | -0.09 |
| ff_cold | 0 | 0.10 | 0.39 | -0.04 |
| ff_hot | 0 | 0.18 | 0.40 | +0.03 |

Near the unstable zero the pulses pull the ring slowly, and the sampler reads the sextant class
that lies a quarter period from the target boundary (class 0 for target 2), which the decode
counts as neither early nor late. At tt the fast side read sextant 0 for 8 cycles and its code
stayed at 533 until the load. At ss_cold it read 0 for 4 cycles, then 1 and 2, and moved 1 code in
the counted cycles. With target 0 the same class counts as early, so at ss_hot the fast side's 3
codes came from pull-in reads of sextant 0 rather than from the locked ring.

The FTL itself was not at fault: once the ring had locked, the fast side read early in every
cycle at tt and ss_cold. The model's SD preset of 0 at both corners was not the cause either,
since with the start below both corners move 5 codes a side at SD 0.

The step run starts from the same kick, and at tt and ss_cold its first pulse also lands near the
unstable zero (0.06 and 0.08). Its quarter step comes at REF edge 4, one pulse later, so its settle
figure is not a step from lock.

## Change

REF now starts a quarter of the ring's period later (`DIRECTION_REF_DELAY`, 39 ps at N = 16),
which moves the first pulse by a quarter period and so to within 0.1 of a period of the stable
zero. The fast side is counted from REF edge 6, since a sample reaches the code three edges after
its own and the samples up to the first pulse's own were taken before any correction. The slow
code is loaded a cycle earlier and counted from two edges after its load. The run keeps its 19
cycles and stops 0.1 of a REF period after the last edge instead of 0.6.

At ss_hot the deck has no operating point, and the run starts from 0 V (`UIC_SETTLE`). There the
ring takes its phase from REF's first edge: its crossings agree to the picosecond with and
without the delay until that edge, and afterwards they are 38 ps later with it. So the delay does
not move that start (first pulse at 0.08 against 0.05), and the ring still locks by REF edge 5.

## Runs

`python3 -m benches.loop_bench loop --corner C --run build/f/dir5_C --direction-only` with the
band, code, SD, target and DAC gain of the CI run (`preset_band`, `preset_code`,
`model_settled_sd`, `model_ftl_target`, `0.01 / model_dac_gain_ppm`), transistors.

| corner | band, code, SD, target | first pulse | fast codes | slow codes | ftl_direction | direction CPU (s) |
|---|---|---|---|---|---|---|
| tt | 16, 569, 0, 2 | 0.42 | 5 | 5 | 1 | 343 |
| ss_cold | 17, 448, 0, 2 | 0.44 | 5 | 5 | 1 | 364 |
| ss_hot | 16, 557, 14, 0 | 0.08 (0 V start) | -2 | 5 | 0 | 401 |
| ff_cold | 8, 501, 12, 0 | 0.34 | 5 | 5 | 1 | 589 (repeated at 2 ps) |
| ff_hot | 18, 481, 14, 0 | 0.43 | 5 | 5 | 1 | 399 |

The old run at tt, repeated on the same machine (`build/f/dir0_tt`), read 0 and 5 codes and
took 338 CPU-seconds. Runs `build/f/dir3_C` and `build/f/dir4_C` counted the fast side from REF
edge 4 and 5. At ff_cold the first pulse's own sample (late) then moved the code the wrong way
inside the count, and the fast side read 2 codes.

## ss_hot

At ss_hot the fast side locks by REF edge 5 at 0.43 of a period and then reads early and late in
turn (sextants 3 and 2), so the code dithers between 514 and 516. The slow side locks at 0.34 and
reads late throughout. The reads therefore flip near 0.42, about 0.03 of a period (some 5 ps) ahead
of the stable zero at 0.39, which puts the FTL's own balance close to the fast start rather than at
the model's settled code. The step run of the CI run agrees: held at code 557 it read sextant 2
(late) in every settled cycle. This is SMP sitting early of the stable zero by more than SD can take
out (row budget-smp-alignment). A run at SD 15, the end of its range (`build/f/dir5_ss_hot_sd15`),
read 0 fast and 5 slow codes with the same dither, so one more SD code does not move the balance
far enough. ss_hot needs SMP's path centred, not a bench change.
