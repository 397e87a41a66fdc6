# Logic in d_cosim

`rtl/naplock_cosim.sv` wraps `naplock_logic` for ngspice's d_cosim code model, which runs the
compiled Icarus design (`simulation="ivlng"`) in step with the analog solver. The register port is
tied off, and the register reset values come from compile-time macros, so a bench compiles one vvp
for each set of presets. d_cosim lists the bits of a vector MSB first.

| din | signal |
|---|---|
| 5 | RST_N |
| 4 | CKR |
| 3 | DIV |
| 2:0 | S2..S0 |

The Icarus shim keeps each port in one 32-bit word, so the 38 outputs leave through
`dout_high[37:31]` and `dout_low[30:0]`, which ngspice sees as one vector (see
`rtl-cosim-port-width.md`).

| dout | signal |
|---|---|
| 37 | LOCK |
| 36 | INJ_EN |
| 35:31 | B4..B0 |
| 30:26 | NS4..NS0 |
| 25:11 | T14..T0 |
| 10:5 | L5..L0 |
| 4:3 | SD1..SD0 |
| 2:0 | PW2..PW0 |

| macro | register |
|---|---|
| PRESET_CTRL | CTRL (3 starts from BAND and CODE with injection on, skipping calibration) |
| PRESET_NSEL | NSEL |
| PRESET_BAND | BAND |
| PRESET_CODE | CODE |
| PRESET_FTL | FTL (tracking shift, acquisition step, polarity, target boundary) |
| PRESET_TRIM | TRIM (SD, PW and its override) |
| PRESET_WAIT | WAIT |

For example, `iverilog -g2012 -DPRESET_CTRL=3 -DPRESET_CODE=300 -o RUN/naplock_cosim.vvp -s
naplock_cosim rtl/*.sv` builds the vvp for one run. The code is not on `dout`, so a deck reads it
back as 64 times the number of T bits set plus L.

## Bridges

`benches/cosim.inc` holds the model cards and the subcircuit `naplock_logic_cosim`, with the
analog pins `VDD VSS RST_N CKR DIV S0 S1 S2 INJ_EN SD0 SD1 PW0 PW1 PW2 B0..B4 T0..T14 L0..L5
NS0..NS4 LOCK`. Every delay and edge is set, since XSPICE defaults to 1 ns.

| model | type | settings |
|---|---|---|
| naplock_vvp | d_cosim | `naplock_cosim.vvp`, output delay 10 ps |
| naplock_in | adc_bridge | threshold vdd/2, 1 ps delay |
| naplock_out | dac_bridge | 0 to vdd, 10 ps edges |

The loop deck `benches/loop.sp` puts a kit `BUFx2_ASAP7_75t_R` on every control output and an
`INVx1_ASAP7_75t_R` as load on CKR, DIV and S0..S2, about the pin load of a flop.

## Hazards

- A missing vvp leaves ngspice waiting for ever, so the bench compiles the logic first and never
  starts ngspice without it.
- The adc_bridge samples at the analog time points, so an input edge can be up to one time step
  late.
