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
lock).

The tuning law is

    period = (base + per_band band) (1 + per_code (code - 512)) (1 + band_error[band]) drift(T)

A positive `per_code` is a ring that slows as the code rises, as the transistor ring does.
`band_error` holds a band's offset from the straight line (the carries stand out), and `drift(T)`
is linear between the temperatures that were measured.

The PTC is either measured or parametric.

| source | how | injection's own shift |
|---|---|---|
| measured | the lock bench's sweep of single pulses (its Fourier fit), moved so that its first stable zero is at phase 0, with φ_lock at that zero's phase after P1 | in the curve's mean, so `inj_shift` is 0 |
| parametric | monotone cubic pieces from the stable zero (slope -beta) to the retarding peak, the unstable zero (slope `unstable_slope`), the advancing peak and the next stable zero, repeated every T/2 | `inj_shift`, applied while INJ_EN is high |

## Sampler, divider and start-up

SMP samples the taps at the pulse's centre plus `smp_delay`. Each tap's bit is high for half a
period after its rising crossing (P1 at 0, P2 at 4T/6, P3 at 2T/6), so the bits follow the
sextant table of the detector. A sampler offset, given as a time, delays the rising threshold
crossing and advances the falling one. Gaussian jitter is added to the sampled phase and to the
ring's phase each cycle, from a fixed seed.

DIV rises on ring edge m when (m - start) is a multiple of N plus the divider's measured ratio
error, and falls N/2 edges later. The divider's start state is a free parameter of each run.

From the supply ramp, reset is held and CKR is still until the ramp ends. The ring makes no edges
until the measured start-up time, so a sequencer wait that is too short would search on a silent
ring.

## The logic in the loop

One call of `LogicLoop.cycle()` is one reference period:

1. At REF's rising edge the pulse is applied (if INJ_EN was high before the edge), SMP is sampled,
   a pending register write is presented and CKR rises.
2. One picosecond later the model reads band, code and INJ_EN, and the ring runs at that setting
   for the rest of the period.
3. The ring's DIV edges are driven at their times within the period.
4. CKR falls at half the period, and S changes with it, as the detector retimes on that edge.

A REF gap leaves CKR still while the ring and DIV run on. A return phase puts the first edge back
at the wanted ring phase, lengthening the gap by less than one output period. A one-count DIV
sampling error is made by moving one DIV pulse just past CKR's next rising edge, so the sampled
count reads one low at that edge and one high at the next, and no count is lost.

## Figures of bench `model`

`model/model_bench.py` measures the blocks at the corner on transistors, fits the model and runs
these cases on the RTL. Each figure comes from the model.

| figure | how |
|---|---|
| coldstart_us | from the start of the supply ramp to LOCK held for 60 cycles, worst over N = 14..18 and two start states (ring phase 0 with divider state 0, and phase 1/2 with state N/2) |
| relock_cycles | after 100 ns without REF, codes held, the later of the phase staying within 2 ps of a stable zero and LOCK staying high, worst over 32 return phases across one period and the unstable zeros +-1 ps, at N = 14, 16, 18 |
| settled_band, settled_code | at N = 16, 400 cycles after lock, the median code of the last 100 |
| ftl_bw_mhz | ring frequency steps of 1.5 codes, up and down, six of them; the code's response is averaged and taken as first order (tau is the area above the normalised response, bandwidth 1/(2 pi tau)) |
| drift_hops, drift_lock_held, drift_phase_step_ps | calibrate at -40 C, ramp to 125 C, count band changes, check LOCK throughout, and give the largest change of the ring's phase at REF from one cycle to the next (a move to the other lock state shows as half a period) |

The bang-bang FTL's small-signal gain depends on the jitter at the sampler, so ftl_bw_mhz follows
the jitter that the model assumes (0.5 ps at the sampler and 0.3 ps a cycle on the ring).

A drift over the whole temperature range takes milliseconds on the chip, far too many cycles for
the model. The drift case therefore raises the tracking shift to 8 (1/16 code a cycle) and ramps
the temperature so that the code moves at a quarter of that slew. The settled codes and
ftl_bw_mhz use the product's register values.

## Block measurements

| step | run | gives |
|---|---|---|
| tuning | the lock bench's tuning run (sampler clocked, one REF cycle a setting): bands 6 and 22 at code 512, then codes 256 and 768 on the band nearest N x REF | base, per_band, per_code and the band's own error |
| drift | the same run at the other ends of the temperature range, band and code near N x REF | drift(T) |
| PTC | the lock bench's sweep of single pulses at N = 16 | measured curve, φ_lock, smp_delay, lock range |
| start-up | the start-up ramp run (0 V supply ramp) | the later of bias, ring frequency and DIV count settling |
| divider | the divider count from the ring's own swing | ratio error |

