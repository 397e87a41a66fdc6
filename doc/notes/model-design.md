# Edge-by-edge model

The model (`model/ilcm.py`) follows the ring's phase from one reference edge to the next and runs
the logic's RTL in the loop through cocotb on Icarus, so every figure it gives is of the real
logic. Python holds only the analog side: ring, injection, sampler and divider. The RTL sees the
same pins as on the chip (CKR, RST_N, DIV, S and the register port) and drives band, code,
INJ_EN, PW and NSEL back into the model.

## Ring and injection

The ring's phase φ is counted in cycles from a rising crossing of P1. Between reference edges it
advances at the ring's own frequency,

    φ += f(band, code, T) (1 + offset) Δt

and each REF edge with INJ_EN high applies one correction from the phase-transfer curve (PTC),

    φ += c(φ - φ_lock)

where c is a fraction of the period and positive c advances the ring. The curve covers a whole
period, so both lock states are in it. Its stable zeros sit at φ_lock and about φ_lock + 1/2.
`offset` is a disturbance that the benches set (a frequency step, or (N + 1/2) x REF for a false
lock). Each cycle the ring advances by exactly one reference period at the setting that the logic
drives after CKR's edge, so a code that the tuning puts at N x REF gives exactly N ring cycles a
reference period.

The tuning law is

    period = (base + per_band (band + offset[range])) (1 + per_code (code - 512)) (1 + band_error[band]) drift(T)

Each divide ratio measured on its own (N = 14, 16 and 18) brings its own tuning fit and curve,
kept under `by_n` in the parameters. The other ratios use N = 16's.

A positive `per_code` is a ring that slows as the code rises, as the transistor ring does.
`band_error` holds a band's offset from the straight line (the carries stand out), and `drift(T)`
is linear between the temperatures that were measured. `offset[range]` is where a range's band 0
sits on the line, in bands from range 2's band 0, so ranges 0, 1 and 3 sit near -19, -10 and 22.
A band of range 2 keeps its error in `band_error`, one of another range in `range_error`, keyed
`range:band`. A range without a measured offset can't be run, so a logic that drives one stops
the model.

The PTC is either measured or parametric.

| source | how | injection's own shift |
|---|---|---|
| measured | the lock bench's sweep of single pulses (its Fourier fit), moved so that its first stable zero is at phase 0, with φ_lock at that zero's phase after P1 | in the curve's mean, so `inj_shift` is 0 |
| parametric | monotone cubic pieces from the stable zero (slope -beta) to the retarding peak, the unstable zero (slope `unstable_slope`), the advancing peak and the next stable zero, repeated every T/2 | `inj_shift`, applied while INJ_EN is high |

## Sampler, divider and start-up

SMP samples the taps at the pulse's centre plus `smp_delay` plus SD's delay,
`(SD - sd_mid) sd_step_s`. The measured `smp_delay` is the one at SD's middle code, where the lock
bench holds SD. Each tap's bit is high for half a
period after its rising crossing (P1 at 0, P2 at 4T/6, P3 at 2T/6), so the bits follow the
sextant table of the detector. A sampler offset (`sampler_offsets`, seconds, one for each
tap) delays the rising threshold crossing and advances the falling one, so the two lock states see
it with opposite signs. Gaussian jitter is added to the sampled phase and to the
ring's phase each cycle, from a fixed seed.

DIV rises on ring edge m when (m - start) is a multiple of N plus the divider's measured ratio
error, and falls N/2 edges later. The divider's start state is a free parameter of each run.

From the supply ramp, reset is held and CKR is still until the ramp ends. The ring makes no edges
until the measured start-up time, so a sequencer wait that is too short would search on a silent
ring.

## The logic in the loop

One call of `LogicLoop.cycle()` is one reference period:

1. At REF's rising edge the pulse is applied if INJ_EN was high after the last CKR edge (refpulse
   latches INJ_EN while REF is low, so one cycle of INJ_EN low drops exactly one pulse), SMP is
   sampled at the SD that the logic drove, a pending register write is presented and CKR rises.
2. One picosecond later the model reads band, code and INJ_EN, and the ring runs at that setting
   for the rest of the period.
3. The ring's DIV edges are driven at their times within the period.
4. CKR falls at half the period, and S changes with it, as the detector retimes on that edge.

