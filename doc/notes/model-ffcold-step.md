# ff_cold sweep deck: why the 3 ps step collapses

At ff_cold the curve-sweep deck of bench `model` stops with "timestep too small" at 3 ps and
again at 2 ps, and the lock bench's runner repeats it down to 1 ps. No deck option or REF source
tried here cures it, so the benches keep the repeat. This note gives what the collapse is and
every trial, so the next attempt can start from there.

## What ngspice names and what fails

The deck was written as bench `model` writes it: `measure_coarse` at ff_cold, then the sweep deck
of `measure_ptcs` for bands and codes (18, 473), (8, 485) and (0, 535) at N = 14, 16 and 18
(transistors, `build/step/ffc`, not committed). Its tuning run collapsed at 3 ps and was
repeated at 2 ps, as in CI. Each trial below is a copy of that sweep deck run to 6.5 ns, a
quarter of a minute of CPU each.

At 3 ps the deck stops at 3.0665 ns and names `xr1.n_m0_d`, as in the CI run of 070086c. That
name does not point at the cause. ngspice reports the first node, in netlist order, that fails
its convergence test, and the REF driver and the tie resistors come first in the deck. With the
`Xtop` line moved ahead of the REF driver, the run stops at the same 3.0665 ns and names
`xtop.xbias.pgate` instead (`build/step/trials/topfirst`).

With `set ngdebug` the log shows what happens at that time point. Every one of the 14 attempts,
from 3 ps down to 3.75e-24 s, ends with KLU finding the matrix singular, each time at a node
inside the ring (`n.xtop.xring.nb0n2#di` in the base run, another node with another option). A
`show all` after the collapse lists 319 transistors with terminal voltages of kilovolts (for
example `vdseff` of 146,852 V in `xtop.xring.ni1`) and gate currents up to 1e45 A. The same
`show all` at 3.064 ns, the last accepted point, has none. So one Newton solve from a normal
state goes far out of range, and every repeat at a smaller step starts from there. As we read
ngspice's OSDI load, the devices take their voltages from the last Newton iterate, not from the
last accepted point as the built-in devices do through their predictor. Cutting the step
therefore cannot bring the BSIM-CMG devices back, and the step falls to the floor of 1e-11 of
the maximum step.

The collapse time moves with almost any change to the deck, so a trial that gets further has
only moved the bad Newton step to another time point. A cure must run the whole deck.

## Trials

Every trial is the ff_cold sweep deck at 3 ps with one change (transistors,
`build/step/trials/<name>`, not committed). The base run took 14.8 CPU-seconds to its collapse.

| trial | change | stopped at (ns) | node named | CPU (s) |
|---|---|---|---|---|
| base | none | 3.0665 | `xr1.n_m0_d` | 14.8 |
| cshunt18 | `cshunt=1e-18` | 2.1975 | `b0` | 11.7 |
| cshunt17 | `cshunt=1e-17` | 3.0695 | `xr1.n_m0_d` | 20.8 |
| xmu04 | `xmu=0.4` | 1.9905 | `xr2.n_m0_d` | 16.7 |
| xmu03 | `xmu=0.3` | 0.7605 | `xr1.n_m0_d` | 11.7 |
| xmu02 | `xmu=0.2` | 0.7515 | `b0` | 13.2 |
| trtol1 | `trtol=1` | 3.6098 | `b0` | 29.6 |
| trtol20 | `trtol=20` | 3.0665 | `xr1.n_m0_d` | 17.3 |
| gear2 | `method=gear maxord=2` | 1.4895 | `b0` | 13.3 |
| gear6 | `method=gear` | 1.4895 | `b0` | 17.7 |
| chgtol16 | `chgtol=1e-16` | 3.0670 | `xr1.n_m0_d` | 26.9 |
| chgtol12 | `chgtol=1e-12` | 3.0665 | `xr1.n_m0_d` | 20.5 |
| rshunt1e7 | `rshunt=1e7` | 3.0665 | `xr1.n_m0_d` | 19.9 |
| gmin9, gmin11 | `gmin` 1e-9, 1e-11 | 3.0665 | `xr1.n_m0_d` | 18.2, 17.5 |
| itl4_4, itl4_6 | `itl4` 4, 6 | 3.0665 | `xr1.n_m0_d` | 14.2, 14.9 |
| pivrel01, pivrel05 | KLU with `pivrel` 0.1, 0.5 | 3.0665 | `xr1.n_m0_d` | 18.4, 21.5 |
| sparse_pivrel01 | sparse solver, `pivrel=0.1` | 3.0665 | `xr1.n_m0_d` | 25.1 |
| sparse_pivtol | sparse solver, `pivtol=1e-10 pivrel=0.5` | 3.0665 | `xr1.n_m0_d` | 55.2 |
| edge10 | REF source edges of 10 ps | 3.0595 | `xr1.n_m0_d` | 24.4 |
| edge5 | REF source edges of 5 ps | 3.6755 | `xr1.n_m0_d` | 29.3 |
| tanh | REF source of tanh edges, 20 ps from 10 to 90% | 3.0675 | `xr1.n_m0_d` | 25.6 |
| second | first REF inverter replaced by an ideal inverting source | 3.4635 | `xr2.n_m0_d` | 25.4 |
| keep100k | 100 kohm from REFB and REF to VDD/2 | 3.0665 | `xr1.n_m0_d` | 21.9 |
| topfirst | `Xtop` ahead of the REF driver | 3.0665 | `xtop.xbias.pgate` | 15.6 |

Note that `gmin` and the pivot tolerances leave the trajectory exactly as it was. The
BSIM-CMG devices take no gmin from ngspice, and KLU and the sparse solver only use the pivot
tolerances when they reorder. A `cshunt` of 1e-18 F is not small against the kit cells' own node
capacitances (0.001 to 0.09 fF), so it could not have been kept anyway. The REF-source trials
show that the edge shape only moves the time of the bad step.

Two checks outside the table point the same way. Turning off the gate tunnelling current
(`igcmod=0`) or GIDL (`gidlmod=0`) in a copy of the ff model card still stopped the deck, at
2.1975 ns. A DC sweep of single nmos_slvt, nmos_lvt, nmos_rvt and pmos_lvt devices over ±4 V, a
transient that swings their terminals over ±20 V, and a band capacitor alone, all at ff_cold,
gave no non-finite result. The model stays finite well beyond the circuit's range, and the
trouble is the lack of a way back after one bad Newton step.

## What would help

The repeat at a finer step works only because a finer step makes a bad Newton step less likely
(the 2 ps run still stopped at 11.0 ns). A deck option that limits the Newton update in a
transient would be the direct cure, but ngspice's `nodedamping` acts on operating points only.
