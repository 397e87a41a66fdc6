# Logic in d_cosim

`rtl/naplock_cosim.sv` wraps `naplock_logic` for ngspice's d_cosim code model, which runs the
compiled Icarus design (`simulation="ivlng"`) in step with the analog solver. The wrapper has one
input vector and one output vector, a 1 ps timescale, and takes its configuration from
compile-time macros, so a bench compiles one vvp for each set of presets. d_cosim lists the bits
of a vector MSB first, so the first net in an instance's bracket is `din[5]` or `dout[31]`.

| din | signal |
|---|---|
| 5 | RST_N |
| 4 | CKR |
| 3 | DIV |
| 2 | S2 |
| 1 | S1 |
| 0 | S0 |

| dout | signal |
|---|---|
| 31 | INJ_EN |
| 30:26 | B4..B0 |
| 25:21 | NS4..NS0 |
| 20:6 | T14..T0 |
| 5:0 | L5..L0 |

| macro | default | sets |
|---|---|---|
| PRESET_BAND | 16 | `cfg_band` |
| PRESET_CODE | 512 | `cfg_code` |
| PRESET_NSEL | 16 | `cfg_nsel` |
| PRESET_INJ_EN | 1 | `cfg_inj_en` |
| PRESET_FTL_EN | 1 | `cfg_ftl_en` |
| PRESET_GAIN_SHIFT | 4 | `cfg_gain_shift` |
| PRESET_TARGET | 0 | `cfg_target` |
| PRESET_POLARITY | 1 | `cfg_polarity` |

For example, `iverilog -g2012 -DPRESET_CODE=300 -DPRESET_GAIN_SHIFT=12 -o RUN/naplock_cosim.vvp
-s naplock_cosim rtl/*.sv` builds the vvp for one run. The Icarus shim keeps each port in one 32-bit
word, and the 32 analog controls fill `dout` exactly. The code is therefore not on `dout`, and a
deck reads it back as 64 times the number of T bits set plus L.

## Bridges

`benches/behavioural/cosim.inc` holds the model cards and two subcircuits. Every delay and edge is
set, since XSPICE defaults to 1 ns.

| model | type | settings |
|---|---|---|
| naplock_vvp | d_cosim | `naplock_cosim.vvp`, output delay 10 ps |
| naplock_in | adc_bridge | threshold vdd/2, 1 ps delay |
| naplock_out | dac_bridge | 0 to vdd, 10 ps edges |

`naplock_logic_cosim` has the analog pins `VDD VSS RST_N CKR DIV S0 S1 S2 INJ_EN B0..B4 T0..T14
L0..L5 NS0..NS4` and contains only the bridges and the d_cosim instance. `naplock_logic_kit` has the
same pins and puts a kit `BUFx2_ASAP7_75t_R` on every control output and an `INVx1_ASAP7_75t_R` as
load on CKR, DIV and S0..S2, about the pin load of a flop. It is meant for transistor decks that
include the kit. A 12 ns check of `naplock_logic_kit` at tt (presets band 21, code 700, S held late)
showed the presets on the buffer outputs at 100 ps and the code at 703 after three late cycles, in
13 s of CPU time.

## Running a deck

The shim opens the vvp named in `sim_args` relative to ngspice's working folder. A deck with the
logic therefore runs from its run folder under /tmp, which holds `naplock_cosim.vvp`, and a
transistor deck also needs a copy of `benches/.spiceinit` there. `.include` paths resolve relative
to the including file, so the decks under `benches/` still find their blocks.

## Traps

- A missing or unreadable vvp does not stop ngspice. It prints `Unable to open input file` and
  `mismatched XSPICE/co-simulator input counts`, then waits forever. Scripts must run ngspice with
  a timeout and treat that warning as a failure.
- d_cosim holds every output low through the operating point and until its delay has passed after
  t = 0. The presets reach the analog pins about 20 ps into the transient, so an operating point
  sees band 0 and code 0.
- ngspice ignores case in net names, so a digital net must not share a name with an analog one
  (see the note on net names).
- An adc_bridge reports a crossing at the first time point after it. The sample taken at SMP can
  therefore be up to one time step late, which in the behavioural loop moved the settled phase by
  about 1.6 ps at 1 ps steps.
- With any XSPICE device in the deck ngspice sets trtol to 1 and prints `Reducing trtol to 1 for
  xspice 'A' devices`. `set xtrtol=7` before the run restores 7. We have not measured what that
  does to speed or accuracy.
- Kit cells need `.options abstol=1e-10`. With the default, a deck with a single
  `BUFx2_ASAP7_75t_R` stopped at the first time point (timestep too small at the gate node).
- `alterparam` with a negative value breaks the subcircuit call it expands into, so the
  behavioural deck passes only positive values.
