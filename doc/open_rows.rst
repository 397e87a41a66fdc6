Open rows and their attempts
============================

Each row below is still missed on the current design, the one with self-aligned sampling and the
pulse that keeps half of stage 2's tail, or was met on it only after several attempts. An attempt is a change to the design or its
characterisation that was simulated and recorded. Figures are transistors unless they say model.
The figures of the landing's own CI run are in the README.

lock_range
----------

The lesser side of the lock range over N = 14, 16 and 18 must reach 0.8% at ss_hot and ss_cold.
N = 18 is the weakest at both corners.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Run and figure
   * - 1
     - The pulse keeps 25 of stage 2's 49 tail fins, adds 240 fins to stage 1 and 40 to stage 3.
     - CI run of 53f0b7d: 0.526% at ss_hot, 0.698% at ss_cold.
   * - 2
     - PMOS sources feed P1 and N1 during the pulse, so stage 1's common mode holds and stage 2
       keeps half its tail (forms pa, pb, pf, pe, pg and ph).
     - Lock bench at N = 18, ss_hot: 0.016 to 0.438% against 0.557% for the committed ring. Full
       bench with pf: 0.370% at ss_hot and 0.630% at ss_cold against 0.457 and 0.774% for the
       committed ring in runs of the same form. Not adopted.
   * - 3
     - pf with a narrower pulse (PW 1) at N = 18.
     - Lock bench at N = 18: 0.491% at ss_hot, 0.681% at ss_cold with beta 2.04. Not adopted.
   * - 4
     - Lifted tails: slvt pairs, 1.1 kohm loads, 45-fin tails and a PMOS source on each tap of
       stages 1 and 2, so both tails rest above 0.25 V; 32-fin PMOS switches feed P1 and N1
       during the pulse; Ni1 at 240 fins (form r11).
     - Lock bench at N = 18: 0.500% at ss_hot, 0.758% at ss_cold, stage 2 above half.
   * - 5
     - r11 with Ni1 at 120, 180, 360 and 480 fins (feed scaled with it) and Ni3 at 60 and 80
       fins.
     - Lock bench at N = 18, ss_hot: 0.452, 0.510, 0.234 and 0.170%, and 0.489 and 0.482%.
       Ni1 moves the curve's mean, not its phase-dependent part. Ni1 at 180 fins reads 0.818% at
       ss_cold.
   * - 6
     - Ni1 at 180 fins with the lift's mirror trimmed (ring of bef7ba6, bench of 889364c).
     - Lock bench, all three N: 0.523% at ss_hot and 0.817% at ss_cold, beta 0.890 to 1.421,
       stage 2 at 53.3% or more. With Ni1 at 200 fins ss_cold read 0.800%. Taken back after the
       loop bench at tt read an edge shift of 9.51 ps and half-periods of 43.47 to 55.04%.
   * - 7
     - Attempt 6 with PW 1 at N = 18.
     - Lock bench at N = 18, ss_hot: 0.540%. Not adopted, since PW follows N alone and the same
       setting gave beta 2.04 at ss_cold in attempt 3.
   * - 8
     - Attempt 6 without stage 3's pulse (Ni3), which tore the cycle.
     - Lock bench, all three N: 0.044% at ss_hot and 0.437% at ss_cold, the curve's mean +8 ps
       at ss_hot. Not adopted.
   * - 9
     - Attempt 6 with Ni3 at 10 fins, Ni1 at 60 fins and an 8-fin feed, so the cycle no longer
       tears (half-periods 47.3 to 52.7% at tt in a short locked deck).
     - Lock bench, all three N: 0.334% at ss_hot and 0.620% at ss_cold, beta 0.678 to 1.098, own
       shift -0.186% at most, stage 2 at 53.6% or more. Not adopted: on this ring the loop at tt
       read a spur of -34.8 dBc and an edge shift of 4.5 ps, and at ss_hot lock was lost on both
       10 mV supply steps, so the ring of 069f1e6 stays (``doc/notes/ring-tail-headroom.md``).