A REF gap leaves CKR still while the ring and DIV run on. A return phase puts the first edge back
at the wanted ring phase, lengthening the gap by less than one output period. A one-count DIV
sampling error is made by moving one DIV pulse just past CKR's next rising edge, so the sampled
count reads one low at that edge and one high at the next, and no count is lost.

## Figures of bench `model`

`benches/model_bench.py` measures the blocks at the corner on transistors, fits the model and runs
these cases on the RTL. Each figure comes from the model.

| figure | how |
|---|---|
| coldstart_us | from the start of the supply ramp to LOCK held for 60 cycles, worst over N = 14..18 and two start states (ring phase 0 with divider state 0, and phase 1/2 with state N/2) |
| relock_cycles | after 100 ns without REF, codes held, the later of the phase staying within 2 ps of its settled value and LOCK staying high, worst over 32 return phases across one period and the unstable zeros +-1 ps, at N = 14, 16, 18 |
| settled_band, settled_code | at N = 16, 400 cycles after lock, the median code of the last 100 |
| ftl_bw_mhz | with SD held where the alignment loop left it, four ring frequency steps of 3 codes, up and down, 8000 cycles each; the code's response, normalised to the change each step needs, is averaged and smoothed over 64 cycles, and the first time it reaches 1 - 1/e is taken as tau (bandwidth 1/(2 pi tau)) |
| drift_hops_cooling, drift_lock_held_cooling, drift_past_range_pct_cooling | calibrate at 125 C, ramp to -40 C, count band changes and check LOCK in every cycle; where two hops have not come by -40 C the drift goes on along its last slope until they have, and how far it ran past the range is printed as the change of the ring's period |
| drift_hops_heating, drift_lock_held_heating, drift_past_range_pct_heating | from there back to 125 C (and beyond, the same way) |
| drift_phase_step_ps | the largest change of the ring's phase at REF from one cycle to the next over both legs (a move to the other lock state shows as half a period) |
| align_c_ps | the alignment loop from SMP 5 ps late and 5 ps early at SD's start code, with sampler offsets of +3.7, -3.7 and +3.7 ps on the three taps, in both lock states (four cases at N = 16); each case ends once SD has stayed within two neighbouring codes over the last 4096 cycles with LOCK high, or after 12288 cycles; the pulses' mean correction over each 1024 cycles of those last 4096, the one furthest from zero of every case |
| align_converged | 1 when in every case LOCK held through the tail, the ring stayed in the wanted lock state and SD stayed within two neighbouring codes, neither of them 0 or 15 |

The bang-bang FTL's small-signal gain depends on the jitter at the sampler, so ftl_bw_mhz follows
the jitter that the model assumes (0.5 ps at the sampler and 0.3 ps a cycle on the ring).

A drift over the whole temperature range takes milliseconds on the chip, far too many cycles for
the model. The drift case therefore raises the tracking shift to 10 (1/4 code a cycle) and ramps
the temperature so that the code moves at a quarter of that slew. The settled codes, ftl_bw_mhz
and the alignment cases use the product's register values, apart from the two fields that a host
writes after characterisation (below).

The step response of the tracking gear is taken from its first rise because overshoot and the
code's dither would spoil an area. A response that has not reached 1 - 1/e by the end of the
record gives the bandwidth of a time constant as long as the record, an upper bound, and the bench
says so on stderr. A response that ends below a tenth of its step or beyond one and a half is not
a step response, and the figure fails. With the alignment loop running, each SD step moved the
FTL's balance by about 11 codes, more than the step itself, so SD is held for this measurement.

Every one of coldstart_us, relock_cycles and ftl_bw_mhz must be printed. A cold start that never
locks or a return that never relocks still prints the run's length (or 61 cycles) as a bound, and
the bench then exits non-zero, as it does when one of the three can't be measured.

The correction that a pulse makes includes the injection's own frequency shift over the cycle
before it (`inj_shift`, zero with a measured curve), because a dropped pulse removes both. In the
alignment cases the wanted lock state is reached by moving the ring half a period right after the
cold start's lock, when the cold start ended in the other one.

## Block measurements

