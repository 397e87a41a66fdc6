# SMP alignment loop

The FTL holds the ring where SMP reads early and late equally, and that point misses the phase at
which a pulse moves nothing by the SMP path's error and the sampler's offset. The alignment loop
finds that phase from the ring itself. In TRACK it drops one injection pulse every 32 reference
cycles and looks at the sample taken one reference cycle later. That sample shows the ring after a
whole reference period without correction, so it reads early when the pulses have been holding a
fast ring back and late when they have been pushing a slow one on. An up/down count of these reads
steps SD until the correction C of each pulse is zero. The loop is `naplock_align`.

A drop is only safe while C is small. A ring that misses one pulse must be corrected by 2C at the
next one, and when that is more than the curve's peak it slips to the other lock state, half a
period away, after LOCK. We therefore estimate C before any pulse is dropped, take most of the
way with a coarse SD step, and keep the drops off until the estimate and the samples say the ring
is near the zero.

## Register fields and parameters

| field | where | reset | use |
|---|---|---|---|
| SD | TRIM[5:0] | 32 | SD while the loop is off or outside ACQUIRE, TRACK and RELOCK, and the start value of both lock states' SD |
| alignment enable | TRIM[10] | 1 | drops, reads and coarse steps in TRACK |
| period | TRIM[15:11] | 8 | reference cycles from one drop to the next, in fours (8 cycles at least) |
| coarse scale | FTL[15:11] | 6 | SD codes for an estimated correction of T/12, 0 turns the coarse step off |
| reads a step | parameter `ALIGN_READS` | 16 | agreeing reads for one SD step |
| hold | parameter `ALIGN_HOLD_CODES` | 16 | codes of the tracking gear that drops wait for after each SD step |
| drop limit | parameter `ALIGN_DROP_LIMIT` | 20 | estimated correction, in T/1024, above which no pulse is dropped |

The live SD is read back in STATUS[15:10] and the lock state whose SD it is in STATUS[5]. With the
loop disabled SD follows the register at once, so a testbench that wants a fixed SD clears TRIM[10].

## Reads

A read means something only once the FTL has re-balanced the normal samples after the last SD
step, since until then every sample, the read included, sits on the side that the step moved it
to. Two rules keep stale reads out:
- A pulse is dropped only at the end of an interval in which the early and the late samples each
  made at least a quarter of the normal samples. One opposite sample in thirty is not enough.
- After each SD step no pulse is dropped for `ALIGN_HOLD_CODES` codes' worth of the tracking gear,
  that is 16 x 4096 / 2^shift cycles (512 cycles at the product's shift of 7).

At 0.6 ps a code and a curve slope of 1 to 2, one SD code moves the FTL's balance by about 3 to 7
DAC codes, so the hold is two to five times what the gear needs to follow a step.

## Coarse step

The calibration measures the ring's error at codes 256 and 768, so it knows the gain G, the change
of the error over 512 codes in sextants over 64 cycles. A code that sits d codes off the code at
which the free-running ring is on N x REF makes every pulse correct about d x G / 32768 of a
sextant, whatever N is. We keep a reference code for that zero and estimate
est = (code - reference) x G, in T/196608.

On entry to TRACK, from ACQUIRE or RELOCK, SD takes a step of -est x scale / 16384 codes at once.
A positive correction needs an earlier SMP, hence the sign. Until the first refresh of the
reference (below) the step is taken again at the end of any balanced interval after the hold
while |est| is above the drop limit, so a scale that underestimates still converges, and no pulse
is dropped while |est| is above the limit. The limit of 20/1024 of a period (3 ps at 6.4 GHz) is a
quarter of the smallest peak the lock bench has measured, 0.08 T at ss_hot (a lock range of 0.5%).

The scale should be at most T / (12 x slope x SD step), about 20 at tt on the transistor fits
(slope 1.05, 0.6 ps a code) and about 11 on the logic bench's typical set, whose sampler sees half
the pulse and so doubles the slope. The reset value of 6 underestimates at every corner on
purpose. Near the curve's peak the correction grows more slowly than the estimate's straight line,
and a scale of 12 took SD 27 codes where 10 were needed on the typical set (see the note on the
coarse overshoot).

For example, at tt and N = 16 the fit gives G of about 260 and 0.21 ps of correction a code. A
ring that locks 40 codes above the reference carries about +8.4 ps, est is about 10,400, and SD steps
by -10,400 x 6 / 16384, about -4 codes, before the first drop.

## Reference code

The reference starts at the calibrated code, or at the preset code with skip_cal, when the
sequencer loads it. A hop moves it with the code, keeping the code's offset from it. Eight counted
reads since the last SD step, three to five of them early, show the zero, and the reference takes
the code then.

The estimate serves only from TRACK's entry to that first refresh. Drift moves the code as well,
and once the reference is old the estimate reads it as correction. The codes are held through a
REF pause, so at a relock the offset of the code from the reference is what it was at the last
refresh plus the drift since then, which is small while the loop keeps refreshing.

## Lock states

Each lock state keeps its own SD, because the sampler's offset flips sign between the two. The
state is taken from every normal early or late sample: around the target boundary it is state 0,
around the boundary half a period on it is state 1. A relock in the other state therefore starts
from that state's SD, and the first samples at once switch SD to it. Both start from TRIM's SD.

## Timing

INJ_EN is a flop output and changes just after CKR's rising edge k, inside the pulse. The latch in
refpulse is open only while REF is low, so the low level reaches the pulse gate in the second half
of cycle k and the pulse at REF edge k + 1 is dropped. INJ_EN is high again after edge k + 1,
while REF is high and the latch is closed, so exactly one pulse goes. The detector samples at SMP
just after each REF edge, holds the decision and retimes it on CKR's falling edge, and the logic
registers it on the next rising edge.

| CKR edge | ring | logic |
|---|---|---|
| k | pulse k | drop flop set, INJ_EN low |
| k + 1 | no pulse, sample S(k+1) | INJ_EN high |
| k + 2 | pulse k + 2, sample S(k+2) (the read) | holds S(k+1), skipped |
| k + 3 | pulse k + 3 | holds S(k+2): the read is counted, and skipped |
| k + 4 | | SD steps if the count reached 16 |

S(k+1) is taken where the dropped pulse would have been and lacks the part of the pulse ahead of
SMP, so it is not a normal sample either. The FTL and the lock detector ignore both S(k+1) and
S(k+2), and the relock check never sees them because RELOCK drops no pulse.

A new SD leaves the logic after edge k + 4, behind that edge's SMP (SMP rises 17 to 22 ps after
CKR, and SD comes through a flop and a buffer), so it first acts on the sample at edge k + 5. If
the two ever race, one sample is taken with a delay between the old and new codes, which is
harmless.