The CI run of 9c7a1dd, in which each N's sweep is its own deck from the operating point, read
0.495% at ss_hot and 0.696% at ss_cold on the committed ring. That bench change moves only the
pulses' phases against the ring, so the difference from 0.527 and 0.683% is the sweep's own
spread, and 0.527% at ss_hot stays the best figure.

The phase pull grows with how deeply stage 2 is starved during the pulse (runs q2 and q3 of the
ring attempts), and DR34 bounds that at half of stage 2's rest current. With the tails lifted
and stage 2 held at its floor (attempts 4 to 9), the pulses that reached 0.8% at ss_cold also
moved one output edge by 8 to 10 ps in lock and broke the half-period rows at tt, and the
weaker pulse of attempt 9 lost range and spur, so none of the lifted-tail rings was taken in. The phase-dependent part at ss_hot would have to
grow by half again over the strongest pulse tried for 0.8% there. A pulse width that follows the
calibrated period gained about 0.03% at ss_hot and is the next step, in refpulse and the
sequencer. The runs and their folders are in ``doc/notes/lock-range.md``.

ftl_direction
-------------

The FTL must move the code toward its settled value from 0.3% fast and from 0.3% slow at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Run and figure
   * - 1
     - Self-aligned sampling: SD of 4 bits taken from the pulse's delay line, the alignment loop
       in the logic, SD and code preset where the loop settles.
     - CI run of 53f0b7d: 1 at ss_hot, ff_cold and ff_hot, 0 at tt and ss_cold. SD was preset at
       an end of its range at tt.
   * - 2
     - SMP from the reference buffer, centred on boundary 2 by a fixed varactor (commit
       8ff8424), so SD presets inside its range at every corner.
     - Standalone loop bench at tt and ss_cold: still 0. SD preset 2 and 6. The fast start
       reads sextant 0 for 5 to 10 cycles, which counts neither early nor late for target 2, so
       the FTL has nothing to act on in the counted window. In the CI run of 2270737: 0 at tt
       and ss_cold, 1 at ff_cold, and no figure at ss_hot and ff_hot, where the loop bench's
       fitted model did not lock. Taken back.
   * - 3
     - The direction run's REF starts a quarter of the ring's period later, so the first pulse
       lands near the curve's stable zero instead of its unstable zero, and the fast side is
       counted from REF edge 6 (bench change, commits dded388 and fbd54b1).
     - Direction runs ``build/f/dir5_C`` with the CI run's presets (transistors): 1 at tt,
       ss_cold, ff_cold and ff_hot with 5 codes a side, 0 at ss_hot with -2 fast and 5 slow
       codes. Direction CPU 343 to 401 s, 589 s at ff_cold where the step repeats at 2 ps.

With REF at ``FIRST_EDGE`` the start kick put the first pulse within 0.1 of a period of the
unstable zero at every corner, and the fast side read the class opposite the target boundary
while it pulled in. At ss_hot the run starts from 0 V, the ring follows REF's first edge, and the
FTL's balance lies near the fast start because SMP sits about 5 ps early of the stable zero with
SD at 14 (still so at SD 15). That corner needs SMP's path centred
(``doc/notes/loop-ftl-direction-start.md``).

On the calibrated state, with the loop starting from the model's own range, band, code and SD, the
CI run of 4675441 read 1 at tt and ss_cold and 0 at ss_hot, ff_cold and ff_hot. With the target and
SD found by the logic from its reset registers (commit 80c0ea7, the second attempt on the
calibrated state), the CI run of 80c0ea7 reads 1 at tt, ss_cold and ff_hot and 0 at ss_hot (fast
side 1 code, slow side 5) and ff_cold.

model_match
-----------

