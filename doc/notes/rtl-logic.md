# Loop logic

## Interface changes since the first register map

- The d_cosim wrapper has two output ports, `dout_high[44:31]` and `dout_low[30:0]`. ngspice's
  Icarus shim moves each Verilog port as one 32-bit word, so a single 45-bit `dout` port would lose
  bits 32 to 44. d_cosim chains the ports in declaration order, so the ngspice side still sees one
  45-bit vector with LOCK first, exactly as a single `dout[44:0]` would give. A cocotb bench that
  drives the wrapper reads `{dout_high, dout_low}`.
- SD is six bits (0 to 63, mid code 32), and TRIM is rearranged around it: SD in [5:0], the PW
  override in [9:6], the alignment loop's enable in [10] and its period in fours in [15:11]. Its
  reset is 0x4420: SD at 32, the loop on, one dropped pulse in 32.
- STATUS gives the live SD in [15:10], the state in [9:6] and an illegal N in [4]. The landing
  codes' valid bits are read in LAND_DOWN and LAND_UP only.
- LAND_DOWN and LAND_UP (registers 12 and 13) hold the landing code as a signed 12-bit number in
  [11:0], since a landing code off the DAC at calibration can come onto it with drift. Bit 15 is
  valid whenever the band exists and was measured.
- CAL (register 8) has a search code in [15:12], and its reset value is 0x5420.
- FTL[15:11] holds the alignment loop's coarse scale, and the register resets to 0x3617: scale 6,
  target field 3 and a tracking shift of 7. At shift 4
  the tracking gear took about 2,800 cycles to follow one SD step, so the alignment loop kept
  stepping on stale reads; shift 7 lets SD settle within two codes in the model and keeps the FTL's
  bandwidth near 0.5 MHz (the model's notes on the tracking shift). Target field 3 makes the logic
  find the target boundary and SD's start code itself in the PHASE state, because the boundary
  that suits a part moves with N, the corner and temperature. A host that writes 0, 1 or 2 names
  the boundary, skips PHASE, and SD then starts from TRIM[5:0].
- LAND_DOWN[13:12] reads the target boundary in use and LAND_DOWN[14] is set when the search ended
  at a limit of SD's range.
- WAIT resets to 120 cycles (300 ns), against a start-up of 24 to 51 ns measured from a 0 V supply
  ramp at the corners.
- The band output follows the sequencer's band one cycle late, so that a band and the code set
  with it reach the ring on the same CKR edge.
- The relock check after a REF pause no longer needs both an early and a late sample.
- STATUS[5] gives the lock state whose SD is live.
- An illegal N reaches neither NSEL nor the PW table, which keep the last legal N.
- The ring has a coarse range (0 to 3). The logic drives it as a thermometer code on R0..R2
  (`coarse_therm`, and `coarse` as a number), BAND[6:5] holds its preset or override, and BAND
  resets to 0x0050 (range 2, band 16). R2..R0 follow B0 in the d_cosim wrappers' output.

## Design

The logic runs on CKR (400 MHz) with an asynchronous active-low reset, and a small part runs on
DIV. From reset, the sequencer waits for the bias and ring, picks the range, finds the band, sets the DAC code from
two frequency measurements, measures the landing codes of the two neighbouring bands, and turns
injection on. With the code held it then finds the FTL's target boundary and SD's start code
(PHASE). The FTL then runs in its acquisition gear until the lock detector reports lock, and
in its tracking gear after that, while the alignment loop moves SMP onto the phase at which a pulse
corrects nothing (see the note on the alignment loop).

The asynchronous reset asserts at once and is released on CKR through two flops, so the loop
leaves reset two CKR edges after the pin. The register file takes the pin's reset directly. Each of
its flops reloads its own value when no write is under way, so a release close to an edge cannot
upset it, and a write issued right after the release is kept.

| module | clock | job |
|---|---|---|
| `naplock_logic` | CKR | top, S register, control muxes |
| `naplock_regs` | CKR | register file |
| `naplock_sequencer` | CKR | start-up, range and band search, calibration, band hops, relock |
| `naplock_freqmeter` | CKR | DIV count and sextant advance over a window |
| `naplock_divider` | CKR | rounded signed division for the interpolation, a bit a cycle |
| `naplock_divcount` | DIV and CKR | Gray DIV counter, missing-REF detector, synchronizers |
| `naplock_lockdetect` | CKR | LOCK, LOL, slip and relock checks |
| `naplock_sextant` | none | S to sextant, early and late |
| `naplock_ftl` | CKR | integrator with two gears, DAC decode |
| `naplock_align` | CKR | dropped pulses, reads and SD |
| `naplock_phasefind` | CKR | target boundary and SD's start code before ACQUIRE |
| `naplock_pwtable` | none | pulse width from N and band |
| `naplock_cosim` | | d_cosim wrapper |

## Ports of naplock_logic

| port | dir | bits | use |
|---|---|---|---|
| ckr | in | 1 | logic clock |
| rst_n | in | 1 | asynchronous reset, active low |
| div | in | 1 | divided ring clock |
| s | in | 3 | {S2, S1, S0} from the bbpd, retimed on CKR's falling edge |
| reg_write | in | 1 | write `reg_wdata` to `reg_addr` on CKR's rising edge |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 16 | write data |
| reg_rdata | out | 16 | the register at `reg_addr`, combinational |
| band | out | 5 | B4..B0 |
| coarse | out | 2 | the ring's range |
| coarse_therm | out | 3 | R2..R0, `coarse_therm[i] = coarse > i` |
| therm | out | 15 | T14..T0, `therm[i] = code[9:6] > i` |
| lsb | out | 6 | L5..L0, `code[5:0]` |
| inj_en | out | 1 | INJ_EN |
| sd | out | 6 | SD5..SD0 |
| pw | out | 3 | PW2..PW0 |
| nsel | out | 5 | NS4..NS0 |
| lock | out | 1 | LOCK |
| lol | out | 1 | loss of lock |
| cal_fail | out | 1 | calibration failed or illegal N |
| state | out | 4 | sequencer state |
| code | out | 10 | DAC code |

Parameters `RESET_CTRL`, `RESET_NSEL`, `RESET_BAND`, `RESET_CODE`, `RESET_FTL`, `RESET_TRIM`,
`RESET_WAIT`, `RESET_LOCK`, `RESET_CAL` and `RESET_HOP` give the registers' reset values. Only the
d_cosim wrapper overrides them. `ALIGN_READS`, `ALIGN_HOLD_CODES` and `ALIGN_DROP_LIMIT` set the
alignment loop (see its note).

## Registers

Every register is 16 bits and is written on CKR's rising edge while `reg_write` is high. Addresses
0 to 9 read back what was written, 10 to 15 are read-only status.

| addr | name | reset | fields |
|---|---|---|---|
| 0 | CTRL | 0x0001 | [0] run, [1] skip_cal, [2] band override, [3] code override, [4] injection override, [5] injection value, [6] FTL hold, [7] restart: back to IDLE, then the calibration and the target and SD search again with run set (reads 1 for one cycle after the write) |
| 1 | NSEL | 16 | [4:0] N, 14 to 18 |
| 2 | BAND | 0x0050 | [4:0] preset or override band, [6:5] its range |
| 3 | CODE | 512 | [9:0] preset or override DAC code |
| 4 | FTL | 0x3617 | [3:0] tracking shift, [7:4] acquisition step in codes a cycle, [8] polarity, [10:9] target tap boundary (3: found in PHASE), [15:11] alignment coarse scale in SD codes for a correction of T/12 |
| 5 | TRIM | 0x4420 | [5:0] SD, [8:6] PW override value, [9] PW override, [10] alignment loop enable, [15:11] alignment period in units of 4 reference cycles (8 cycles at least) |
| 6 | WAIT | 120 | start-up wait in CKR cycles |
| 7 | LOCK | 0x3200 | [7:0] lock window in CKR cycles, [11:8] LOL threshold in counts, [14:12] balance shift |
| 8 | CAL | 0x5420 | [7:0] band search window in CKR cycles, [11:8] settling cycles before each measurement, [15:12] search code in units of 64 codes |
| 9 | HOP | 0x0110 | [7:0] hop margin in codes, [8] hop enable |
| 10 | STATUS | | [0] LOCK, [1] LOL, [2] CAL_FAIL, [3] REF missing, [4] illegal N, [5] lock state of the live SD, [9:6] state, [15:10] live SD |
| 11 | MEASURED | | [9:0] calibrated code, [14:10] calibrated band |
| 12 | LAND_DOWN | | [11:0] landing code in band - 1 (signed), [13:12] target boundary in use, [14] search ended at a limit, [15] valid |
| 13 | LAND_UP | | [11:0] landing code in band + 1 (signed), [15] valid |
| 14 | LIVE | | [9:0] code, [14:10] band |
| 15 | ERROR | | last fine frequency error, signed, in sextants over 64 cycles |

The lock window is never shorter than 6N, so the default setting of 0 means 6N (84 to 108
cycles), and the LOL threshold is never below 2. An acquisition step of 0 acts as 1. The tracking
gear moves 2^shift / 4096 code a cycle, so the default shift of 7 is 1/32 code a cycle. A hop
margin of 0 disables hops.

An N outside 14 to 18 raises CAL_FAIL and STATUS[4] as soon as it is written, in any state, and
they stay up until a legal N is written. Run in IDLE then goes to FAIL, and so does every
calibration state at once, as the DIV counts mean nothing with that N. In ACQUIRE, TRACK and RELOCK the loop is held where it
stands: injection stays on, band, code and SD keep their values, no state changes, no hop, no
dropped pulse, and the lock detector is off, so LOCK is low. NSEL and the PW table keep the last
legal N, so the divider and the pulse do not change either. The ring then stays locked to REF, and
once a legal N is written the sequencer goes from TRACK to ACQUIRE and locks again. The window's
6N floor uses N = 14 for any smaller value.

The FTL polarity says which way early moves the code. With polarity 0, early raises the code,
which suits the transistor ring because it slows as the code rises. With polarity 1, late raises
the code, for a ring that speeds up. Hops follow the same field.

The target boundary (in sixths of a period after P1's rising crossing, modulo 3) is the one SMP
must sit on when the ring is locked. A sample just past it is early, one just before it is late,
and the third class moves nothing. The tracking gear therefore holds the ring where SMP straddles
that boundary, and the boundary must be the one nearest SMP at the curve's stable zero, or the gear
pulls the ring off the zero. For example, at target 0 a sample in sextant 0 or 3 is early and one
in sextant 2 or 5 is late. With the target field at 3, PHASE finds the boundary and the SD that
puts SMP on it at the stable zero, and the alignment loop then keeps SD there.

## Sequencer

| state | code | band | DAC code | INJ_EN | FTL | next |
|---|---|---|---|---|---|---|
| IDLE | 0 | BAND | CODE | 0 | loaded | run: FAIL if N is illegal, PHASE (or ACQUIRE with a named target) with skip_cal, else WAIT |
| WAIT | 1 | BAND | CODE | 0 | held | SEARCH after WAIT + 1 cycles |
| SEARCH | 2 | trial | search code | 0 | loaded | FINE after two range trials and five band trials |
| FINE | 3 | found | 256, then 768 | 0 | loaded | LAND |
| LAND | 4 | neighbours | 256, then 768 | 0 | loaded | PHASE (or ACQUIRE with a named target) with the calibrated band and code, or FAIL when no band reaches |
| PHASE | 9 | held | held | 1, pulses dropped in the last search | held | ACQUIRE when the target and SD are found, 110 to 125 cycles on every entry |
| ACQUIRE | 5 | held | FTL | 1 | acquisition gear | TRACK on LOCK. SEARCH after 4095 cycles without (not with skip_cal) |
| TRACK | 6 | hops | FTL | 1, one pulse in 32 dropped | tracking gear | RELOCK on a REF pause, ACQUIRE when lock is lost |
| RELOCK | 7 | held | held | 1 | held | TRACK when the relock check passes, ACQUIRE after 255 cycles without |
| FAIL | 8 | BAND | CODE | 0 | loaded | IDLE on restart |

Writing the restart bit returns the sequencer to IDLE from any state; with run set, the
calibration and the target and SD search then run again, so a restart after a new N finds that N's
own band, code, target and SD. A REF pause during SEARCH,
FINE or LAND starts the search again, because the measurement under way has lost cycles. The band
and code overrides, the injection override and FTL hold act on the outputs in every state.

### Range and band search

The ring's four ranges each add a whole number of band steps of load: range r + 1 at band b carries
the load of range r at band b + 9, 10 or 22 (measured to within 0.07% at tt, see the ring's notes).
The range is searched first, with the band at 16, by the same rule as the band below: two trials
from the MSB, each keeping its bit when the ring is faster than N x REF. That leaves N x REF
between band 16 of the range found and band 16 of the next slower range, and of the two we take the
one whose count lies nearer in log frequency, the slower when the product of the two counts exceeds
the window squared. For example, with a 32-cycle window, counts of 36 in range 1 and 30 in range 2
give 1080 against 1024, so range 2 is taken and N x REF lies a little above its band 16. The band
search then runs inside that range, so N x REF lands near band 16 and drift has bands to hop to on
both sides. Without the nearer pick, the search ends in the slowest range whose band 16 still beats
N x REF, and the ring sits in the slow half of that range.

The band is searched from the MSB down with the DAC at the search code and injection off. Each
trial sets the band, waits the settling cycles and counts DIV edges over the search window. A
count above the window means the ring is faster than N x REF, so the trial bit stays set (a higher
band is slower). After five trials the band is the slowest one still faster than N x REF at the
search code, within the count's resolution (3% for the default 32-cycle window). Its code therefore
lies above the search code, and the default of 320 rather than 512 puts it near the middle of the
DAC (see the note on the search code).

### Fine frequency measurement

With injection off, the sampled sextant advances by 6 x frac(f / REF) a cycle. We unwrap each
step into the six sextants around the previous step and sum 64 of them, which gives the ring's
phase over the window to one sextant, apart from a whole number of periods a cycle. The DIV count
over the same 64 cycles picks that whole number, because its uncertainty of N periods is below
half the 64-period spacing of the candidates. The result is the error against N x REF in sextants
over 64 cycles, so one unit is 1/(384 N) of the frequency, 0.016% at N = 16.

In each band measured, the code is interpolated from the errors e1 at code 256 and e2 at code 768:
code = 256 + 512 e1 / (e1 - e2), rounded. The band found comes first, then the band below and the
band above. The division for one band runs while the next is measured, so only the last one adds
time. When the band found has its code off the DAC, the result also says which way to go. If a
slower band is needed, the measurement of the band below stops as soon as that is known, and the
band above and the one beyond it are measured; if a faster band is needed, the band below and the
one below that. The neighbour then takes the calibrated code, and the band beyond gives its other
landing code. No band in reach ends in FAIL.

Landing codes are kept as signed numbers even when they fall off the DAC. A hop applies the drift
since calibration to them, which can bring them back onto the DAC.

Cold start, from reset release to LOCK, in the calibration testbench (Icarus, behavioural ring
model in the testbench, WAIT = 20, `sh tests/rtl/run.sh` on this branch):

| case | CKR cycles |
|---|---|
| N = 14 | 868 |
| N = 16 | 878 |
| N = 18 | 896 |
| N = 16, narrow DAC | 911 |

These figures are from before PHASE, which adds 110 to 125 cycles; the default WAIT is 120 cycles. The two range trials add 72 cycles to
the band search's 206, each band measured takes 146, the last division 26, and the lock check
6N + 6. A neighbour of band 0 or 31 lies in the next range, so a band found at a range end still
gets both landing codes measured.

### Target and SD search

The FTL and the lock detector read early and late against one tap boundary, and they work only
when SMP meets that boundary at the curve's stable zero. Which boundary that is, and the SD that
puts SMP on it, move with the corner, N, temperature and SMP's path, so we find both on the part. Every entry to PHASE searches anew: after a reset, after a
restart (for example with a new N) and after the new calibration that follows an ACQUIRE time-out.
The search's done flag clears as soon as PHASE ends, so the next PHASE cannot end on its first
edge with the last search's result. PHASE follows the calibration with
injection on and the code held, so the ring sits on the curve a correction c from its stable zero,
c being what the calibrated code leaves.

After 8 cycles of settling, the sextant read at SD 32 is the base. A bisection of SD 33 to 63 finds
the lowest code that reads the next sextant, and one of SD 1 to 31 the lowest that still reads the
base, so both name the first code past a boundary. The nearer of the two boundaries gives the
target, its sextant class modulo 3. A third bisection over SD 1 to 63 reads the sample one REF
cycle after a dropped pulse, which lies one correction further on, and finds where that read
crosses the same boundary. The code for the stable zero is then twice the first crossing less the
second. This holds for any share of the pulse that SMP sees, and takes beta as one, so a beta of
0.8 leaves a fifth of c for the alignment loop. When that code falls off SD's range, the
neighbouring boundary one sextant over (the distance between the two crossings) takes its place.
Every probe takes the majority of three reads, because the ring's own jitter is about 0.7 to 0.9
ps a cycle in the corners' fits, about two SD codes. A probe after drops drops three pulses, two
whole pulses apart, so the search takes 8 + 10 x 5 + 6 x 10 plus a few cycles, 123 in all (0.31 us).

For example, with the base sextant 4, SD 33 first reading sextant 5 and SD 30 the post-drop read's
crossing, SD starts at 36 with target 2 (the class of sextant 5). After the search, ACQUIRE keeps
the found SD and takes the code as the alignment loop's reference, so TRACK's coarse step on entry
does not undo it. The calibration testbench checks the search with the ring pushed 0.3% either way
as injection starts, and bench model and bench loop report what it finds at each corner.

### Band hops

In TRACK, a code within the hop margin of either end of the DAC hops one band when the landing code
for that band is valid. The new band and its code reach the ring on the same CKR edge, one cycle
after the hop is decided, because the FTL loads a code one edge after the sequencer sets it and the
band output is delayed to match. This holds for every band the sequencer sets. Only the band
register in IDLE, WAIT and FAIL and the band override go straight to the output. For polarity 0 the
top end goes to band + 1 and the bottom end to band - 1. The code loaded is the landing code plus
the change of the code since the landing code was measured, because drift moves the code alike in
neighbouring bands, and the hop goes only if that sum is on the DAC. For example, with the code
calibrated at 958 in band 14 and 576 measured as the landing code in band 15, a drift that has
carried the code to 1008 loads 576 + 50 = 626 in band 15.

Hops are armed as soon as TRACK is entered, so a lock reached inside a hop zone hops at once. After
a hop, the code left behind becomes the landing code for the way back, and that way is blocked
until the code has left the zone that would take it, so a landing inside the other zone cannot
bounce straight back. The way on stays open. Its landing code is estimated from the step just
taken: a hop from 1008 to 626 expects the next band up at 626 - 382 = 244, counted from the new
reference code 626. No hop is judged in the two cycles in which the loaded code reaches the FTL's
output.

A step across a carry of band bit 3 or 4 or across a range end stands out (by 1% in the typical set
of the logic bench, 15 to 16), so the estimate is taken from the last step that crossed none. That
step is first the measured step to the neighbour on the side without a carry, and after that each
hop across no carry replaces it. For example, calibrated in band 15 with landing codes measured in
14 and 16, the hop 15 to 16 crosses the carry, and the landing in 17 is estimated from the step
14 to 15 (see the note on the hop estimate after a carry).

A hop from band 31 goes to the next slower range, at the band that carries the load one step
beyond (range 0 band 31 to range 1 band 23), and a hop from band 0 to the next faster range (range
2 band 0 to range 1 band 9). Such a hop counts as a carry for the estimate.

The estimate keeps one step size along a chain of hops, while the step in codes shrinks as the
load grows, about as the square of the period. On the typical set, whose bands are 3.4% apart, the
tenth hop in one direction lands 1.4% off and LOCK drops for about 200 cycles (see the note on long
hop chains). On the ring the bands are 1.1 to 2% apart, so the same drift spans fewer hops.

## Lock detection

The DIV counter runs in Gray code on DIV and is read on CKR through two flops. A window of at
least 6N cycles compares the DIV count with the window length. A one-count sampling error (a DIV
edge in the flop's aperture at either end of the window) gives W - 1 or W + 1, and is accepted.
At N +- 1/2 the count is off by at least three. LOCK is set when the count is within one and the
smaller of the early and late counts is at least the window shifted right by the balance shift
(1/8 of the window by default). LOCK clears when the count is off by two or more, and LOL is set
when it is off by the LOL threshold or more.

LOCK also needs the raw sextant to stay within two neighbouring sextants over the window. A ring
that slips slowly, by less than one count a window, walks through the sextants and fails this,
which clears LOCK and raises LOL like a slip. Jitter around the target boundary stays within two
neighbours. Out of lock, a window whose sextants have already spread further cannot pass, so it
starts again at once. The pull-in at the start of ACQUIRE then costs only the cycles it lasts, and
the cold start stays where it was. A ring whose windows keep starting again for two window lengths
raises LOL, as a miscount would. The two samples around a pulse that the alignment loop drops are left out of the
window's early and late counts and its sextants.

Successive windows share their boundary samples, so sampling errors cannot add up. Over any run of
windows that are each within one, the mismatches sum to -1, 0 or 1. A sum of two is a slip: the
ring has gained or lost a whole DIV period, although no single window showed it. A slip clears
LOCK and sets LOL. After a slip or LOL, LOCK needs two windows in a row whose summed mismatch is
within one, so a ring slipping by about one count a window cannot lock again.

The missing-REF detector runs on DIV. CKR/4 crosses into the DIV domain through two flops, and 8
DIV cycles without a change raise `ref_missing`, which clears LOCK at once. Each such event also
toggles a flag that the CKR side sees as a pause once CKR returns. A window's verdict is applied
three cycles after the window ends and dropped when a pause arrives in that time, because a window
that ends just after CKR returns has counted DIV edges from the gap.

On a pause during TRACK the sequencer goes to RELOCK with the codes held and the acquisition gear
off. The lock detector keeps the last eight raw sextants and asserts LOCK when all eight are valid,
fall within two neighbouring sextants, and are each early or late, that is on the two sides of
the target boundary in one lock state. The count window then restarts and drops LOCK with LOL if
the counts disagree, and the balance of early and late is judged there. The relock check does not
ask for both, because the code held through the pause can leave the ring a fraction of a
picosecond to one side of the boundary, where a sample on the other side may not come for
hundreds of cycles. A ring parked away from the boundary (for example at the curve's unstable
zero) gives samples that are neither and does not pass. At (N + 1/2) x REF the sextant moves by
three a cycle, so the check never passes either. In the pause testbench LOCK returned 12 cycles
after CKR did, at each of eight return phases.

## d_cosim wrapper

`naplock_cosim` takes `din[5:0] = {rst_n, ckr, div, s2, s1, s0}` and gives
`{dout_high, dout_low} = {lock, inj_en, band[4:0], coarse_therm[2:0], nsel[4:0], therm[14:0], lsb[5:0], sd[3:0], pw[2:0]}`.
The register port is tied off. The reset values come from the macros below, whose defaults are
the product's.

| macro | default | register |
|---|---|---|
| PRESET_CTRL | 0x0001 | CTRL |
| PRESET_NSEL | 16 | NSEL |
| PRESET_BAND | 16 | BAND |
| PRESET_CODE | 512 | CODE |
| PRESET_FTL | 0x3017 | FTL |
| PRESET_TRIM | 0x4420 | TRIM |
| PRESET_WAIT | 200 | WAIT |

The transistor loop bench starts in ACQUIRE from its presets with `-DPRESET_CTRL=3` (run and
skip_cal) and gives the whole FTL register, target included. A ring that speeds up as the code
rises needs polarity 1, which is 0x3114 with the other fields at their reset values. The whole TRIM
register is given the same way, so a bench that starts from a settled SD writes it in [5:0] and
keeps the rest at 0x4400 for the alignment loop, or clears [10] to hold SD.

## Unit tests

`tests/rtl/run.sh` compiles each testbench with `iverilog -g2012 -Wall`, runs it under a time-out,
and exits non-zero unless every one prints `failures = 0`. The testbenches that need a ring use
`naplock_ring_model`, a behavioural ring in the testbench whose frequency falls by 4% a band and
0.01% a code, with a clipped phase-transfer curve, a little sampling jitter and a divider. Its
lock points sit on tap boundaries 2 and 5 by default, where the product's FTL target expects them.

| testbench | checks |
|---|---|
| `naplock_reset_tb` | no x or z on any output or register read at time zero, in reset, through a cold start and after a second reset; the loop's release two edges after the pin; N = 13 and 0 written in lock (flagged, LOCK low, band, code, state, injection, NSEL and PW held for 200 cycles, lock again after N = 16) |
| `naplock_regs_tb` | reset values from the parameters, two patterns in every writable register, read-only status with SD, the restart bit, band, code, injection, SD (0, 1, 63) and PW overrides, N = 13, 19 and 0 flagged in IDLE and on run |
| `naplock_ftl_tb` | DAC decode for all 1024 codes; both gears' direction and size for every target boundary, both lock states and both polarities; step sizes; invalid samples; both rails; the acquisition gear (target 2) and FTL hold through the whole logic |
| `naplock_lockdetect_tb` | one-count sampling errors in a third of the samples over 40 windows; the 6N floor; N +- 1/2 at N = 14 and 18; a two-count mismatch; slips of 1.2 and 0.5 counts a window; balance; the relock check with early and late samples, with early samples only (and a count two off behind it, which must raise LOL), and with samples off the boundary; a window across a pause; the N + 1/2 return; a slow slip of one sextant every 20 cycles with the count matched (LOCK off and LOL within 200 cycles); samples across the 5-0 wrap keep LOCK |
| `naplock_divcount_tb` | the count against the DIV edges; no false alarm with DIV from 0.5 to 2.5 times CKR; detection within 12 DIV cycles; one pause pulse for each pause |
| `naplock_calibration_tb` | cold starts at N = 14 to 18 and five ring speeds: the band reaches, the code and both landing codes within three codes of ideal, LOCK; a narrow DAC where the found band misses; a hop up and a hop down by drift with LOCK held, one from a landing code that was off the DAC, each with band and code changing on the same edge and the code loaded equal to the landing code plus the drift; lock inside a widened hop zone (hop within 4 cycles of TRACK, the way back blocked for 200 cycles, a second hop by drift, with the alignment loop held, onto the estimated landing code within 20 codes of ideal, LOCK held); CAL_FAIL for rings too slow and too fast; from reset registers, the target and SD search at N = 14, 16 and 18 and with the ring 0.3% off either way; a restart in lock with N = 18 and SMP's path moved 8 SD codes, which must search again (41 to 139 cycles in PHASE, target 0, SD within 4 codes of 24) and lock within 0.15% of N x REF |
| `naplock_refpause_tb` | 4000 locked cycles with DIV's edge 1 ps either side of CKR's; eight 100 ns pauses (LOCK low in the pause, back within 20 cycles, no search, no acquisition gear, no LOL after); no LOCK on a return at (N + 1/2) x REF; SD unchanged from each pause to LOCK's return, and no pulse dropped in RELOCK (the long RELOCK at N + 1/2 fails when the alignment loop runs there) |
| `naplock_cosim_tb` | the packing of the 42-bit output vector with unusual presets (target 1, polarity 1, SD 6, PW override 5), and the wrapper's defaults against the logic's |
| `naplock_align_tb` | INJ_EN low for single cycles 32 apart (or a multiple) in TRACK and never elsewhere; the FTL still on the two skipped samples; no drop and SD held with FTL hold; SD from the register with the loop off; SD settling within one code of the sampling point's zero from SD 20, 44 and 32, with the sampler 0, +3 and -3 ps off, which fixes the sign; from 12 codes off, a coarse step toward the zero before the first drop; no drop within the hold after any SD step; the ring moved to the other lock state takes that state's own SD, aligns it, and finds the first state's SD where it was left on the way back |

All print `failures = 0`. The set was also run against copies of the RTL with one deliberate fault
each, and every one of these made at least one testbench fail: the FTL sign, the thermometer
decode, the lock tolerance, the slip sum, the relock check's adjacency, the verdict delay, the
missing-REF threshold, the search direction, three faults in the fine measurement, injection in
RELOCK, the hop's drift term and a register decode. After the target, band-latency and relock
changes, three faults were run again or added: the relock check without its adjacency (the N + 1/2
returns fail in the lock-detector and pause testbenches), without its early-or-late condition
(the off-boundary case fails), and the band output without its one-cycle delay (both hops fail in
the calibration testbench). The rest of the list was not rerun. With the alignment loop, the
sign of its step was reversed in a copy, and `naplock_align_tb` failed all four settling checks
(SD stayed at 0 and 15, and the +-3 ps cases settled three codes on the wrong side), and the lock
detector without the sextant condition failed the slow-slip case. With the coarse step, its
estimate and the per-state SD in place, two copies were run again against `naplock_align_tb`: the
fine step's sign reversed failed all four settling checks and both lock-state checks, and the
coarse step's sign reversed drove SD to 0 from 20 and to 63 from 44. The known-output
check uses a reduction XOR, because Icarus 13 returns a wrong value for `!$isunknown(...)` passed
as a task argument. A testbench that starts with reset low must set it from x, so that the
asynchronous reset sees an edge at time zero.

## Synthesis

Yosys (`read_slang`, generic `synth -top naplock_logic`, `check -assert`) maps the eleven modules
to 958 flops and 8733 cells in all (the alignment loop's estimate takes two small multipliers), with no latch and no problem reported. Every flop has a constant
reset value. The DIV domain holds the Gray counter, its reset synchronizer and the missing-REF
detector, 31 flops.
