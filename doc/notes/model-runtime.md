# Where the model runs' CPU goes

The model half of bench `model` runs five cocotb groups on Icarus, two at a time. In the CI run of
070086c they took 108.8 to 117.7 CPU-seconds of the bench's 777 to 812 at tt, ss_hot and ss_cold
(`cpu_model_s`), about 14%. The transistor half took the rest: the curve sweeps 356 to 377 s, the
start-up ramp 182 to 188 s, tuning 80 to 104 s and the drift runs 22 to 58 s.

| group | cycles | seconds (ff_hot fit with the 40-pulse N = 18 curve, `build/a/m_ffh_dense`) |
|---|---|---|
| drift both ways | about 48,000 | 46.7 |
| alignment, 4 cases | about 28,000 | 27.5 |
| settle and FTL bandwidth (8 steps of 2000 cycles) | about 18,000 | 17.0 |
| relock, 36 returns at N = 14, 16, 18 | about 14,000 | 14.4 |
| cold start, N = 14..18, both start states | about 11,000 | 7.2 |

Each of these is one vvp process with cocotb's Python inside it. Profiled on the relock group
(tt, N = 16), Python took 5.5 of the 7.9 CPU-seconds, and half of that was reading the logic's
outputs through cocotb handles, ten of them twice a cycle. The cycle now reads only INJ_EN and SD
before the edge, since nothing else is used there. The records came out identical, and at tt the
model half fell from 91.0 to 72.4 CPU-seconds (`build/a/m_ci_tt` and `build/a/m_ci_tt_read`);
the logic bench fell from 89 to 65.

The FTL bandwidth steps were cut from 4 of 8000 cycles to 8 of 2000 (`model-ftl-bw-step.md`).
The drift legs are now the longest group. They ramp at a quarter of the slew of tracking shift
10, so shift 11 at the same fraction would halve them, at the cost of a coarser dither while the
hops are judged. That has not been tried.

## Decks at once

After the tuning run, the drift, the curve sweep and the start-up ramp need nothing from each
other, so the bench now runs their decks in three threads, each ngspice on one thread. Each
deck's CPU is booked by its name (`DECK_CPU` in `benches/spice.py`), so `cpu_drift_s`, `cpu_ptc_s`
and `cpu_ramp_s` keep their meaning, and the Python between them goes to `cpu_analysis_s`. The
ramp now takes the sweep's code at N = 16, since the sweep's refinement of the band error comes
too late for it. That code moves the ring by a quarter percent at most, against a start-up time
that counts the bias, the ring's frequency and DIV's count settling.

Standalone at tt (`build/me/model_tt`, transistors and model, the machine shared with other
runs): 364.7 CPU-seconds, of which tuning 38.6, drift 22.9, sweep 171.0, ramp 89.2 and the model
runs 42.8. It took 3 minutes 52 seconds of wall time (15:50:55 to 15:54:46), against the 365
CPU-seconds it would take one after another. Cold start 2.496 us, relock 14 cycles and FTL
bandwidth 0.423 MHz came out as in the CI run of 82f1e59.

Each N's curve sweep then became its own deck from the operating point, the three run at once.
In the CI run of 9c7a1dd the bench took 6.0 to 6.6 CPU-minutes a corner and 10.0 at ff_cold,
where the N = 16 and 18 sweeps ran through at 2 ps and only N = 14's went on to 1 ps (323.8
CPU-seconds for the three, against 942.8 for the one deck in the CI run of 070086c).

## ff_cold

At ff_cold the bench took 1488 CPU-seconds in the CI run of 070086c, against 718 to 812 at the
other corners. The sweep deck's time step collapsed at 3 ps and again at 2 ps before it ran
through at 1 ps (942.8 s for the sweeps, against about 360), and the tuning and start-up ramp
decks each repeated at 2 ps (151 s and 271 s, against about 80 and 185). Rerun from that run's
sweep deck (transistors), the collapse came at 3.07 ns with a 3 ps step and at 11.0 ns with 2 ps
(44 s and 129 s before each gave up), and in the tuning deck at 4.14 ns with 3 ps. Every time the
node named is `xr1.n_m0_d`, inside the first kit inverter of the REF driver, and not at a REF
edge. The repeats cost about 690 s, nearly half of the ff_cold bench. In the earlier CI run of
53f0b7d the same repeats took the bench past its 40-minute limit, so it printed nothing.

The first REF edge of that sweep rises from 3.000 to 3.020 ns, so the 3 ps collapse at 3.0665 ns
falls while the first inverter's output is still moving. The same deck at 3 ps was run again with
one change at a time (transistors, `build/me/ffc`, not committed): `itl4` of 40 and of 100,
`abstol` 1e-9, `vntol` 1e-5, `reltol` 2e-3, `gmin` 1e-13, the default sparse solver in place of
KLU, gear integration, 30 ps REF edges, INVx2 in place of the first INVx1, and a 1 kohm series
resistor with and without 2 fF at the inverter's input. Every one stopped at the same place
(3.07 ns, or the next REF edge for INVx2), except gear, which stopped earlier at a band pin's
buffer, and the RC, which moved the trouble to its own node. So the collapse is not a tolerance
setting, and the benches keep the repeat at a finer step.

Merging every resistor under 1 ohm in a copy of the run-time kit netlist (8279 of 44575, among
them the 0.03 ohm source-drain pieces next to each device's drain, joined across the extracted
sub-blocks' ports) did not move it either: the ff_cold sweep deck at 3 ps stopped at 3.0665 ns on
`xr1.n_m0_d` as before (transistors, `build/me/merge/ffc`, not committed).

The node named is not the cause, though. It is only the first node in netlist order that fails
the convergence test, and with `Xtop` ahead of the REF driver the same deck stops at the same
3.0665 ns naming `xtop.xbias.pgate`. At that time point one Newton solve goes out to kilovolts
across the ring, bias and detector, and every repeat at a smaller step finds the matrix singular,
because the BSIM-CMG devices restart from that iterate. `cshunt`, `xmu`, `trtol`, gear of order 2,
`chgtol`, `rshunt`, `gmin`, `itl4`, the pivot tolerances, REF edges of 5, 10 and 20 ps and tanh
edges, and a REF driver started at its second stage each only moved the collapse (0.75 to
3.68 ns) or left it where it was, so the benches keep the repeat at a finer step. The trials and
the evidence are in `model-ffcold-step.md`.