Model and transistors must agree within 20% of the step on REF steps of +T/8 and -T/8 from the
transistors' own state. The row is met since attempt 2, and stays here with its record.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Run and figure
   * - 1
     - Steps of +-T/8 from the transistors' codes, SD and phase, so both stay in one lock state.
     - CI run of 53f0b7d: 31% at ss_hot to 84% at tt. The transistors overshoot on the +T/8 step.
       In the CI run of 82f1e59, with the step run at the sweep's 3 ps step: 34 to 411%, the
       -T/8 step the worse everywhere.
   * - 2
     - The transistors are read four periods after each pulse's end, where the ring carries the
       phase that the model holds, instead of at the rise inside the pulse. The model's tuning
       takes the sweep's own free-running period, its ring the transistors' drift between pulses
       at the held code, and it pulls in for 24 cycles before its step (loop bench change,
       commit ad94516).
     - CI run of 9c7a1dd: 3.8% at tt, 13.5% at ss_hot, 11.5% at ss_cold, 3.2% at ff_cold and
       1.8% at ff_hot, the -T/8 step the worse at every corner but ff_hot. Met.

The rise inside the pulse is still being pulled, and the ring's phase keeps moving for a few
periods while its amplitude recovers, so the old read took back 40% of the -T/8 step at ss_hot
where the phase four periods on had taken back 91%. The model's ring had also run 0.24% slow at
tt, where the sweep's period corrected the held code but not the model. Denser sweeps around the
stable zero at N = 16 made the figure worse and were not kept
(``doc/notes/loop-model-match-operating-point.md``).

coldstart, relock and ftl_bandwidth
-----------------------------------

Bench model exits 1 when a cold start or relock misses, which fails all three rows.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Run and figure
   * - 1
     - The model with the RTL inside, the curve and tuning measured at N = 14, 16 and 18 at each
       corner.
     - CI run of 53f0b7d: at N = 18 no relock at ss_cold and ff_hot, and no cold start at ff_hot.
   * - 2
     - The cause traced to the curve: the 14-pulse sweep at N = 18 leaves a gap over the stable
       zero, and the fit there has beta 2.45 at ss_cold and no stable zero at ff_hot. A 40-pulse
       sweep at N = 18 in its place (model runs from the saved parameters).
     - With the 40-pulse curves (beta 1.14 at ss_cold, 1.01 at ff_hot): cold start 2.503 and
       2.496 us, relock 15 and 15 cycles, FTL bandwidth 0.348 and 0.422 MHz (model). Not adopted
       into the bench, because 40 pulses at N = 18 add about half to the sweep's CPU time.
   * - 3
     - Four locked pulses after the 14 random ones at N = 18, whose stepped gaps land them on
       both sides of the stable zero (``ptc.locked_times``). 6.4% more simulated sweep time.
     - Standalone bench model with the offset rising (``build/m/ssc_locked``,
       ``build/m/ffh_locked``): beta at N = 18 1.61 at ss_cold and 1.36 at ff_hot, one stable
       zero a half, cold start 2.503 and 2.496 us, relock 15 and 15 cycles, FTL bandwidth 0.355
       and 0.422 MHz (model). With the offset falling, as committed (``build/m/ssc_locked_down``,
       ss_cold): beta 0.95, cold start 2.506 us, relock 15 cycles, FTL bandwidth 0.355 MHz
       (model). ff_hot not yet run with the falling offset.

A light penalty on the fit's eighth harmonic, tried on the sweep records of the CI run of 070086c,
gave ff_hot's N = 18 one stable zero (beta 1.3 to 1.4) but left ss_cold's at 1.9 to 2.3, so it was
not taken. The placement of attempt 3 and the offline check behind it are in
``doc/notes/lock-ptc-locked-pulses.md``. In the CI run of 82f1e59 all three rows are met at every
corner (model): cold start 2.481 to 2.506 us, relock 14 to 15 cycles and FTL bandwidth 0.355 to
0.610 MHz. They have left the pending list. The lock bench's N = 18 sweep gained the same pulses,
and its lesser side moved from 0.698 to 0.683% at ss_cold and from 0.526 to 0.527% at ss_hot
(transistors).
