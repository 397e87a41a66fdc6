# Relock check waiting for a late sample

The relock check after a REF pause asked for eight valid samples within two neighbouring
sextants, with at least one early and one late among them. In the model fitted at tt with
target 2, the code held through the pause left the ring about 0.8 ps to the early side of the
boundary. With about 0.5 ps rms of jitter at the sampler a late sample came only now and then,
and the worst return took 53 cycles against the limit of 20.

The check now asks that every one of the eight samples is early or late, within two neighbouring
sextants, and no longer that both appear. Samples in the third class (a ring parked away from the
boundary, for example at the curve's unstable zero) still keep LOCK low, and a ring at
(N + 1/2) x REF still fails on adjacency because it moves three sextants a cycle. The balance of
early and late is left to the count window that starts behind the relock, which also raises LOL
when the counts disagree. The lock-detector testbench covers a one-sided relock, a two-count
error behind it and samples off the boundary.

With the new check, the model with the RTL in the loop was rerun on the parameters that the
corner runs of bench `model` had fitted from the blocks on transistors, with the FTL register at
its new reset value (`model_bench.py model --parameters`). The figures are from the model.

| corner fit | relock_cycles (worst of 36 return phases, N = 14, 16, 18) | before, target 2 |
|---|---|---|
| tt | 12 | 53 |
| ss_cold | 14 | 61 |
| ff_cold | 61 (one return not settled within 60 cycles) | 61, with target 0 |

The ff_cold miss is not in the relock check. That curve has its only stable zero at one lock
state and almost none at the other, so a ring that returns near the other state lingers there for
about 35 cycles with LOCK high and then moves half a period to the stable zero. The same fit shows
a 42 ps phase step in its drift case.