`--stand-in ptc` (or `startup`, `divider`) replaces a measurement with the typical value and
the bench prints `model_stand_ins` with their number. A start-up, PTC or divider measurement that
fails is replaced the same way so that the other figures still print, and the bench then exits
non-zero. The sampler's offset is not measured yet, so the model runs with zero offset. The pulse
width that the logic drives (PW) does not change the curve in the model: the curve is the one
measured at the lock bench's PW setting.

The bench also prints `smp_boundary`, the tap boundary (0 to 5, in sixths of the period after P1's
rising crossing) nearest to SMP when the ring sits on the curve's stable zero, and
`smp_boundary_error_ps`, SMP's distance past it. The FTL's target field must name that boundary
modulo 3, or the tracking gear drives the ring off the stable zero. The model runs with the
product's register values, so a wrong target shows up as a cold start that never locks.

## Entry points

| function | returns |
|---|---|
| `ilcm.fit(setup, n=16, stand_in=())` | (parameters, stand_ins, figures) from the corner's block runs |
| `ilcm.settled_codes(parameters, n, folder)` | (band, code) the logic settles on from a cold start |
| `ilcm.phase_step_response(parameters, n, band, code, step, folder, before=40, after=30, phase=0.0)` | (delays, step_index): from skip_cal at band and code, REF moved `step` seconds later after `before` cycles, the delay from each REF edge to P1's next rising crossing, unwrapped |

`parameters` is the dictionary that `ilcm.Parameters` takes. The bench writes it to
`model_parameters.json` in its run folder.

## Logic bench

`tests/logic/run_logic.py` (bench `logic`) runs `tests/logic/logic_cases.py` with the typical
set `tests/cases/model_typical.json`, which `python3 model/model_bench.py typical` writes from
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
| illegal_n | N = 13 and 19: CAL_FAIL, no LOCK, no injection |

## Results so far

Every figure below is from the model with the logic's RTL in the loop, not from transistors. The
RTL and the circuits both changed while these runs were made, so each row names its run. The tt
blocks come from `signoff sim signoff/naplock.toml model --corner tt`, and the model was then rerun
on the parameters that run wrote, as it stood and with the FTL's target field set to 2.

| run | coldstart_us | relock_cycles | settled band, code | ftl_bw_mhz | drift from -40 C to 125 C |
|---|---|---|---|---|---|
| typical set (`model_bench.py model --parameters tests/cases/model_typical.json`) | 2.49 | 15 | 15, 813 | 0.034 | 1 hop, LOCK held, 49 ps phase step at the hop |
| tt blocks, product registers (FTL target 0) | 2.67 | not relocked within 60 | 14, 456 | not measured: LOCK and band lost during the steps | 24 band changes, LOCK lost |
| tt blocks, FTL target 2 | 2.49 | 53 | 14, 527 | 0.092 | no hop, LOCK held |

The tt blocks in that run (transistors, through the lock, start-up and divider functions):

| figure | value |
|---|---|
| band and code near 6.4 GHz | 14, 518 |
| DAC gain | 103 ppm a code |
| drift at the same setting | +1.09% at -40 C, -1.47% at 125 C |
| lock range from the curve | 1.73% slow side, 0.083% fast side |
| SMP at the stable zero | 2.67 ps past tap boundary 2 |
| start-up from the supply ramp | 42.9 ns |
| divider ratio at N = 16 | 16 |

The curve is lopsided, so the ring can be held only a little fast of N x REF, and SMP sits on
boundary 2 while the product's FTL target field is 0. With target 0 the tracking gear drives the
ring off the stable zero and the relock and drift cases fail. The CPU time of that run was 1283 s
against the 360 s budgeted: tuning 141 s, drift 33 s, the PTC sweep 310 s, the start-up ramp 595 s,
the divider count 171 s and the model with the RTL 35 s. Standalone runs at other corners
(`model_bench.py model --corner C`, product registers) gave:

| corner | blocks | model | CPU |
|---|---|---|---|
| ss_cold | boundary 2 (SMP 5.3 ps before it), start-up 51 ns, curve peaks 0.036 T retarding and 0.26 T advancing | no cold start locks with target 0; with target 2: cold start 2.49 us, relock 61, drift held | not printed (the run was cut short after its block runs) |
| ss_hot | the PTC sweep failed (the curve has no stable zero: the ring does not lock), so the typical curve stood in; start-up 47 ns; 6.6% faster at -40 C | with the typical curve: cold start 2.47 us, relock 18, 10 band changes and LOCK lost in the drift | 1588 s |
| ff_cold | boundary 5 (SMP 1.8 ps before it), lock range 1.73% slow and none fast, start-up 31 ns | cold start fails at N = 16 and 17, relock 61, drift LOCK lost | 1633 s |

With the FTL target at boundary 2 and the hop and relock repairs in the logic, the logic bench with
the typical set (`python3 tests/logic/run_logic.py`) passes every case (0 failures of 285 checks,
worst relock 14 cycles). Reset leaves no output unknown.