| step | run | gives |
|---|---|---|
| tuning | one run of the lock bench's tuning deck (sampler clocked, 2.9 ns a setting, counted over the last 2.0 ns): bands 22 and 6 at codes 512 and 1023 in range 2 | base, per_band, the DAC's gain at both bands (interpolated to each N's place on the line) |
| ranges | a second run of the same kind, band 0 of each range at code 512 | offset[range], and for each N the range and band that the logic would pick (the range whose band 16 lies nearest N x REF at the search code, then the band with its code nearest the middle) |
| drift | band 22 at code 512 alone, at each end of the range, with the same deck and window | drift(T), used at every N |
| PTC | the lock bench's sweeps of single pulses at N = 14, 16 and 18, in one run, each at its band and the code the tuning puts at N x REF | measured curve, φ_lock, smp_delay (at SD's middle code), lock range, and the ring's undisturbed period, which gives that band's own error |
| start-up and divider | one run from a 0 V supply ramp at N = 16's setting, on a start-up top of bias, ring, DAC, the detector's preamplifiers, both output buffers with their loads, the divider with one logic input on DIV, and the pulse gate's output stage held off; static controls as resistors to their level | the later of bias, ring frequency and DIV count settling; the count over the last 20 ns |

The start-up top leaves out the reference path, the sense amplifiers with their latches and
retiming, and the logic's other input loads, none of which acts before the first CKR edge. At tt it
gave the same start-up time as the whole top (33.84 ns against 33.8 ns) at 160 s of CPU against
384 s. The preamplifiers stay because they are all that the taps see of the detector, and the
ring's frequency depends on that load. The run ends at 60 ns, four reference cycles after the
slowest settling recorded (51 ns, VBP3 at ss_cold), since the ring's check needs 5 ns of settled
record.

The sweep runs at the code that the line through the tuning points gives, so it can sit up to a
band's own error (about 1% at the carries) off N x REF. The lock bench's own sweeps are placed the
same way. `tune_code_nN` is the code after the band's error is known, and `sweep_code_nN` the
one the sweep ran at. Where the operating point fails (ss_hot, and the drift run at 125 C at tt)
the lock bench's runner repeats the run with `rshunt=1e7`, and every later run of the bench keeps
that shunt, the ramp included.

`--stand-in ptc` (or `startup`, `divider`) replaces a measurement with the typical value and
the bench prints `model_stand_ins` with their number. A start-up, PTC or divider measurement that
fails is replaced the same way so that the other figures still print, and the bench then exits
non-zero. The sampler's offset and SD's step are not measured yet, so the fit runs with zero
offset and the typical step (1 ps), and counts that as a stand-in. The pulse width that the logic
drives (PW) does not change the curve in the model: the curve is the one measured at the lock
bench's PW setting.

