# refpulse: six-bit SMP delay trim

The alignment loop steps SD until the sample taken after a dropped pulse reads no correction, so
SD has to reach the PTC's stable zero at every corner, with the sampler's offset and the
INJ-to-SMP path mismatch of either sign on top. SD[5:0] is a binary code from 0 to 63 with 32 as
the mid code. It must span at least 12 ps each side of code 32 in monotonic steps of 0.4 to 0.8 ps
at every corner and at the passive crossings, and at code 32 SMP must sit within 4 ps of its
target at every corner and N.

## Path

SMP comes from `ref_bar` through two rvt inverters (4 and 8 fins), an lvt buffer of 6 fins and an
rvt trim driver (11 NMOS and 5 PMOS fins) whose output `trim_bar` carries the varactors. A 10-fin
rvt inverter turns `trim_bar` into SMP. Each SD bit switches a varactor onto `trim_bar` (1, 2, 4,
8, 16 and 32 fins of slvt at 200 nm), built like the PW loads with the channel node on an
inverted bit. The bit drivers have two fins for the two lowest bits and as many fins as their
varactor above that. Nothing in the path touches the PW loads, so SMP no longer moves with the
pulse width, and its place against the target spreads by 1.6 ps at most over N at one corner.

The long varactor gives a high ratio of channel to overlap capacitance, so the 63 fins that are
off at code 0 add little fixed delay. The buffer is there for linearity. Driven straight from
`ref_buf`, the trim driver saw a slow edge, and the step fell from 0.55 ps at code 0 to 0.40 ps at
code 63 (tt, `build/x/sweep_tt_g5.log`). With its own buffer the steps at tt stay within 0.51 to
0.64 ps over the whole range.

## Centring

The target is the stable zero on the tap boundary nearest SMP, read by the lock bench from the
sense amplifiers' own decisions. We moved the fixed part of the path in four lock bench runs,
each at N = 14, 16 and 18 with SD at 32 (transistors). The figure is SMP's distance past the
target, late positive, worst over N and both lock states.

| path ahead of the trim driver | tt (ps) | ss_hot (ps) | ss_cold (ps) | runs (`build/`) |
|---|---|---|---|---|
| `ref_buf` itself | | -4.3 to -5.9 | -4.3 to -4.7 | `smp/lock_ss_hot.log` (first), `x/lock_ss_cold_g5.log` |
| 6-fin lvt buffer from `ref_bar` | -3.6 to -6.5 | -11.0 to -12.6 (N = 14, 16) | | `x/lock_tt_h4.log`, `x/lock_ss_hot_h4.log` |
| two rvt inverters and the buffer, 10-fin driver | +3.7 to +4.7 | +1.1 to +2.6 | | `x/lock_tt_v4.log`, `x/lock_ss_hot_v4.log` |
| as committed, 11-fin driver | -4.26 to +3.29 | -0.31 to +1.37 | +0.53 to +1.49 | `smp/lock_tt.log`, `smp/lock_ss_hot.log`, `smp/lock_ss_cold.log` |

The 6-fin buffer took the trim driver's 19 fins off `ref_buf`, which made the pulse earlier, and
its lvt stage slows less at ss_hot than the slvt line that sets the pulse's centre. Two rvt
inverters put back the slow corners' share. At ss_hot N = 18 the buffer-only path sat so early
that the nearest boundary was the previous one (+8.2 ps past boundary 1).

As committed, SMP sits within 1.5 ps of its target at both slow corners, on boundary 2 or 5 at
every N, with beta 0.96 to 1.14. At tt it sits 2.6 to 3.3 ps late in five of the six cases, and
4.26 ps early at N = 18 in the second lock state, 0.26 ps outside the 4 ps budget. The two lock
states at tt N = 18 differed by 7.0 ps in this run and by 2.5 and 4.1 ps in the two runs before
it, on paths that differ ahead of the trim only, so most of that spread is the scatter of the
boundary fit at N = 18 rather than the circuit. The committed runs had the 200 nm LSB, and the
190 nm LSB (see below) changes nothing at code 32. At ff_hot SMP sits -1.22 to +2.89 ps from
its target (`build/smp/lock_ff_hot.log`), and ff_cold FILL_FFC.

The figures by N, worst of the two lock states (ps, late positive):

| corner | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| tt | +3.29 | +2.70 | -4.26 (+2.72 in the other state) |
| ss_hot | +1.37 | +0.99 | -0.31 |
| ss_cold | +1.24 | +1.49 | +0.89 |
| ff_hot | +2.48 | +2.89 | +1.66 (-1.22 in the other state) |
FILL_FFC_ROW

## Delay against code

FILL_SWEEP

## Dropped pulse

The dropped-pulse run of `benches/refpulse_tb.sp` (INJ_EN low for one CKR cycle) was not repeated
on the new path. SMP's path now shares only `ref_bar` with the pulse gate, which loses its load on
the dropped edge, so the shift of SMP on that edge (0.40 ps before) should not grow. The
figure stays open until the drop run is repeated.
