# bbpd: input-referred offset from mismatch

Each tap's detector path (preamplifier, sense amplifier and hold latch) has a static offset from
device mismatch. The alignment loop removes it in settled lock, but only as far as the SD trim
reaches, and it moves the lock point the other way in the other lock state, so the model and the
trim range need its size. We measured it on transistors with fixed seeds.

## Method

Every transistor of the bbpd subcircuit gets `delvtrand` drawn from a normal distribution with
sigma 15 mV over the square root of its fins (Python's `random.Random(seed)`, devices in netlist
order). The kit's retiming flops are left nominal. SMP and CKR come from a 2 GHz clock through kit
inverters (INVx5 on SMP), so one decision takes 0.5 ns. All three tap pairs see the same DC
differential input around the ring's common mode at the corner (0.583 V at tt, 0.565 V at
ss_cold), through 1 kOhm as in the bbpd testbench. The input steps from -36 to +36 mV in 2 mV
steps, one step a decision, changed while SMP is low. Each decision is read from `hold - hold_bar`
30 ps before the next SMP edge, and a latch within half the supply of balance fails the run. The
offset is the input halfway between the last negative and the first positive decision, so it is
resolved to +-1 mV. A sweep that does not span its trip point, or flips more than once, fails.

Without mismatch all three paths trip at -0.5 mV at tt (1 mV steps), and a rising and a falling
sweep gave the same trip point, so the latch shows no hysteresis at this resolution.

## In place

The first run (below) held every tap at the ring's resting common mode (0.55 to 0.6 V). In lock the
amplifiers decide during the pulse, where stage 1's common mode has fallen, and the preamplifier's
gain falls with it. The lock bench now prints each tap's common mode and the slope of its
differential at the instants where that amplifier decides (`tapK_decision_cm_v`,
`tapK_decision_slope_mv_ps`, the median over decisions within a quarter of the tap's swing of its
crossing, N = 14, 16 and 18 pooled). `make sampler-offset` runs the offset measurement with each tap
at its own level from those logs, seeds 1 to 8, 80 mV either side in 4 mV steps, and converts each
amplifier's 3 sigma to picoseconds with its own slope. The deck states the mismatch it draws
(`delvtrand`, 15 mV for one fin over the square root of the fins).

Transistors, SMP's path as committed, logs `build/smp/lock_C.log` and `build/smp/offset_C.log`,
about 1 CPU-minute a seed. Tap 1 is P1 over N1, which stage 1's injection pulls down.

| figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| common mode at the decision, taps 1, 2, 3 (V) | 0.312, 0.481, 0.522 | 0.318, 0.471, 0.492 | 0.322, 0.479, 0.505 |
| slope at the decision, taps 1, 2, 3 (mV/ps) | 20.6, 4.9, 9.2 | 14.1, 4.8, 8.0 | 19.8, 4.3, 9.1 |
| 3 sigma of 8 seeds, taps 1, 2, 3 (mV) | 69.3, 49.0, 23.9 | 75.6, 71.7, 38.5 | 70.3, 42.9, 22.2 |
| 3 sigma, taps 1, 2, 3 (ps) | 3.36, 9.95, 2.59 | 5.35, 14.84, 4.83 | 3.56, 9.96, 2.45 |
| 3 sigma, 24 paths pooled (mV) | 54.2 | 68.3 | 51.9 |

At its decision level tap 1's offset is about twice what it was at 0.57 V, as the low
preamplifier gain predicts, but the pulse also makes its crossing steep, so in picoseconds it
stays near 3.4 to 5.4 ps. Tap 2 is the opposite case. Its level hardly moves, but its crossing is
shallow during the pulse (4.3 to 4.9 mV/ps), so its 43 to 72 mV become 10 to 15 ps. Eight seeds
give sigma to within about a quarter, so the ps figures carry that uncertainty.

The FTL and the alignment loop aim at one boundary, 2 or 5 at every corner run here, and that is
tap 3's crossing, so tap 3's offset is the one that moves the lock point. The lock bench takes the
offset of the amplifier whose crossing is the target from `benches/smp_budget.json`, which
`make smp-budget` writes from the logs of the SD sweeps, these offset runs and the seeded path runs
(`python3 -m benches.smp_budget`, named in the file's `generator` field).

## At the resting common mode

Eight seeds at tt and eight at ss_cold, the same seeds at both corners, so the two columns are the
same eight dies. The three paths are one design, so their 24 offsets are pooled for sigma.

| figure | tt | ss_cold |
|---|---|---|
| sigma, 24 paths (mV) | 11.0 | 9.7 |
| 3 sigma at the taps (mV) | 33 | 29 |
| largest of 24 (mV) | 25 | 21 |
| 3 sigma per tap, 8 seeds each: tap 0, 1, 2 (mV) | 31, 41, 23 | 30, 35, 20 |
| tap slope in lock, sine of the measured swing (mV/ps) | 8.9 | 7.9 |
| 3 sigma at that slope (ps) | 3.7 | 3.7 |
| 3 sigma at the slope implied in the review's DR33 (ps) | 3.6 (9.2 mV/ps) | 4.9 (5.9 mV/ps) |

The slope is 2 pi f times the single-ended swing for a sine at 6.4 GHz, with the P3 swing the
output buffer measured on band 13 (221 mV at tt, 196 mV at ss_cold). The taps were not probed in
lock, and the review's figures imply a flatter crossing at ss_cold, so the ss_cold figure in
picoseconds lies between 3.7 and 4.9 ps. The per-tap spread of 8 seeds is too wide to tell the
taps apart, and they are the same circuit.

The measured offset is half again the estimate in the bbpd design note (22 mV at 3 sigma). The
estimate counted only the preamplifier pair and the sense amplifier's input pair. Taking the
preamplifier pair's own share as 7.5 mV (8 fins a side), the rest of the path adds about 8 mV
referred to the taps, which is the latch pair (4 fins) and the other sense amplifier devices seen
through a preamplifier gain of only 0.8 to 1.3. A 16-fin preamplifier pair alone would therefore take off
only about an eighth, and more preamplifier gain would do more. We left the sizes as they are,
since the trim has to carry the offset either way (see the SD trim note).

Runs: `build/bbpd/mismatch/` (folders `tt_seed1` to `ss_cold_seed8`), transistors, 30
CPU-minutes for the 16 runs. `python3 -m benches.refpulse_bench offset --corner tt --seeds 1 8
--run FOLDER` runs the same measurement, and its seed 1 at tt gave the same three offsets.
