# Loop logic

The logic runs on CKR (400 MHz) with an asynchronous active-low reset. In this first cut it decodes
the three tap samples into early or late and integrates that into the DAC code. Band, divide ratio
and injection enable pass straight from configuration inputs to the analog blocks. It is written as
three modules: `naplock_sextant` (decoder), `naplock_ftl` (integrator) and `naplock_logic` (top).

## Sextant decoding

The bbpd samples S0 = P1>N1, S1 = P2>N2 and S2 = P3>N3 at the injection instant. Sextant k means
that P1 last crossed upward between kT/6 and (k+1)T/6 before the sample.

| sextant | S0 | S1 | S2 | class |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | 0 |
| 1 | 1 | 0 | 0 | 1 |
| 2 | 1 | 0 | 1 | 2 |
| 3 | 0 | 0 | 1 | 0 |
| 4 | 0 | 1 | 1 | 1 |
| 5 | 0 | 1 | 0 | 2 |

Codes 000 and 111 are invalid and give neither early nor late. The two lock states are half a
period apart, and inverting all three samples moves the sextant by three, so we judge the class
(sextant modulo 3) only. With target boundary `cfg_target`, a sample in class `target` is early
and one in class `target-1` is late. The third class is a dead zone. For example, target 0 puts
the boundary on P1's rising crossing in state A and on N1's in state B. A sample in sextant 0 or 3
then means the crossing came before the injection (early), and sextant 5 or 2 means late. Target 3
is the same boundary as target 0.

The samples are registered on CKR's rising edge, half a cycle after the bbpd retimes them on the
falling edge. The integrator acts on the next rising edge, so the DAC moves two CKR cycles after
the injection that was sampled.

## FTL integrator

The accumulator holds 22 bits, the 10-bit code above 12 fractional bits. Each CKR cycle with
`cfg_ftl_en` high and exactly one of early and late, it moves by 2^gain_shift / 4096 code. Gain
shift 12 is one code a cycle (400 codes per microsecond), gain shift 4 is 1/256 code a cycle. With
`cfg_polarity` high, late raises the code, which suits a ring that runs faster with more DAC current.
Polarity low reverses it. The sum saturates at codes 0 and 1023.

`cfg_code_load` loads `cfg_code` on the next CKR edge, with the fraction set to half an LSB so that
the first small steps do not flip the code. After reset the integrator loads the preset on its
first CKR edge, and until then `code` shows `cfg_code` directly, so the DAC sees the preset from
reset on. The DAC gets `T[i] = code[9:6] > i` for i = 0..14 and `L = code[5:0]`.

## Ports of naplock_logic

| port | dir | bits | use |
|---|---|---|---|
| ckr | in | 1 | logic clock |
| rst_n | in | 1 | asynchronous reset, active low |
| s | in | 3 | {S2, S1, S0} from the bbpd |
| div | in | 1 | divided ring clock, for the band search and lock detection |
| cfg_band | in | 5 | band code |
| cfg_code | in | 10 | DAC preset |
| cfg_code_load | in | 1 | load `cfg_code` into the integrator |
| cfg_nsel | in | 5 | divide ratio N, binary |
| cfg_inj_en | in | 1 | injection enable |
| cfg_ftl_en | in | 1 | integrator enable |
| cfg_gain_shift | in | 4 | integrator step, 2^gain_shift / 4096 code |
| cfg_target | in | 2 | target boundary |
| cfg_polarity | in | 1 | high: late raises the code |
| b | out | 5 | B4..B0 |
| t | out | 15 | T14..T0 |
| l | out | 6 | L5..L0 |
| inj_en | out | 1 | INJ_EN |
| ns | out | 5 | NS4..NS0 |
| code | out | 10 | integrator code |
| sextant, sextant_valid | out | 3, 1 | decoded sample |
| early, late | out | 1, 1 | decoder result |

Every output is known from reset on: `b`, `ns` and `inj_en` follow the configuration, `code`, `t`
and `l` show the preset, and the registered samples reset to the invalid code 000, so early and
late are low. Yosys (`read_slang`, generic `synth`) maps the three modules to 26 flops and about
300 gates.

## What comes next

The next stage adds the start-up sequencer, the band search (DIV counted against CKR with
injection off, through a Gray-coded DIV-domain counter sampled by two flops), the fine frequency
measurement from the sextant advance, lock and loss-of-lock detection, and the register block.
They attach at the `cfg_*` inputs, `cfg_code_load`, `div` and the sextant outputs.

## Unit tests

`tests/rtl/run.sh` compiles with `iverilog -g2012` and runs two testbenches, and exits non-zero
when either reports failures.

| testbench | checks |
|---|---|
| `naplock_logic_tb` | no x or z on any output at time zero, in reset, after release and after a second reset; preset on the DAC from reset on; all 8 codes for all 4 target values; both lock states read alike; early and late for target 0; steps of 1, 1/4 and 8 codes a cycle in both directions and both polarities; holding when disabled, in the dead class and on invalid codes; saturation at 0 and 1023 with the smallest and largest step, and leaving the rail again; T and L for all 1024 codes |
| `naplock_cosim_tb` | the packing of `dout` with unusual presets (band 21, code 700, N = 18), and ten late cycles raising the code by ten |

Both print `failures = 0` on the current RTL. The known-output check uses a reduction XOR, because
Icarus 13 returns a wrong value for `!$isunknown(...)` passed as a task argument.