The bench also prints `smp_boundary_nN`, the tap boundary (0 to 5, in sixths of the period after
P1's rising crossing) nearest to SMP when the ring sits on the curve's stable zero, and
`smp_boundary_error_ps_nN`, SMP's distance past it. The FTL's target field must name that boundary
modulo 3, or the tracking gear drives the ring off the stable zero.

## Registers written after characterisation

A host that has characterised the part writes two fields before it starts the sequencer, and the
model does the same for each N (N = 15 and 17 take N = 16's). The FTL's target field (FTL[10:9])
gets `smp_boundary_nN` modulo 3, printed as `ftl_target_nN`. SD's start code (TRIM[3:0]) gets the
code that puts SMP on that boundary, `sd_mid - smp_boundary_error / sd_step` within 0 to 15,
printed as `sd_preset_nN`. With `--no-preset-sd` SD starts at its middle code, and
`--tracking-shift S` writes S into FTL[3:0] for a study of the tracking gear.

For example, the tt parameters in `build/model_helper/final_tt` put SMP 9.7 ps past boundary 2 at
N = 16, so the target is 2 and SD starts at 0 (8 ps early, as far as it goes). The per-N registers ride in `by_n` with the other per-N
parameters.

## Entry points

| function (`benches.model_bench`) | returns |
|---|---|
| `measure_tuning(setup, n)` | (tuning, band, points) near N x REF |
| `measure_ptc(setup, n, band, code)` | the curve at one N |
| `fit_parameters(tuning, temperature, ptc, startup_s, divider_offset, registers, others)` | (parameters, stand_ins) |
| `settled_codes(parameters, n, folder)` | (band, code) the logic settles on from a cold start |
| `phase_step_response(parameters, n, band, code, step, folder, before=40, after=30, phase=0.0)` | (delays, step_index): from skip_cal at band and code, REF moved `step` seconds later after `before` cycles, the delay from each REF edge to P1's next rising crossing, unwrapped |

`parameters` is the dictionary that `ilcm.Parameters` takes. The bench writes it to
`model_parameters.json` in its run folder.

## Logic bench

`tests/logic/run_logic.py` (bench `logic`) runs `tests/logic/logic_cases.py` with the typical
set `tests/cases/model_typical.json`, which `python3 -m benches.model_bench typical` writes from
round numbers (6.4 GHz at band 15 code 850, 3.4% band steps with 1% more at the carry into band
16, a parametric curve with peaks of 0.16 T, beta 1 and an unstable zero of slope 1.5 at 0.22 T, and
SMP on tap boundary 2, where the transistor runs put it).
It builds in `build/logic/` and prints `failures` (failed checks, plus any case that ended before
recording its checks) and `reset_unknown_outputs`, with one `miss:` line for each failure. A case
that misses stays in the bench.

| case | checks |
|---|---|
| reset_unknowns | no output x or z at time zero in reset, after clocks in reset, and after release |
| coldstart_both_states | four start phases at N = 16: lock within 3 us, phase within 2 ps, ring within 0.3% of N x REF, both lock states reached |
| coldstart_n14_n18 | the same at N = 14 and 18 |
| calibration_fails | a ring three times too slow: CAL_FAIL set, no LOCK, injection off |
| false_lock_n_plus_one, false_lock_n_plus_half | skip_cal with band and code overrides at 17 and 16.5 x REF: the injection holds the ring there (phase within 2 ps), and LOCK is never asserted |
| slip_beyond_lock_range | in lock, the ring made faster by 1.3 times the fast-side lock range: it slips, and LOCK must be low from 250 cycles on |
| relock_n14, relock_n18 | 34 REF gaps of 100 ns: LOCK low at the end of each gap, back within 20 cycles, band and injection unchanged |
| return_at_half_ratio | the ring moved to (N + 1/2) x REF during the gap: no LOCK after the return |
| div_sampling_errors | one-count errors in one cycle of ten over 600 cycles: LOCK and no LOL throughout |
| band_hop_15_16 | calibrate on band 15, then drift the ring (tracking shift 8, a quarter of its slew) until the code passes the DAC's top: band 16 reached with a valid landing code, LOCK held, the phase at REF never jumps by 5 ps or more in a cycle, band and code change on the same edge |
| reset_mid_run | reset in lock: LOCK low and outputs known in reset, then a new lock |
| restart_new_n | N = 18 and the restart bit written in lock at N = 16: 100 to 140 cycles in PHASE (a new search), LOCK within 3 us of the restart, NSEL 18, phase within 2 ps of the stable zero and the ring within 0.3% of N x REF after 60 locked cycles |
| illegal_n | N = 13 and 19: CAL_FAIL, no LOCK, no injection |

## Results

The figures come from the model with the logic's RTL in the loop (product registers apart from the
FTL's target and SD's start code, which are written as described above), and the block figures
from transistors. Each run is `/usr/bin/time python3 -m benches.model_bench model --corner C --run
build/model_cut/DIR --workers 1` on the blocks as committed at the time of the run, standalone.
The load average is the machine's, shared with other simulations.

### tt, run `build/model_cut/tt_4`

| figure | value |
|---|---|
| coldstart_us | 2.50 (N = 18, state 0) |
| relock_cycles | 14 (N = 14, 16 and 18, 36 returns each, every one relocked) |
| ftl_bw_mhz | 0.058 (shift 4) |
| settled band, code at N = 16 | 16, 556 |
| ftl_target, sd_preset at N = 14, 16, 18 | 0, 15; 0, 15; 2, 1 |
| align_c_ps, align_converged | 10.6, 0 (SD at 15 in three cases; 8 to 9 with 6.4 ps left in the fourth) |
| drift cooling: hops, LOCK held, past the range | 3 (all inside the range), yes, 0% |
| drift heating: hops, LOCK held, past the range | 2 (none inside), yes, 2.4% |
| drift_phase_step_ps | 8.3 |
| band, sweep code, tuned code at N = 14, 16, 18 | 28, 520, 543; 16, 535, 564; 7, 498, 515 |
| DAC gain at N = 16 | 84 ppm a code |
| drift at band 22, code 512 | -3.96% at -40 C, +2.80% at 125 C |
| lock range, slow and fast side, N = 14, 16, 18 | 1.21 and 1.05, 0.93 and 0.73, 0.91 and 0.66% |
| SMP boundary and distance past it, N = 14, 16, 18 | 3, -11.2 ps; 3, -9.2 ps; 2, +7.3 ps |
| start-up from the supply ramp | 32.1 ns |
| divider ratio at N = 16 | 16 |
| CPU (s): tuning, drift, curves, ramp, model, total | 52, 36, 246, 128, 92, 556 (9 min 14 s wall) |
| load average | 0.4 at the start, 3.7 to 5.3 during the run |

### ss_hot, run `build/model_cut/ss_hot_4`

| figure | value |
|---|---|
| coldstart_us | 2.50 (N = 18, state 0) |
| relock_cycles | 15 (every return relocked) |
| ftl_bw_mhz | 0.15 (shift 4) |
| settled band, code at N = 16 | 16, 551 |
| ftl_target, sd_preset at N = 14, 16, 18 | 2, 0; 0, 14; 2, 2 |
| align_c_ps, align_converged | 6.4, 0 (SD at 15 with 6.4 ps left in one case, 9 to 10 with 6.0 ps in another; 0.46 and 0.75 ps in the other two) |
| drift cooling: hops, LOCK held, past the range | 2 (none inside), yes, 4.1% |
| drift heating: hops, LOCK held, past the range | 2 (none inside), yes, 2.4% |
| drift_phase_step_ps | 8.3 |
| band, sweep code, tuned code at N = 14, 16, 18 | 29, 469, 523; 16, 525, 552; 6, 552, 522 |
| DAC gain at N = 16 | 67 ppm a code |
| drift at band 22, code 512 | +0.13% at -40 C |
| lock range, slow and fast side, N = 14, 16, 18 | 0.93 and 0.70, 0.77 and 0.70, 0.62 and 0.46% |
| SMP boundary and distance past it, N = 14, 16, 18 | 2, +11.1 ps; 3, -6.3 ps; 2, +5.6 ps |
| start-up from the supply ramp | 34.4 ns |
| divider ratio at N = 16 | 16 |
| CPU (s): tuning, drift, curves, ramp, model, total | 68, 12, 237, 126, 94, 537 (8 min 55 s wall) |
| load average | as at tt (both ran together) |

Both runs exit 0 and print every required figure. The bench takes 9 to 9.3 CPU-minutes a corner on
this machine at a load of about 4, within the 10-minute cap but over the 6 minutes of guidance. The
curves take 45% of it, and their 14 pulses a sweep are the least the lock bench's accuracy allows.
At ss_hot the tuning run's operating point fails and the lock bench's runner repeats it with the
stronger shunt, which costs some 15 s. The slim start-up deck at ss_cold (`python3 -m
benches.startup --corner ss_cold --run build/model_cut/ramp_ss_cold --band 17 --code 403`) gave
42.9 ns where the whole top had given 41.9 ns, at 126 s of CPU against 370 s.

### Earlier runs of this bench today

| run (`build/model_cut/`) | bench as it stood | CPU (s) | load | notes |
|---|---|---|---|---|
| `tt`, `ss_hot` | tuning and drift at 2 ps, alignment cases up to 32768 cycles | 712, 649 | 6 to 7.5 | relock 15 at both; ftl_bw_mhz 0.067 and 0.047; the ss_hot drift legs ran out after one hop (`model-drift-leg-length.md`) |
| `tt_3`, `ss_hot_3` | as now, alignment judged over 8192 cycles | 621, 589 | 4 to 5 | same figures as run 4 apart from the alignment cases' lengths; tt counted SD at 15 as converged, which the bench no longer does |

The model-only runs on the earlier tt parameters (`build/model_helper/final_tt`) that led to the
registers above are in `model-sd-start-code.md` and `model-tracking-shift.md`.

### What the results say

With the target and SD's start written from the characterisation, the relock (14 to 15 cycles),
the FTL bandwidth (0.06 to 0.15 MHz) and the drift through two hops each way hold at both corners.
The alignment cases do not converge. The lock bench puts SMP 11 to 20 ps past boundary 2 at N = 14
and 16, close to the middle between two boundaries, so SD's start code lands on one end of its
range and the case whose path error points the other way has no room (`model-sd-range-smp-late.md`,
`model-smp-boundary-spread.md`). At shift 4 the alignment loop also swings in the cases that do have
room. Shift 7 settles it with the FTL bandwidth at 0.51 MHz (`model-tracking-shift.md`).

At ss_hot the drift over the whole range is 0.13%, so both hops come only when the drift is run on
past the range by 2 to 4% of period.
