# Logic through the ORFS flow

The loop logic (`naplock_logic` and every module below it) goes through the stock
OpenROAD-flow-scripts flow for asap7 as it is installed at `$FLOW_HOME`, from RTL to a routed and
filled layout. `benches/flow_bench.py` is the whole script. It runs the flow's own Makefile with
`flow/config.mk` as the design configuration and a work folder inside the run folder, then opens
the final database once for each timing library with `flow/report.tcl`, and prints the figures
that rows flow_violations, flow_slack_slow and flow_slack_fast judge. Synthesis reads every
`rtl/*.sv` through Yosys's `read_slang` with `naplock_logic` as the top, so modules and ports that
change in the RTL need no edit here. The d_cosim wrapper in the same folder is parsed and left
out, since it is not below the top.

```
make flow                       # the bench, into build/flow
python3 -m benches.flow_bench --run build/flow --reports-only   # reports again on the last flow
make flow-plot                  # doc/flow_layout.png from the flow's own GDS
```

## Flow settings

| setting | value | why |
|---|---|---|
| `CORNER` | `WC` | synthesis maps against the slow library |
| `CORNERS` | `slow fast`, from `WC_NLDM_LIB_FILES` and `BC_NLDM_LIB_FILES` | repair sees setup at slow and hold at fast in the same pass |
| `ASAP7_USE_VT` | `RVT LVT` | the frequency meter's arithmetic needs LVT on its longest paths at the slow corner |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30%, 0.45 | room for repair buffers and the router. A first run at 40% and 0.55 was stopped during detailed routing, so the two were not compared |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 20 ps each | repair aims 20 ps past zero, since the reports below time each corner alone on the extracted layout |
| `SKIP_LAST_GASP`, `SKIP_REPORT_METRICS` | 1 | saves run time, since the bench makes its own reports |
| `NUM_CORES` | 2 | the machine is shared |

## Constraints

The SDC (`flow/constraint.sdc`) is in ps and fF, as the asap7 platform requires.

| item | constraint |
|---|---|
| CKR | 2500 ps (400 MHz), 20 ps uncertainty |
| DIV | 1400 ps (714 MHz), 20 ps uncertainty. DIV must be timed at 711 MHz or more |
| DIV to CKR and CKR to DIV | max-delay of one DIV period, data path only. Hold across the crossing is cut |
| `s[2:0]` | 50 to 150 ps after CKR's falling edge, since the detector's retiming flops launch it there |
| other inputs, `rst_n` included | 100 to 500 ps after CKR's rising edge |
| outputs | 500 ps before the next CKR rising edge, 2 fF load |
| derate | 0.95 early, 1.05 late |

The max-delay matters for the Gray bus from `div_counter.div_gray` to `div_counter.gray_meta`. A
sample on CKR may see at most one bit in flight, so every bit must arrive within one DIV period.
The single-bit synchronizers (`pause_flag`, `ref_missing`, the CKR/4 wave back to DIV) get the same
bound, which they do not need but which costs nothing.

The register file takes the raw `rst_n` so that writes just after reset are kept. Its recovery and
removal are therefore timed against CKR, and the integrator must release `rst_n` from a flop on
CKR, within the window of the input delays above. Assertion may come at any time. The report
fails the run if no recovery or removal check from `rst_n` is found.

## Reports

Each corner is read in its own OpenROAD session with only its own Liberty. With both corners loaded,
OpenSTA matches the fast library's XOR, XNOR and half-adder arcs against the slow library's, whose
arcs of those cells have another form (warnings STA-1111 and STA-1212), so a two-corner session can
time those cells at the wrong corner. The flow's own repair still runs with both loaded, which is
why the margins above are kept.

| figure | source |
|---|---|
| `violations` | sum of the router's DRC count (its report and its own metric must agree), antenna violations, max slew and max capacitance violations at both corners, placement errors and signal nets without a wire |
| `slack_slow_ns`, `slack_fast_ns` | worst of setup, hold, recovery, removal and max-delay slack over every path group, with extracted parasitics (`6_final.spef`), propagated clocks and the 5% derate set again after the SDC |
| `setup_slack_*`, `hold_slack_*`, `recovery_slack_*`, `removal_slack_*` | the parts of the above |
| `recheck_drc_markers` | `drt::check_drc` on the final database, printed apart (see the note on the DRC recheck) |
| `flow_cpu_minutes`, `flow_wall_minutes` | the bench's children, the flow included |

A report that is missing or can't be read fails the bench, and so does a corner with no recovery
or removal check, no path from `rst_n`, no crossing path, no path into the Gray bus, or any warning
from `check_setup` (unclocked registers, unconstrained endpoints, loops). The Liberty has no fanout
limit, and `sta::max_fanout_violation_count` crashes OpenROAD on a net without one, so fanout is
not counted.

## Planted fault

No layout fault is listed yet. Fault `flow_die_too_small` set the floorplan's core utilization to
95% in a copy of the flow's configuration. Global placement stopped with GPL-0301 after 2.1
CPU-minutes, so the bench gave no figures, but in the CI run of 4675441 signoff did not count that
as row flow_violations going from pass to fail, and the fault was taken out. An earlier fault
swapped the early and late derates in the SDC and read `slack_slow_ns = -0.0906`; it needs
flow_slack_slow met in the clean run, which the logic with ranges and the reworked alignment loop
misses (-0.379 ns), and it costs 23.6 CPU-minutes.
