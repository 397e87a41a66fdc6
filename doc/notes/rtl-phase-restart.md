# A restart skipped the target and SD search

After a restart (for example with a new N written to NSEL), and after the new calibration that
follows an ACQUIRE time-out, PHASE lasted one CKR cycle. ACQUIRE then took the last search's
target and SD, found at the old N. In `naplock_calibration_tb`, with the restart case below run
against the logic before the fix, the restart from N = 16 to 18 with SMP's path moved 8 SD codes
spent 1 cycle in PHASE, kept SD 34 where 24 was expected, and settled with the ring 0.20% off
N x REF.

## Cause

`naplock_phasefind` set `done` when a search ended and cleared it only on the first edge of the
next search. On that same edge the sequencer, in its first cycle of PHASE, still saw the old `done`
and went on to ACQUIRE. Only the first PHASE after a reset searched.

## Fix

`done` clears on the first edge after PHASE ends, so every entry to PHASE starts with it low and
searches. Relock out of a REF pause does not pass through PHASE, so its time is unchanged; a cold
start from reset is unchanged edge for edge.

## Cases

- `naplock_calibration_tb`, last case: a restart in lock with N = 18 and SMP's path moved 8 SD
  codes. With the fix: 123 cycles in PHASE, target 0, SD 26 (24 expected, within 4), LOCK, the
  ring 0.025% off N x REF. It runs last in that testbench, since the ring model's noise is one
  stream: placed before the hop-zone case it shifted that case's draws, and the hop-zone case then
  lost LOCK during its drift (4951 of 12000 cycles), the same weakness the logic bench lists as
  `hop_zone_two_hops`.
- Logic bench, `restart_new_n` (seed 17): 123 cycles in PHASE after the restart, LOCK held, NSEL
  18. Its search put SD at 39, and 60 cycles into lock the ring sat 2.18 ps off the stable zero
  (limit 2 ps) and 0.319% off N x REF (limit 0.3%), so the case is a listed miss. Cold starts and
  restarts at N = 18 on seeds 17 to 28, run once while writing the case, found SD from 33 to 39
  and left 0.04 to 2.18 ps 60 cycles into lock, with the restarts' spread about as wide as the cold
  starts': the search's majority of three reads against the ring's jitter, not the restart. The
  alignment loop trims the rest slowly, by one SD code in about 500 cycles in that run.
