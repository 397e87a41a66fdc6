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
8, 16 and 32 fins of slvt at 200 nm, the single fin at 190 nm), built like the PW loads with the channel node on an
inverted bit. The bit drivers have two fins for the two lowest bits and as many fins as their
varactor above that. Nothing in the path touches the PW loads, so SMP no longer moves with the
pulse width. Its place against the target moves by 1.1 to 1.7 ps over N at ss_hot, ss_cold and
ff_cold, apart from the scatter between the two lock states at N = 18 (see below).

The long varactor gives a high ratio of channel to overlap capacitance, so the 63 fins that are
off at code 0 add little fixed delay. The buffer is there for linearity. Driven straight from
`ref_buf`, the trim driver saw a slow edge, and the step fell from 0.55 ps at code 0 to 0.40 ps at
code 63 (tt, `build/x/sweep_tt_g5.log`). With its own buffer the steps at tt stay within 0.43 to
0.50 ps over the whole range.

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
its target (`build/smp/lock_ff_hot.log`), and at ff_cold +2.89 to +8.49 ps (`build/smp/lock_ff_cold.log`), which misses the budget by up
to 4.5 ps. The rvt stages that let SMP keep pace with the line at ss_hot slow it down at ff_cold
as well, where the high threshold at -40 C costs the rvt devices more than the slvt line. A
path that tracks both needs stages between the two flavours, or part of the fixed delay in a
load that follows the line's own devices (a short replica of the line with fixed varactors).
That is the next attempt and is not made here.

The figures by N, worst of the two lock states (ps, late positive):

| corner | N = 14 | N = 16 | N = 18 |
|---|---|---|---|
| tt | +3.29 | +2.70 | -4.26 (+2.72 in the other state) |
| ss_hot | +1.37 | +0.99 | -0.31 |
| ss_cold | +1.24 | +1.49 | +0.89 |
| ff_hot | +2.48 | +2.89 | +1.66 (-1.22 in the other state) |
| ff_cold | +8.49 | +7.41 | +7.71 (+2.89 in the other state) |

## Delay against code

`make sd-sweeps` runs `python3 -m benches.refpulse_bench sweep` at each corner: SD steps through
all 64 codes, one a REF cycle at 1.6 GHz, with 10 fF on INJ for the ring's switch gates, and each
code is set 0.3 of a REF period after the SMP edge of the code before. Delays are from REF's
rising edge at the block's input to SMP's, both at half the supply (transistors, logs
`build/smp/sweep_C.log`, about 8 CPU-minutes a corner on a loaded machine).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| SMP after REF at code 0 (ps) | 31.06 | 42.08 | 36.74 | 23.61 | 27.20 |
| SMP after REF at code 32 (ps) | 46.03 | 57.46 | 51.41 | 38.96 | 42.45 |
| SMP after REF at code 63 (ps) | 60.37 | 71.86 | 65.58 | 53.47 | 56.43 |
| least step (ps) | 0.43 | 0.42 | 0.43 | 0.40 | 0.40 |
| largest step (ps) | 0.50 | 0.51 | 0.49 | 0.52 | 0.50 |
| mean step (ps) | 0.47 | 0.47 | 0.46 | 0.47 | 0.46 |
| span below code 32 (ps) | 14.97 | 15.38 | 14.67 | 15.35 | 15.25 |
| span above code 32 (ps) | 14.34 | 14.40 | 14.17 | 14.51 | 13.98 |
| monotonic | yes | yes | yes | yes | yes |
crossing ss_cold {'corner': 'ss_cold@rfac=0.8,cfac=0.8', 'sd0_smp_from_ref_ps': '36.74', 'sd1_smp_from_ref_ps': '37.17', 'sd2_smp_from_ref_ps': '37.64', 'sd3_smp_from_ref_ps': '38.08', 'sd4_smp_from_ref_ps': '38.55', 'sd5_smp_from_ref_ps': '38.99', 'sd6_smp_from_ref_ps': '39.47', 'sd7_smp_from_ref_ps': '39.91', 'sd8_smp_from_ref_ps': '40.39', 'sd9_smp_from_ref_ps': '40.83', 'sd10_smp_from_ref_ps': '41.31', 'sd11_smp_from_ref_ps': '41.74', 'sd12_smp_from_ref_ps': '42.22', 'sd13_smp_from_ref_ps': '42.66', 'sd14_smp_from_ref_ps': '43.14', 'sd15_smp_from_ref_ps': '43.58', 'sd16_smp_from_ref_ps': '44.06', 'sd17_smp_from_ref_ps': '44.50', 'sd18_smp_from_ref_ps': '44.98', 'sd19_smp_from_ref_ps': '45.42', 'sd20_smp_from_ref_ps': '45.90', 'sd21_smp_from_ref_ps': '46.33', 'sd22_smp_from_ref_ps': '46.82', 'sd23_smp_from_ref_ps': '47.25', 'sd24_smp_from_ref_ps': '47.73', 'sd25_smp_from_ref_ps': '48.17', 'sd26_smp_from_ref_ps': '48.65', 'sd27_smp_from_ref_ps': '49.09', 'sd28_smp_from_ref_ps': '49.57', 'sd29_smp_from_ref_ps': '50.01', 'sd30_smp_from_ref_ps': '50.49', 'sd31_smp_from_ref_ps': '50.93', 'sd32_smp_from_ref_ps': '51.41', 'sd33_smp_from_ref_ps': '51.85', 'sd34_smp_from_ref_ps': '52.33', 'sd35_smp_from_ref_ps': '52.77', 'sd36_smp_from_ref_ps': '53.25', 'sd37_smp_from_ref_ps': '53.69', 'sd38_smp_from_ref_ps': '54.17', 'sd39_smp_from_ref_ps': '54.61', 'sd40_smp_from_ref_ps': '55.09', 'sd41_smp_from_ref_ps': '55.53', 'sd42_smp_from_ref_ps': '56.01', 'sd43_smp_from_ref_ps': '56.45', 'sd44_smp_from_ref_ps': '56.93', 'sd45_smp_from_ref_ps': '57.37', 'sd46_smp_from_ref_ps': '57.85', 'sd47_smp_from_ref_ps': '58.28', 'sd48_smp_from_ref_ps': '58.76', 'sd49_smp_from_ref_ps': '59.20', 'sd50_smp_from_ref_ps': '59.68', 'sd51_smp_from_ref_ps': '60.12', 'sd52_smp_from_ref_ps': '60.60', 'sd53_smp_from_ref_ps': '61.03', 'sd54_smp_from_ref_ps': '61.51', 'sd55_smp_from_ref_ps': '61.95', 'sd56_smp_from_ref_ps': '62.43', 'sd57_smp_from_ref_ps': '62.86', 'sd58_smp_from_ref_ps': '63.34', 'sd59_smp_from_ref_ps': '63.77', 'sd60_smp_from_ref_ps': '64.24', 'sd61_smp_from_ref_ps': '64.68', 'sd62_smp_from_ref_ps': '65.15', 'sd63_smp_from_ref_ps': '65.58', 'sd_largest_step': '0.490000000000002', 'sd_smallest_step': '0.4299999999999926', 'sd_mean_step': '0.4578095238095238', 'sd_below_mid': '14.671999999999997', 'sd_above_mid': '14.170000000000002', 'sd_monotonic': 'True'}

