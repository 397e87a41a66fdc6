`timescale 1ps/1ps

// Compiled after rtl/naplock_cosim.sv, so the PRESET macros are those of the
// run. Without macros, the wrapper must give the logic its own defaults.
module naplock_cosim_tb;

  `include "naplock_check.svh"

  logic        rst_n;
  logic        ckr = 1'b0;
  logic        div = 1'b0;
  logic [2:0]  s = 3'b000;
  logic [41:0] dout;

  naplock_cosim dut (.din({rst_n, ckr, div, s}), .dout_high(dout[41:31]), .dout_low(dout[30:0]));

  // the logic with no parameters given, for its defaults
  logic [15:0] unused_rdata;
  logic [4:0]  unused_band;
  logic [14:0] unused_therm;
  logic [5:0]  unused_lsb;
  logic [5:0]  unused_sd;
  logic [2:0]  unused_pw;
  logic [4:0]  unused_nsel;
  logic [3:0]  unused_state;
  logic [9:0]  unused_code;
  logic        unused_inj_en;
  logic        unused_lock;
  logic        unused_lol;
  logic        unused_cal_fail;

  naplock_logic reference (
    .ckr(1'b0), .rst_n(1'b0), .div(1'b0), .s(3'b000), .reg_write(1'b0), .reg_addr(4'd0),
    .reg_wdata(16'd0), .reg_rdata(unused_rdata), .band(unused_band), .therm(unused_therm),
    .lsb(unused_lsb), .inj_en(unused_inj_en), .sd(unused_sd), .pw(unused_pw), .nsel(unused_nsel),
    .lock(unused_lock), .lol(unused_lol), .cal_fail(unused_cal_fail), .state(unused_state),
    .code(unused_code)
  );

  always #1250 ckr = ~ckr;

  localparam logic [15:0] CTRL = `PRESET_CTRL;
  localparam logic [15:0] NSEL = `PRESET_NSEL;
  localparam logic [15:0] BAND = `PRESET_BAND;
  localparam logic [15:0] CODE = `PRESET_CODE;
  localparam logic [15:0] FTL  = `PRESET_FTL;
  localparam logic [15:0] TRIM = `PRESET_TRIM;

  task automatic check_fields(input logic [9:0] code, input logic injection, input string when);
    logic [2:0] pw_expected;

    case (NSEL[4:0])
      5'd14:         pw_expected = 3'd4;
      5'd15, 5'd16:  pw_expected = 3'd3;
      5'd17, 5'd18:  pw_expected = 3'd2;
      default:       pw_expected = 3'd4;
    endcase
    if (TRIM[7]) pw_expected = TRIM[6:4];
    check((^dout) !== 1'bx, $sformatf("dout known %s: %b", when, dout));
    check(dout[41] === 1'b0, $sformatf("LOCK in dout[41] low %s", when));
    check(dout[40] === injection, $sformatf("INJ_EN in dout[40] %s", when));
    check(dout[39:35] === BAND[4:0], $sformatf("B in dout[39:35] %s: %b", when, dout[39:35]));
    check(dout[34:30] === NSEL[4:0], $sformatf("NS in dout[34:30] %s: %b", when, dout[34:30]));
    check(dout[29:15] === thermometer(code), $sformatf("T in dout[29:15] %s: %b", when, dout[29:15]));
    check(dout[14:9] === code[5:0], $sformatf("L in dout[14:9] %s: %b", when, dout[14:9]));
    check(dout[8:3] === {TRIM[3:0], 2'b00}, $sformatf("SD in dout[8:3] %s: %b", when, dout[8:3]));
    check(dout[2:0] === pw_expected, $sformatf("PW in dout[2:0] %s: %b", when, dout[2:0]));
  endtask

  initial begin
    int step;
    int boundary;
    int raising;

`ifndef PRESETS_GIVEN
    check(dut.logic_core.RESET_CTRL === reference.RESET_CTRL && dut.logic_core.RESET_NSEL === reference.RESET_NSEL
          && dut.logic_core.RESET_BAND === reference.RESET_BAND && dut.logic_core.RESET_CODE === reference.RESET_CODE
          && dut.logic_core.RESET_FTL === reference.RESET_FTL && dut.logic_core.RESET_TRIM === reference.RESET_TRIM
          && dut.logic_core.RESET_WAIT === reference.RESET_WAIT,
          "the wrapper's default macros are the logic's defaults");
`endif

    rst_n = 1'b0;
    #1 check_fields(CODE[9:0], 1'b0, "in reset");
    repeat (2) @(posedge ckr);
    @(negedge ckr);
    rst_n = 1'b1;
    #1 check_fields(CODE[9:0], 1'b0, "after reset");

    if (CTRL[1:0] == 2'b11) begin
      // Skip_cal: injection on and the acquisition gear from the presets. The
      // class that raises the code is early (on the target boundary) for
      // polarity 0 and late (the class before it) for polarity 1.
      step = (FTL[7:4] == 4'd0) ? 1 : int'(FTL[7:4]);
      boundary = (FTL[10:9] == 2'd3) ? 0 : int'(FTL[10:9]);
      raising = FTL[8] ? (boundary + 2) % 3 : boundary;
      // the loop leaves reset two edges after the pin does
      repeat (3) @(negedge ckr);
      s = sextant_code(raising);
      repeat (6) @(posedge ckr);
      @(negedge ckr);
      s = sextant_code(raising + 3);
      repeat (4) @(posedge ckr);
      @(negedge ckr);
      s = sextant_code((boundary + 1) % 3);
      repeat (3) @(posedge ckr);
      #100 check_fields(10'(int'(CODE[9:0]) + 10 * step), 1'b1, "after ten cycles that raise the code");
    end

    report("naplock_cosim_tb");
  end

endmodule
