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
