# Cold start and relock at N = 18 held back by the curve's fit

In the clean-clone CI run of 53f0b7d, bench `model` missed at N = 18 only. At ff_hot no cold start
at N = 18 locked within 5.02 us (the run's length), and at ss_cold and ff_hot no return after the
REF pause relocked within 60 cycles. The clean-clone CI run of 070086c repeats this at
ss_cold and ff_hot. The relock group cold-starts the loop before its gaps, so at ff_hot the two misses are
one failure. In the CI run of 070086c ff_cold gave every figure (coldstart 2.481 us, relock 15
cycles, FTL bandwidth 0.457 MHz) and its N = 18 curve has beta 1.02.

The cause is the N = 18 phase-transfer curve that the model is given. The logic, the FTL target
and the SD start code that the host writes are not what fails.

## What the fitted curves show

The sweep behind each curve places 14 single pulses at random phases, and the fit takes harmonics
2, 4, 6 and 8 of the ring's period (9 coefficients). At N = 18 the two corners' sweeps left a wide
gap over the stable zero, and the fit swings inside it.

| corner | largest gap between the 14 points, folded onto T/2 | fit residual | beta of the fit |
|---|---|---|---|
| ff_hot (`build/a/ff_hot`, standalone, 070086c) | 20 ps, with the stable zero in it | 0.69 ps | no stable zero (slopes -2.5 and -4.7, and a 52.7 ps lobe) |
| ss_cold (CI run of 070086c) | 18 ps, with the stable zero in it | 0.07 ps | 2.45 |
| tt (CI run of 070086c) | 12 ps | 0.19 ps | 1.09 |
| ss_hot (CI run of 070086c) | 16 ps | 0.15 ps | 0.91 |
| ff_cold (CI run of 070086c) | not reanalysed | not reanalysed | 1.02 |

With beta at 2 or more a small error changes sign and grows each pulse. In the model at ss_cold
the ring settles into a two-cycle alternation of about 7 ps (phase errors of +5 and -1.7 ps). LOCK
comes back 11 to 14 cycles after every return because the alternation stays within one sextant,
but the phase never settles within 2 ps, so the relock count rightly gives no figure. At ff_hot the
fitted curve has no stable phase at all, and the ring never locks.

## Dense sweeps at N = 18

The lock bench was rerun at N = 18 alone with 40 pulses (transistors,
`python3 -m benches.lock_bench --corner C --divides 18 --codes 18:BAND:CODE --pulses 40`, PW from
the table, on the band and code of that corner's model run). Its curve then went into the
corner's fitted parameters in place of the 14-pulse one, and the model part of bench `model` was
run on the result (`--parameters`, model with the RTL, commit 4af8e83, so the FTL bandwidth comes
from 8 steps of 2000 cycles). Every other N kept its 14-pulse curve, and both corners then gave
every required figure.

| corner | beta at N = 18, 14 pulses | beta at N = 18, 40 pulses | coldstart_us | relock_cycles | ftl_bw_mhz |
|---|---|---|---|---|---|
| ss_cold | 2.45 | 1.14 (`build/a/lock_ssc_n18_pw2`) | 2.503 | 15 | 0.348 |
| ff_hot | none stable | 1.01 (`build/a/lock_ffh_n18_pw2`) | 2.496 | 15 | 0.422 |

With PW 1 in place of the table's 2 at ss_cold the 40-pulse curve gives beta 1.10
(`build/a/lock_ssc_n18_pw1`), so the pulse width is not the lever. Refitting the ff_hot 14 points
with harmonics 2 and 4 alone (beta 1.70) also locked and relocked (2.50 us, 15 cycles at N = 18),
and with harmonics 2, 4 and 6 (beta 2.02) the cold start locked but 34 of 36 returns alternated.

## Fix

The fix belongs in the sweep, which the model bench shares with the lock bench: the points must
cover both sides of every zero before the fit can decide beta. Spacing the pulses so that their
phases fall one in each fourteenth of the half period (with a random offset within it), or
aiming them at steps of the golden ratio of the half period, keeps the gap under about T/14
for 14 pulses at no extra cost. A fit whose largest folded gap exceeds about T/12 should be refused as a failed
measurement. Until then the model's figures at N = 18 depend on where the random phases fell.

The bench now prints the model's beta at each N (`model_beta_nN`) and says so when one reaches 2,
and a return whose LOCK came back but whose phase did not settle is named as such.

The sweep at N = 18 now ends with four locked pulses that land on both sides of the stable zero
(`lock-ptc-locked-pulses.md`).
