`timescale 1ps/1ps

// naplock_logic for ngspice's d_cosim, with one input and one output vector.
// Presets are compile-time macros, e.g. iverilog -DPRESET_CODE=300.

`ifndef PRESET_BAND
`define PRESET_BAND 16
`endif
`ifndef PRESET_CODE
`define PRESET_CODE 512
`endif
`ifndef PRESET_NSEL
`define PRESET_NSEL 16
`endif
`ifndef PRESET_INJ_EN
`define PRESET_INJ_EN 1
`endif
`ifndef PRESET_FTL_EN
`define PRESET_FTL_EN 1
`endif
`ifndef PRESET_GAIN_SHIFT
`define PRESET_GAIN_SHIFT 4
`endif
`ifndef PRESET_TARGET
`define PRESET_TARGET 0
`endif
`ifndef PRESET_POLARITY
`define PRESET_POLARITY 1
`endif

module naplock_cosim (
  input  wire [5:0]  din,
  output wire [31:0] dout
);

  wire [4:0]  b;
  wire [14:0] t;
  wire [5:0]  l;
  wire        inj_en;
  wire [4:0]  ns;

  naplock_logic logic_core (
    .ckr            (din[4]),
    .rst_n          (din[5]),
    .s              (din[2:0]),
    .div            (din[3]),
    .cfg_band       (5'(`PRESET_BAND)),
    .cfg_code       (10'(`PRESET_CODE)),
    .cfg_code_load  (1'b0),
    .cfg_nsel       (5'(`PRESET_NSEL)),
    .cfg_inj_en     (1'(`PRESET_INJ_EN)),
    .cfg_ftl_en     (1'(`PRESET_FTL_EN)),
    .cfg_gain_shift (4'(`PRESET_GAIN_SHIFT)),
    .cfg_target     (2'(`PRESET_TARGET)),
    .cfg_polarity   (1'(`PRESET_POLARITY)),
    .b              (b),
    .t              (t),
    .l              (l),
    .inj_en         (inj_en),
    .ns             (ns),
    .code           (),
    .sextant        (),
    .sextant_valid  (),
    .early          (),
    .late           ()
  );

  // d_cosim lists the MSB first
  assign dout = {inj_en, b, ns, t, l};

endmodule