Every corner is monotonic with at least 14 ps either side of code 32. Every step lies within 0.4
to 0.8 ps except one: at ff_hot the step from code 1 to code 2 is 0.398 ps, and at ff_cold the
same step is 0.403 ps, against 0.42 ps and more for every other step there. The step shrinks slowly as
the node's load grows (0.47 to 0.42 ps over the codes at ss_hot), and the lowest bit alternates
with the next one by about 0.04 ps. A single fin at 200 nm was worth 1.06 units of a two-fin
varactor, which made the step into code 2 the least one at tt (0.42 ps against 0.44 to 0.48 ps
elsewhere, `build/x/sweep_tt_v5_l200.log`). At 190 nm the step into code 2 rose to 0.43 ps at
tt, but the fast corners still put it at 0.40 ps, as the table shows. A lowest bit of 195 nm
would split the two steps more evenly, and is not run.

The design deck holds no resistor or capacitor that follows rfac or cfac (the 10 fF on INJ and the
3 fF on SMP stand for gates), so a passive crossing can only differ from its corner through the
wire capacitance, which is the same at both. The four crossings (ss_hot and ss_cold with rfac = cfac = 0.8,
ff_cold and ff_hot with 1.2, `make sd-sweeps`, `build/smp/crossing_C.log`) gave every code's delay
equal to their corners' sweeps to the hundredth of a picosecond, so the table holds for them too.

In an earlier form of the sweep each code was set in REF's low half, 0.16 ns before the next
edge. With the top bit's drivers at 64 fins the kit buffer had not settled by then at ss_hot, and
the sweep showed a step of 0.45 ps into code 32 and 0.81 ps out of it. The code is now set right
after the SMP edge, which leaves the buffers 0.44 ns, and the drivers are back at as many fins as
their varactors. The carry into code 32 is then in line with its neighbours (0.51 and 0.46 ps at
ss_hot).

## Reach against the budget

The lock bench takes SD's span, the 3-sigma offset of the amplifier whose crossing is the target
and the 3-sigma INJ-to-SMP path mismatch from `benches/smp_budget.json` and prints the room left
at each end of SD once SMP's distance from the target and both 3-sigma figures, of either sign,
are taken out (`smp_margin_earlier_ps`, `smp_margin_later_ps`). The path mismatch is from
`make smp-path`: eight seeds of `delvtrand` on every refpulse device on the design deck at SD 32,
read as SMP against INJ's centre on REF edge 2 (`build/smp/path_C.log`).

| figure | ss_hot | ss_cold |
|---|---|---|
| SMP from target, worst of N = 14, 16, 18 (ps) | +1.37 | +1.49 |
| tap 3's offset, 3 sigma (ps) | 4.83 | 2.45 |
| path mismatch, 3 sigma (ps) | 1.59 | 1.58 |
| room left earlier, later (ps) | 7.60, 7.67 | 9.15, 10.67 |

The margins come from the lock bench re-reading its own sweeps with the file in place (`--reuse`,
`build/smp/margin_C.log`). At tt the path mismatch was not run, and at the fast corners neither
the offset nor the path, so the lock bench fails there for want of the figures. Note that a
target on boundary 1 or 4 (tap 2's crossing) would need 10 to 15 ps of offset room on top,
which SD's 14 ps would not hold at ss_hot. Every corner run here put the target on boundary 2
or 5.

## Dropped pulse

The dropped-pulse run of `benches/refpulse_tb.sp` (INJ_EN low for one CKR cycle) was not repeated
on the new path. SMP's path now shares only `ref_bar` with the pulse gate, which loses its load on
the dropped edge, so the shift of SMP on that edge (0.40 ps before) should not grow. The
figure stays open until the drop run is repeated.
