`timescale 1ps/1ps

// naplock_logic for ngspice's d_cosim, reset values from macros (-DPRESET_CTRL=3)

`ifndef PRESET_CTRL
`define PRESET_CTRL 16'h0001
`endif
`ifndef PRESET_NSEL
`define PRESET_NSEL 16'd16
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 16'h0050
`endif
`ifndef PRESET_CODE
`define PRESET_CODE 16'd512
`endif
`ifndef PRESET_FTL
`define PRESET_FTL 16'h3617
`endif
`ifndef PRESET_TRIM
`define PRESET_TRIM 16'h4420
`endif
`ifndef PRESET_WAIT
`define PRESET_WAIT 16'd120
`endif

// The Icarus shim moves each port as one 32-bit word, so the 45 output bits
// leave through two ports. d_cosim chains them in order, and the ngspice side
// sees one vector dout[44:0], MSB first.
module naplock_cosim (
  input  wire [5:0]   din,
  output wire [44:31] dout_high,
  output wire [30:0]  dout_low
);

  wire        lock;
  wire        inj_en;
  wire [4:0]  band;
  wire [2:0]  coarse_therm;
  wire [4:0]  nsel;
  wire [14:0] therm;
  wire [5:0]  lsb;
  wire [5:0]  sd;
  wire [2:0]  pw;

  naplock_logic #(
    .RESET_CTRL (16'(`PRESET_CTRL)),
    .RESET_NSEL (16'(`PRESET_NSEL)),
    .RESET_BAND (16'(`PRESET_BAND)),
    .RESET_CODE (16'(`PRESET_CODE)),
    .RESET_FTL  (16'(`PRESET_FTL)),
    .RESET_TRIM (16'(`PRESET_TRIM)),
    .RESET_WAIT (16'(`PRESET_WAIT))
  ) logic_core (
    .ckr       (din[4]),
    .rst_n     (din[5]),
    .div       (din[3]),
    .s         (din[2:0]),
    .reg_write (1'b0),
    .reg_addr  (4'd0),
    .reg_wdata (16'd0),
    .reg_rdata (),
    .band      (band),
    .coarse    (),
    .coarse_therm (coarse_therm),
    .therm     (therm),
    .lsb       (lsb),
    .inj_en    (inj_en),
    .sd        (sd),
    .pw        (pw),
    .nsel      (nsel),
    .lock      (lock),
    .lol       (),
    .cal_fail  (),
    .state     (),
    .code      ()
  );

  assign {dout_high, dout_low} = {lock, inj_en, band, coarse_therm, nsel, therm, lsb, sd, pw};

endmodule
