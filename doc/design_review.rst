Design review
=============

The plan was reviewed by working concrete failing cases through it before any
circuit was drawn. Each finding below keeps its failing case in short, its
severity, the fix as built so far, and the test or run that covers it. Where
the covering test does not exist yet, the row says so and the gap is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Tail injection is common-mode, so the ring locks in two states half a
       period apart. A one-tap detector reads a fast ring as early in one
       state and late in the other, and the FTL runs away in the second.
     - blocker
     - The detector samples all three differential taps. The logic decodes
       the sextant modulo three, so both states read alike. The model's
       phase-transfer curve over a whole period is not built yet.
     - Logic unit test ``tests/rtl`` (both states, all eight codes). The
       transistor loop at tt locks from each lock state (``make
       loop-both``), and in both runs the quarter-period step moved the
       ring into the other state, which also locked. Model and relock
       sweep: pending.
   * - DR2
     - With a sine-shaped phase-transfer curve, 0.8% lock range at N = 18
       needs beta = 1.81, next to the beta = 2 limit where the phase
       alternates.
     - blocker
     - Budget a PTC peak of at least 25 ps at ss with beta 0.7 to 1.6 by
       strong injection (1.5 to 3 times the stage tail current).
     - Lock bench (PTC at N = 14, 16, 18): pending.
   * - DR3
     - After a 5-trial band search the ring can be 4.3% off, beyond what
       injection and a bang-bang FTL can pull in. Locks at N + 1 and at
       fractional ratios are possible.
     - blocker
     - Fine frequency measurement from the sextant phase advance with
       injection off, and LOCK from equal DIV and CKR counts. Not built
       yet.
     - Cold-start row (model) and logic bench cases: pending.
   * - DR4
     - A static SMP alignment error d leaves a sawtooth of beta x d per
       reference cycle. d = 3 ps gives -34.3 dBc at beta = 1.
     - blocker
     - SMP is timed from the pulse centre through a replica path in
       refpulse. The alignment trim and the sampler's 3-sigma offset are
       not applied yet.
     - Spur row at the slow corners: pending. The spur measurement is tested
       on a known sawtooth (``tests/test_measure.py``).
   * - DR5
     - A pulse width of 50 to 80 ps crosses the locking null at T/2 and
       inverts the locking term beyond it.
     - major
     - The injection pulse is about T/4, 30 to 45 ps. A plain inverter
       delay line sets it, which gives 38.9 ps at tt but 51.5 ps at ss_hot
       and 30.9 ps at ff_cold, so the line needs compensation.
     - Refpulse bench ``benches/refpulse_tb.sp``, figure ``pulse_ps``
       (38.9 ps at tt, transistors). The ss_hot width is outside the window
       and stays open. Corner crossings: pending.
   * - DR6
     - R and C alone move f by 2.25 times from ss to ff, so each corner
       needs about 3.0:1 tuning, and binary band caps leave a 6.5% top step.
     - major
     - 3.3:1 per corner with near-geometric band steps, DAC range of the
       largest step plus 4%.
     - Ring bench rows f_low, f_high and band_overlap: pending.
   * - DR7
     - Bisecting lock edges with long transients costs hours a corner.
     - major
     - PTC from short single-injection runs, one hold run per edge, long
       sweeps as make targets, benches rebudgeted from ngspice's measured
       rate (``doc/sim_rates.rst``).
     - ``doc/sim_rates.rst`` and the CI wall time in each landing's note.
   * - DR8
     - 32 return phases spread over a reference period sample only two ring
       phases.
     - major
     - Relock sweep over 32 phases across one output period and the two
       unstable zeros +-1 ps.
     - Relock row (model): pending.
   * - DR9
     - A quarter-period step lands near the PTC's unstable zero, where the
       correction vanishes and the direction depends on mismatch.
     - major
     - PTC slope of at least 1 at the unstable zero and the model carrying
       the measured PTC. Not built yet.
     - Settle and model_match rows, steps of T/4 +- 2 ps as a make target:
       pending.
   * - DR10
     - The FTL's time constant exceeds the loop run, so a spur measured
       there reflects the preset code.
     - major
     - The loop run starts from the codes of the model's settled FTL. The
       model does not exist yet, so the first loop starts from codes
       measured on the free-running ring at the corner. Those miss the
       frequency under injection by 0.3% at tt and by more than the lock
       range at ss_hot, because each pulse kicks the tails' bias.
     - Spur row and long transistor run: pending.
   * - DR11
     - DAC steps judged without mismatch miss the binding dac_step row.
     - major
     - The ring bench takes DAC steps as DC currents over 25 seeds. Not
       built yet.
     - dac_step row: pending.
   * - DR12
     - At a fixed band and code the first ring spread 2.9 times between
       ss_hot and ff_cold, so no band reached 6.4 GHz at ff_cold.
     - blocker
     - Every tap capacitor is an nmos_slvt gate, whose capacitance in the
       kit's models moves against rfac, so R*C holds over corners (7.5%
       spread at band 0, code 0), and the stage 3 tail copies a replica of
       its own loads.
     - Ring bench rows f_low, f_high and band_overlap, met at all five
       corners (``model/ring_bench.py``, transistors).
   * - DR13
     - The sense amplifiers loaded the taps differently while evaluating,
       so the locked period stepped 1.3% when REF fell (-22 dBc alone).
     - blocker
     - An always-on preamplifier on each tap pair, so the taps see the same
       load in both SMP states. The injection sources have their own
       decoupled bias VBI.
     - Lock bench ``period_step_pct`` (0.04 to 0.16% over the corners) and
       ``vbn_ripple_mv``; the loop bench prints the period step in lock.
   * - DR14
     - The FTL moved 1/256 code a cycle, so its sign was never seen on
       transistors.
     - blocker
     - Acquisition gear of one code a cycle until lock, tracking gear after,
       polarity from the measured tuning sign.
     - Row ftl_direction (loop bench, two short runs 0.3% either side of the
       settled code); model row ftl_bandwidth.
   * - DR15
     - The lock range was short and lopsided (+0.29..0.52%, -0.76% at tt).
     - major
     - Not fixed. On the ring with MOS capacitors the pulses only advance the
       ring: the common-mode drop of each pulse moves the gate capacitance.
       It needs a change of tap load or injection topology.
     - Row lock_range (lock bench, N = 14, 16, 18 at both slow corners):
       missed, listed in ``signoff/pending``.
   * - DR16, DR19
     - The pulse width followed inverter delay (30.9 to 51.5 ps), and one
       width cannot fit N = 14 and 18 at every corner.
     - major
     - A five-stage line with PW[2:0] varactor loads (25.8 to 56.0 ps at
       tt) and a table of PW against N in the logic.
     - Refpulse bench at all corners and the lock bench's
       ``pulse_ratio_min`` and ``pulse_ratio_max``: 0.21 to 0.27 of T
       except ss_hot (0.32 to 0.33), listed as budget-pulse-width.
   * - DR17, DR22
     - The loop bench left no room in CI, and its budget rested on an
       unmeasured speed-up.
     - major
     - The loop deck was profiled: device evaluation dominates, KLU gives
       nothing, and the kit cells' extracted views doubled the cost, so the
       benches use the kit's schematic cells (``doc/sim_rates.rst``).
     - ``doc/sim_rates.rst`` and the CI wall time in the closing note.
   * - DR18
     - After a REF pause LOCK needed a fresh 6N window, far beyond the relock
       row.
     - blocker
     - A DIV-clocked missing-REF detector clears LOCK; on return, with codes
       held and no search, LOCK comes back once the raw sextant holds for 8
       cycles, and the count window restarts behind it.
     - Logic bench cases relock_n14 and relock_n18 (32 return phases and the
       unstable zeros +-1 ps) and return_at_half_ratio; model row relock.
   * - DR20
     - A band hop would land on a code nothing measured.
     - major
     - The landing codes of both neighbouring bands are measured after the
       fine measurement, and a hop loads the landing code plus the drift
       since calibration, band and code on the same CKR edge.
     - Logic bench case band_hop_15_16; model bench drift case.
   * - DR21
     - The sampler's offset moves the lock point by +d in one state and -d
       in the other.
     - major
     - SD trims the path; the offset's share is not measured yet.
     - Spur runs with 3-sigma offsets in both states: pending (next issue).
   * - DR23
     - The FTL's decision point was not where the ring locks, and its sign
       was inverted.
     - blocker
     - Polarity from the measured tuning sign; the target tap boundary is 2,
       where the PTC's stable zero lies at every corner measured.
     - Row ftl_direction; the lock bench's ``smp_error_ps`` (1.8 ps at tt
       after SD, 7.7 ps at ss_cold, listed as budget-smp-alignment).
   * - DR24
     - The injected cycle's half-periods were 14% off.
     - major
     - Weighed in the injection's sizing; the loop bench prints the
       shortest and longest half-period of CKP in lock.
     - Rows half_period_min and half_period_max of the project's own
       configuration (loop bench).
   * - DR25
     - The spur was measured on rising edges only.
     - major
     - The spur figure is the worse of separate rising- and falling-edge
       fits.
     - ``tests/test_measure.py`` (a sawtooth on the falling edges alone).
   * - DR26
     - The ring bench ran 2.4% slower than the ring inside the top.
     - major
     - The ring bench drives the ring with the detector and both output
       buffers as transistors and the top's wire.
     - Checked once: 6.3987 GHz on the bench against 6.3982 GHz in the whole
       top at tt, band 15, code 512 (transistors).
   * - DR27
     - The buffer and divider benches drove twice the ring's swing.
     - major
     - Both are driven by the ring itself; the output driver's PMOS was
       widened after CKP read 47.45% at ss_hot on the ring's swing.
     - ``model/divider_check.py`` (N = 14 to 18 at every corner, and 1.15
       times each corner's fastest band), in bench model.
   * - Case 1
     - A 100 ns REF pause left LOCK high and then read as loss of lock.
     - blocker
     - As DR18.
     - As DR18.
   * - Case 2
     - The DAC range had no room for drift after calibration.
     - major
     - Drift at a fixed setting is measured (-6.4% to +1.9% from -40 to 125 C
       over the corners, more than the DAC range at the slow corners), so
       drift is followed by band hops to measured landing codes.
     - Ring bench ``drift_pct``; the model bench's drift case, which
       calibrates at one end of the range and runs to the other.
   * - Case 3
     - No gating run showed the FTL correcting the right way on
       transistors.
     - blocker
     - Two short locked transistor runs with the code 0.3% either side of
       the settled code.
     - Row ftl_direction at every corner (loop bench).
   * - Case 4
     - Start-up from 0 V was never simulated.
     - major
     - The whole top starts from a 20 ns ramp at every corner: the ring
       settles within 0.1% by 28 to 48 ns and the DIV count is right by 23 to
       26 ns, inside the sequencer's 200-cycle wait.
     - ``model/startup.py`` in bench model; its time goes into the model's
       cold start.
   * - Case 5
     - A DIV edge in the sampling flop's aperture could drop LOCK.
     - major
     - LOCK allows a difference of one count over a window of at least 6N.
     - Logic bench case div_sampling_errors; planted fault
       ``tests/faults/lock_window_n.patch`` (a window of N) is caught by
       case false_lock_n_plus_half.
   * - Case 6
     - The spur budget left out the INJ-to-SMP path mismatch.
     - major
     - SD0 and SD1 exist on refpulse with their register field; the
       mismatch run over seeds is not built.
     - Pending (next issue).

Review of the opposite-pulse injection
--------------------------------------

The pulse now adds current to stage 1's tail and takes it from stage 2's
(``doc/notes/ring-opposite-injection.md``). This changes the architecture, so
it was reviewed in the same way, from the specification, the plan and the
changed ring alone. The reviewer's runs used bias, ring, DAC and refpulse at
the five corners with the ring locked by REF at 16 times its own period.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR28
     - Half-periods of P3-N3 around the pulse reach 57.3% at ff_hot and
       55.3% at ss_hot. The long half-period follows the pulse, when stage 2
       falls to a fifth of its tail.
     - major
     - Not fixed in this change. A shallower removal, with the strength made
       up by stage 1's source or the width, is the first thing to try; at
       ss_hot the PW table's 0.31 T pulse is also over its budget.
     - Rows half_period_min and half_period_max (loop bench), pending.
   * - DR29
     - At rest stage 2 carried 17 to 21% less tail current than stage 1
       (369 against 452 uA at tt), from the drop across its switch, so the
       two stages were no longer alike and the cancelling of their mean
       pulls depended on that ratio.
     - major
     - Both stages now take their rest tail the same way: 10 fins on VBN and
       39 on VBI behind a 78-fin switch, always on in stage 1 and opened by
       the pulse in stage 2. The mismatch of the VBI and VBN branches is not
       yet run over seeds.
     - Ring and loop benches at every corner; the seeded run is pending
       (next issue).
   * - DR30
     - SD steps of 2.2 ps can't put SMP on the new stable zero at every
       corner: the sampled boundary sits 2 to 9 ps after the zero at SD = 2,
       so beta x d is 2.5 ps or more, and the spur about -30 dBc.
     - major
     - SD resets to 0, which leaves -2.4 to +4.8 ps. A per-part SD
       calibration from the gap between the FTL's settled code and the
       fine measurement's code, with 1 ps steps, is proposed and not built.
     - Lock bench ``smp_error_ps``, now from the sense amplifiers'
       decisions, which come 2 to 3 ps after SMP's edge: at SD = 0 the
       decision sits 0.6 to 3.1 ps ahead of the stable zero at tt, ss_cold
       and ss_hot. An earlier SMP with 1.5 ps SD steps is proposed and not
       built. Row spur, pending.
   * - DR31
     - The plan's pulse budget of 1.5 to 3 times the tail current can't hold:
       stage 2 loses at most four fifths of its tail, and stage 1's added
       peak was 1.40 to 1.45 times, set by the tail's headroom.
     - minor
     - The budget is read as the added and removed charge together; the lock
       bench's range, beta and shift stand for it.
     - Lock bench, pending row budget-injection.
   * - DR32
     - The loop's FTL direction runs moved the code the same way from both
       starts. The model's balance ignored the sampler's decision lag
       (0.06 to 0.13% of frequency), and the 7-cycle runs counted the
       acquisition gear's moves while the injection was still pulling the
       ring in.
     - major
     - The model's SMP comes from the decisions, and the runs last 11 cycles
       with the move counted after the 4 lock cycles. Both runs move toward
       the settled code at tt. At ss_cold the slow start still climbs.
     - Row ftl_direction (loop bench), pending at the corners that miss;
       unit test of the count in ``tests/test_ftl_direction.py``.

Review of the calibrated loop
-----------------------------

The calibrated loop was reviewed again from a clean-clone CI run of its landed
main, its lock waveforms, the netlists, the RTL, the model and model runs with
the RTL inside at N = 15 and 17.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR33
     - In settled lock CKP drifts against N x REF by 0.39 ps a cycle at
       ss_cold, so each pulse pulls the ring back by 6.2 ps (-28 dBc). The
       FTL balances the sampler, whose point misses the PTC's stable zero by
       the SMP path's error and the sampler's offset, which flips with the
       lock state.
     - blocker
     - Self-aligned sampling. Every 32nd cycle in TRACK the logic drops one
       pulse, reads the sample one reference cycle later, and an up/down
       count of 16 agreeing reads steps SD. The FTL resets to tracking shift
       7 so that it follows each SD step before the next vote. The loop
       bench starts from the code that its own sweep puts on N x REF. SD is
       4 bits, 0.61 to 0.93 ps a code, spanning -5.5 to -6.8 and +4.4 to
       +5.2 ps around its mid code (short of +-8 ps). Open: SMP is taken
       from the pulse's delay line, so its place against the tap boundaries
       moves by 5 to 13 ps over N with PW. The FTL direction runs read 0 at
       tt and ss_cold while their first pulse landed near the curve's
       unstable zero; with REF started a quarter period later they read 1
       at every corner but ss_hot, where SMP sits about 5 ps early of the
       stable zero even at SD 15 (``doc/notes/loop-ftl-direction-start.md``).
       SMP taken from the reference buffer and centred on
       boundary 2 by a fixed varactor (0.8 to 5.1 ps late over N at tt,
       ss_hot and ss_cold) was tried and taken back: the direction runs
       still read 0, and in the CI run of 2270737 the loop bench's fitted
       model did not lock at N = 16 at ss_hot and ff_hot, so the loop did
       not run there (``doc/notes/refpulse-smp-centre.md``).
     - Loop bench ``correction_ps`` at every corner and row spur; the model
       bench's alignment case from +-5 ps in both lock states; the make
       target for the transistor sign run; logic-bench cases from SD at
       either end.
   * - DR34
     - During the pulse stage 2 kept a fifth of its tail, so stage 3 stopped
       switching. The first edge after REF sat 8 ps late at ss_hot and
       ff_hot, and half-periods reached 57% in lock.
     - blocker
     - Stage 2 keeps half its own tail (25 of 49 fins) during the pulse,
       stage 1 gains 240 fins on VBI and stage 3 40 fins on VBN3, which
       evens the curve's two sides. Open: stage 1's common-mode drop still
       takes stage 2's tail current to 16% of rest at ss_hot and 3% at
       ss_cold during the pulse. Mirrored PMOS sources feeding P1 and N1
       during the pulse held stage 2 at 53% or more at both slow corners,
       but the lesser side of the lock range fell from 0.457 to 0.370% at
       ss_hot and from 0.774 to 0.630% at ss_cold in lock-bench runs of one
       form, so they were not adopted
       (``doc/notes/lock-range.md``, attempts on the current ring).
     - Loop bench ``edge_shift_ps`` and rows half_period_min and
       half_period_max; the pulse table at ss_hot in the ring's notes.
   * - DR35
     - With ideal tap resistors that follow rfac and slvt gate capacitors
       that follow the process, the ring reaches only 6.21 GHz at ff_cold
       with rfac 1.2, and its slowest setting is about 6.3 GHz at ss_hot
       with rfac 0.8.
     - major
     - A coarse range of four, switched by R0..R2 as a thermometer code,
       adds 36, 40 and 88 fins of gate capacitance on each tap, whole
       multiples of band bit 0, so the ranges form one row of 73 loads.
       The logic picks the range with the band at 16 (the nearer of the
       two ranges around N x REF), searches the band inside it, and hops
       across a range end as across a band (DR48, DR55).
     - Project rows f_high, f_low and band_overlap at ff_cold with rfac
       and cfac 1.2 and at ss_hot with 0.8 (ring bench); the calibration
       testbench and the logic bench; the model bench's range drift and
       its cold starts at N = 14 and 18 at both crossings (``make
       model-crossings``).
   * - DR36
     - VBP3 was a voltage across a resistor to VSS, so a VDD step moved the
       stage-3 loads' gate drive one to one: 0.057% per mV at tt, a 10 mV
       droop 70% of the lock range.
     - major
     - VBP3 is held a set gate drive below VDD by a sense loop in the bias
       cell. Open: 0.027% per mV at tt and 0.062% at ss_hot, because the
       reference current itself rises 2.2% per 10 mV, and the drift over
       temperature at a fixed setting grew to 13 to 14% at ff.
     - The supply-step make target at tt and ss_hot (pushing, phase
       excursion, lock held), recorded in the ring's notes.
   * - DR37
     - The DAC's unary cells run in weak inversion, so a carry spreads about
       2.5 LSB (1 sigma) and the worst of 25 seeds nears the 0.05% row.
     - major
     - Pending (next issue): moderate inversion or more unary bits.
     - The ring bench's 25-seed DAC steps: pending.
   * - DR38
     - A hop up cleared the landing for the next hop up, and hops armed only
       outside both hop zones, so a second hop never came and a loop locked
       inside a hop zone sat at code 1023 with LOCK high.
     - blocker
     - Hops arm on entry to TRACK, only the immediate reverse hop is
       blocked, and the next landing is estimated from the last code step
       that crossed no carry of band bit 3 or 4 and no range end, seeded at
       calibration from the measured neighbour on the side without one
       (DR51). Open: the estimate keeps one step along a chain, so about
       the tenth hop in one direction misses on the typical set
       (``doc/notes/rtl-hop-chain-step.md``).
     - Logic-bench case locking inside a hop zone and drifting through two
       hops; the model bench's drift runs both ways at every corner.
   * - DR39
     - LOCK accepted a DIV count within one of the CKR count, so a slip at
       1.05 times the lock range (0.76 counts a window) kept LOCK high.
     - major
     - LOCK also needs the raw sextant held within one sextant over its
       window.
     - Logic-bench cases at 1.05 and 1.1 times the lock range with the FTL
       held.
   * - DR40
     - A step of exactly T/4 lands within picoseconds of the PTC's unstable
       zero, so model and transistors went to different lock states, and
       the model's ring ran 400 ppm slow from a 1 ps short step.
     - major
     - model_match compares REF steps of +T/8 and -T/8, each started from
       the transistors' own codes, SD and phase. The model advances by the
       whole reference period. T/4 stays for row settle. The transistors
       are read four periods after each pulse's end, where the ring carries
       the phase that the model holds, and the model's ring takes the
       sweep's free-running period and the transistors' drift between
       pulses (``doc/notes/loop-model-match-operating-point.md``). The CI
       run of 9c7a1dd gives 1.8 to 13.5%.
     - Row model_match (loop bench); the unit test of the model's
       free-running period.
   * - DR41
     - Benches model and lock ran outside CI, and CI took 330 CPU-minutes,
       which two cores can't finish inside CI's 120 minutes.
     - blocker
     - Benches model and lock run in CI. The loop bench's step run takes
       the curve sweep's 3 ps step, which also makes the held code match
       the run's own ring (``doc/notes/loop-time-step-accuracy.md``). The
       curve sweep of each N is its own deck, and bench model runs its
       drift, sweep and start-up decks at once. The CI run of 9c7a1dd took
       112.7 CPU-minutes and 17.7 minutes of wall time on this machine,
       and the run of 0f6c116, with the same benches, 148.9 and 24.1,
       both inside 220 and 40. Against the per-bench guidance bench model
       is over in both (6.0 to 13.4 CPU-minutes), and the loop bench at
       ff_cold and bench ring in the slower run (``doc/sim_rates.rst``,
       pending rows loop-runtime, model-runtime and ring-bench-runtime).
     - Each bench's CPU time in ``doc/sim_rates.rst`` and CI's wall and CPU
       time in the closing note.
   * - DR42
     - An illegal N was flagged only in IDLE, the CKR domain's reset was
       released without a synchronizer, the model used N = 16's PTC and
       tuning for N = 14 and 18, and a note gave the FTL reset wrongly.
     - minor
     - An illegal N is flagged and holds the loop whenever it is written,
       the reset's release is synchronized, and the PTC and tuning are
       measured at N = 14 and 18.
     - Logic-bench case of an illegal N mid-run; the Icarus reset test; the
       model bench.
   * - DR43
     - At every corner the model's settle run gave no SD, so the loop bench
       fell back to a bench-computed SD and code on the fitted curve's
       stable zero, 58 to 109 codes from where the model with the logic
       settles. The spur row was met at a setting the logic never chooses.
     - blocker
     - The loop bench runs the model with the logic from a cold start until
       its alignment loop has settled (SD on two neighbouring codes with
       reads going on, LOCK held) and presets that range, band, code and
       SD; a run that gives none fails the bench, and the fallback is gone.
       The model gives the dropped pulses' tones at multiples of REF/32
       from the same run. The transistor step run still holds the FTL at
       the calibrated code: the tracking gear moves under one code over its
       28 cycles, and the acquisition gear would walk the phase.
     - Rows spur and ftl_direction (loop bench); ``model_settled_*``,
       ``model_drop_tone_dbc`` in the loop log; unit tests of the
       calibrated state's checks and of the tone measurement.
   * - DR44
     - SMP came from the PW-loaded line and sat 8 to 10.5 ps off its target
       at the slow corners, beyond SD's 4-bit reach of about 5 ps.
     - blocker
     - SMP comes from the reference buffer through its own path, and SD is
       6 bits with 14 ps or more either side of code 32 at every corner.
       At code 32 SMP sits -0.3 to +1.5 ps from its target at the slow
       corners; tt N = 18 reads -4.2 ps and ff_cold up to +8.5 ps, over the
       4 ps budget (pending budget-smp-alignment). The sampler's offset is
       measured where each amplifier decides (``make sampler-offset``).
     - The lock bench's ``smp_from_target_ps`` and SD margins after the
       3-sigma offsets; ``benches/smp_budget.json`` with its generator.
   * - DR45
     - A read counted on one opposite sample, so SD walked through the zero
       into a limit cycle.
     - major
     - A pulse is dropped only after an interval with a quarter of early and
       of late samples, and no drop comes within 16 codes' worth of the
       tracking gear after an SD step.
     - Logic-bench case alignment_from_either_end (still a listed miss from
       SD 51); bench model's alignment cases.
   * - DR46
     - A drop at a large correction slipped the ring to the other lock state
       after LOCK.
     - blocker
     - On entry to TRACK SD takes a coarse step from the code's offset
       against a reference code, repeated while the estimate is large, and
       no pulse is dropped while it exceeds a quarter of the curve's peak.
     - Row state_flips_after_lock (bench model, 0 required); row
       align_converged (pending where a case ends at an SD end).
   * - DR47
     - The 15-unary, 6-binary DAC in weak inversion is not monotonic under
       the specification's mismatch.
     - blocker for the seeded row
     - A split DAC (16 cells of 64 LSB, the next one divided into 4, 2, 1
       and 1 LSB parts) met 0.0146 to 0.0276% over 25 seeds with no step of
       zero or less, but the loop at tt on it missed ftl_direction and
       model_match, so it is not in the product
       (``doc/notes/dac-split-study.md``).
     - Pending ``dac-step-mismatch``.
   * - DR48
     - The ring's frequency followed the passives and lost 5.6 to 7.2 GHz at
       both passive crossings.
     - blocker for the crossings
     - A coarse range of four (R0..R2) switches part of the fixed tap
       capacitance, each range exactly 9, 10 or 22 band steps. The ring
       bench covers 3.7 to 13.2 GHz over its settings and both crossings.
     - Rows f_low, f_high and band_overlap with suffixes ``_crossing_ff``
       and ``_crossing_ss`` (ring bench at ff_cold with rfac and cfac 1.2,
       ss_hot with 0.8).
   * - DR49
     - Cbp3 and Cs held VBP3 against VSS, so above the sense loop's
       bandwidth the stage-3 loads' gate drive followed VDD fully, and the
       loop's margin made it peak at 1.32 times the supply near 220 MHz at
       tt. Below 10 MHz it followed by 0.39 at tt and 0.65 at ss_hot.
     - major
     - Cs and Cbp3 are 50 fF to VDD. The gate drive no longer peaks at any
       corner, and the loop keeps 70 to 106 degrees. The low-frequency
       follow comes from the reference current, which no cheap change of
       the sense current lowered (``doc/notes/bias-reference-supply.md``),
       so supply pushing stays over its budget.
     - Ring bench figures ``vbp3_drive_low``, ``vbp3_drive_peak`` and
       ``vbp3_loop_pm_deg`` at every corner; ``make supply-step``.
   * - DR50
     - Stage 2 rests in its tail's knee and starves in the pulse.
     - major
     - A lifted-tail ring met the floor (stage 2 at 53.6% or more) but lost
       lock range, spur and supply-step lock, so it is not in the product
       (``doc/notes/ring-tail-headroom.md``, attempts 4 to 9 of lock_range
       in ``doc/open_rows.rst``).
     - Pending budget-tail-current and lock_range.
   * - DR51
     - The FTL's bandwidth rested on a detector jitter of 0.5 ps and a ring
       jitter of 0.3 ps a reference cycle that no simulation made, and on
       3-code steps, where a bang-bang loop looks slower than at one code.
     - major
     - Bench model measures both from ``.noise`` at the corner (each ring
       stage held at its operating point, and a copy of the preamplifiers on
       held taps), and ftl_bandwidth is the worst over 1 and 3-code steps.
       After a hop the next landing comes from the last step that crossed
       no bit-3 or bit-4 carry and no range end.
     - Row ftl_bandwidth (bench model) with ``noise_sample_fs`` and
       ``noise_ring_per_ref_fs`` printed beside it; logic-bench case
       hop_zone_two_hops (a listed miss on the merged logic, since its drift
       starts before the alignment loop's first balanced reads).
   * - DR52
     - SD of 5 bits could not give both +-12 ps and 0.8 ps steps over the
       corners.
     - blocker
     - SD is 6 bits, 0.42 to 0.52 ps a step, monotonic; the step from code
       1 to 2 is 0.398 ps at ff_hot (pending sd-step-floor).
     - The refpulse bench's sweep at every corner and crossing
       (``make sd-sweeps``).
   * - DR53
     - The coarse SD step read drift as correction after a relock.
     - blocker
     - The reference code is refreshed after balanced reads, SD is kept
       for each lock state, and no drop comes while the estimate is large.
     - Bench model's relock after +-100 codes of drift in both lock states
       (back in 11 cycles, no flip).
   * - DR54
     - Six binary bits fed from the next unary cell still leave a carry of
       1.75 LSB (1 sigma).
     - blocker for the DAC budget
     - As DR47: the split DAC's group carries are monotonic by
       construction; not in the product yet.
     - Pending ``dac-step-mismatch``.
   * - DR55
     - A coarse range on top of the binary search left no faster band to
       hop to.
     - major
     - The range is chosen with the band at 16, the nearer of the two
       ranges around N x REF, and hops step across a range end like a band
       step. A range-crossing hop lands on a measured code only when
       calibration ended at band 0 or 31 (pending hop-chain-step).
     - Bench model's cold starts (``make model-crossings``) and its
       range-drift case.
   * - DR56
     - Stage 1's pulse pulls P1/N1 down and takes stage 2 below its floor.
     - major
     - As DR50: the PMOS feed into P1 and N1 held stage 2 above half, on a
       ring that was not taken in.
     - Pending budget-tail-current.
   * - DR57
     - Reset target 0 and SD 32 put SMP beside boundary 2 at the slow
       corners: no lock at ss_hot, spur -25.7 dBc.
     - blocker
     - PHASE finds target and SD before ACQUIRE.
     - Bench model at reset, bench loop's free run, ``tests/rtl``.
   * - DR58
     - After a restart or a new calibration PHASE ended on its first edge,
       keeping the last search's target and SD.
     - major
     - The search's done flag clears once PHASE ends.
     - Restart cases in ``naplock_calibration_tb`` and the logic bench.
   * - Smaller
     - An illegal N reached the divider and the PW table, a detector
       testbench had the wrong port count, three device comments were
       wrong, and notes and ``benches/.spiceinit`` named this machine's
       paths.
     - minor
     - NSEL and the PW table hold the last legal N; ``bbpd_tb.sp`` follows
       refpulse's ports; the comments give measured values; the kit path
       comes from PDK_ROOT at run time.
     - Logic-bench case of an illegal N; ``tests/rtl``.