## Sign

Take C as the correction a pulse makes, positive when it advances the ring. In lock the ring
drifts by -C over each reference period and the pulse puts it back. Without the pulse the next
sample sees the ring -C further on, so an early read means C < 0, a fast ring held back by every
pulse. To reach C = 0 the ring must sit further behind at the pulse, and the FTL puts it there
when SMP comes later, because it then needs a lagging ring to see early and late equally. An early
read therefore counts up, and a higher SD code delays SMP. Sixteen reads up in excess of reads down
step SD up by one code, and the count restarts. The read is judged against the sampling point
alone, so it has the same meaning in both lock states and whatever the target boundary.


## Results

Bench model's alignment cases start with SMP 5 ps plus the path's 1.4 ps (3 sigma) late or early
of the zero at the SD that the fit gives, with the sampler's 3-sigma offset of 3.7 ps of alternate
signs on the three taps, in both lock states at N = 14, 16 and 18. The relock cases align at
N = 16, let the ring drift by 100 codes either way at a quarter of the tracking gear's slew, then
pause REF for 100 ns and return in each lock state. Every figure is from the model with the RTL.

| corner | cases converged | worst window c (ps) | flips after LOCK | relock after drift (cycles to LOCK) | relock after drift, c after 6,000 cycles (ps) |
|---|---|---|---|---|---|
| tt | 10 of 12 | 3.04 | 0 | 11 | 0.56 at most |
| ss_hot | 10 of 12 | 2.41 | 0 | 11 | 1.19 at most |
| ss_cold | 12 of 12 | 0.57 | 0 | 11 | 0.68 at most |
| ff_hot | 10 of 12 | 1.20 | 0 | 11 | 0.45 at most |
| ff_cold | 10 of 12 | 0.63 | 0 | 11 | 0.58 at most |

The runs are `python3 -m benches.model_bench model --parameters P --run R` on commit fb0fc0c,
with P the parameters that bench model fitted at each corner (tt on commit 069f1e6, the others on
c4dee62, registers cleared so that the bench aims them again). No case moved to the other lock
state after LOCK, and every relock after drift came back in 11 cycles in the state it returned in.

Six of the eight cases that did not converge ended with SD at 0 or 63. They start at the SD that
puts SMP on the boundary, and at these N the fitted SMP sits 8 to 11 ps off the boundary at mid
code, so the start is already 13 to 19 codes from the middle and the 6.4 ps start error and the
offset take SD past its end. At tt, N = 14 in lock state 1 ended at 63 with -3.0 ps left, and at
ss_hot N = 14 in state 1 at 0 with +2.2 ps. The other four of those six ended within 1.1 ps of the
zero at or next to the end. With SMP within 4 ps of the boundary at mid code, as refpulse's
budget asks, the same cases keep several codes to spare. The
two ff_cold cases at N = 14 and 16 in state 0 were still moving over 27 to 29 when the run's
12,288 cycles ran out, with 0.1 ps of correction left.

The added cases take about 1 CPU-minute a corner: the model half of bench model took 101 to 117
CPU-seconds in these runs against 53 before them at tt.
