# Loop bench: the model answers the +-T/8 steps the other way round

model_match compares the model with the transistors on REF steps of +T/8 and -T/8 from settled
lock. The transistor step run moves REF T/8 later after the T/4 step has settled, then back, and
the model's phase-step run (`phase_step_response`) starts from the transistors' code, SD and ring
phase at the pulse four cycles ahead of each step.

## Failures

With 3 cycles ahead of its step, the model had not locked: its injection comes on two cycles
after its start, and at tt the delay still fell 12 ps a cycle when the step came. The model now
gets 12 cycles to lock (`MODEL_LEAD`), and both sides are compared over the 4 cycles before the
step and the 5 after it, each against its own mean before the step.

With the lead, the model locks within 0.5 ps of the transistors' delay at ss_cold, but it answers
each step as the transistors answer the other one. When REF moves T/8 later, the transistors' delay
from the pulse to the ring's next rise dips by 6.2 ps and returns in two cycles (beta about 0.7),
while the model's barely moves. When REF moves T/8 earlier, the model dips by 6.5 ps. The
transistors' dip has the expected sign, since a later pulse finds the ring further on.

| corner | model_error_pct, +T/8 | -T/8 | with the model's steps swapped, +T/8 | -T/8 |
|---|---|---|---|---|
| tt | 50.9 | 56.9 | 13.0 | 36.7 |
| ss_cold | 32.6 | 30.4 | 11.2 | 4.3 |

These come from the step runs in `build/loop/c_tt` and `build/loop/c_ss_cold` (transistors) with
the model rerun at the 12-cycle lead. The bench's own printout in those runs used the 3-cycle lead
(321% at tt, 139% at ss_cold).

## Fix

The sign of the step in the model's phase-step run, or of the delay it reports, must be checked
against a REF that moves later. Even swapped, tt misses the 20% row on the -T/8 step, so the shape
of the model's response there needs a look as well.
