# SMP alignment loop

The FTL holds the ring where SMP reads early and late equally, and that point misses the phase at
which a pulse moves nothing by the SMP path's error and the sampler's offset. The alignment loop
finds that phase from the ring itself. In TRACK it drops one injection pulse every 32 reference
cycles and looks at the sample taken one reference cycle later. That sample shows the ring after a
whole reference period without correction, so it reads early when the pulses have been holding a
fast ring back and late when they have been pushing a slow one on. An up/down count of these reads
steps SD until the correction C of each pulse is zero. The loop is `naplock_align`.

## Register fields

| field | bits | reset | use |
|---|---|---|---|
| SD | TRIM[5:0] | 32 | SD while the loop is off or outside ACQUIRE, TRACK and RELOCK, and its start value |
| alignment enable | TRIM[10] | 1 | drops and reads in TRACK |
| period | TRIM[15:11] | 8 | reference cycles from one dropped pulse to the next, in fours (8 cycles at least) |
| reads a step | parameter `ALIGN_READS` | 16 | agreeing reads for one SD step |

The live SD is read back in STATUS[15:10]. With the loop disabled SD follows the register at once,
so a testbench that wants a fixed SD clears TRIM[10].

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

## Pacing

A read means something only once the FTL has re-balanced the normal samples after the last step,
since until then every sample, the read included, sits on the side that the step moved it to. A
read is therefore counted only when the normal samples since the previous read include both early
and late ones. This ties the loop's pace to the FTL's without a fixed ratio, so the
product's tracking gear (1/256 code a cycle) only makes the steps come further apart. The tests run
the FTL at 1/64 code a cycle to keep them short.

## Step size

SMP samples at the pulse's centre, after part of the correction, so moving SMP by one step moves
the lock point by more than a step, two steps at a slope of 1. In runs of the model with the RTL
on the typical parameter set, C moved by 1.7 to 3.8 ps for each picosecond of SMP, so 1 ps SD
steps are too coarse for the 1.5 ps budget and the ends of SD ask for more than the curve's peak.
The note on SD's ends gives the runs and the step size that works.
