# VBP3's start-up with its capacitors on VDD

When Cs and Cbp3 moved from VSS to VDD, we first made Cs 200 fF, which gave the sense loop 71 to
107 degrees of margin with Cbp3 at 200 fF. The start-up bench then failed at ss_hot. VBP3 was still
1.3% off its final value 60 ns after the start of the supply ramp, and at ff_hot the ring's
frequency still drifted by 0.05% over the last 5 ns of the record.

## Cause

A capacitor to VDD carries its node up with the ramp. VBP3 reached 0.61 V at ss_hot by the end of
the 20 ns ramp, against a final 0.065 V. Only the follower's bias Nk2 (one fin, about 6 uA at
ss_hot) pulls VBP3 down, so 200 fF slewed for about 15 ns. Sense was pulled down meanwhile, VBP3
undershot to 0.046 V, and the slow loop (60 MHz crossover at ss_hot with 50 fF on sense, a quarter
of that with 200 fF) brought it back over the next 20 ns. The ring's stage 3 tail follows VBP3
through the replica, so the ring drifted with it.

## Fix

Both capacitors are 50 fF. With less capacitance on VBP3, the follower's pole moves up, so Cs can
be small and the loop still keeps 70 to 106 degrees (see the bias note). Doubling Nk2 also raised
the margin, but it made the gate drive follow VDD by 0.42 instead of 0.39 at tt, because the
follower's own gate drive then grows with the reference current.

## Results

`python3 -m benches.startup --corner C --run build/startup/C` (band 13, code 512, N = 16, 20 ns
ramp, transistors). Times are from the start of the ramp.

| corner | bias settled (ns) | last bias output | ring within 0.1% (ns) | count right (ns) | final (GHz) |
|---|---|---|---|---|---|
| tt | 31.32 | VBP3 | 33.30 | 28.11 | 6.6613 |
| ss_hot | 35.40 | VBP3 | 34.29 | 34.24 | 6.6379 |
| ss_cold | 40.13 | VBP3 | 42.18 | 32.95 | 6.6703 |
| ff_cold (band 9) | 25.18 | VBP3 | 26.80 | 22.55 | 6.2956 |
| ff_hot | 24.23 | VBP3 | 21.75 | 21.70 | 6.7773 |

At ff_cold the ring runs at 5.96 GHz on band 13, too slow for the bench's 32 edges in the last
5 ns, so that corner ran on band 9. Bench model runs the ramp at N = 16's own band and code.
Every corner is settled well inside the sequencer's 80 ns wait, and earlier than the 51.1 ns that
the capacitors on VSS gave at ss_cold.

Bench model's own ramp run, at N = 16's band and code, gave start-up times of 31.9 ns at tt,
35.5 at ss_hot, 42.3 at ss_cold, 28.4 at ff_cold and 24.6 at ff_hot (standalone runs of the
model bench at each corner, transistors).
