`timescale 1ps/1ps

// naplock_logic for the loop bench's d_cosim: reset values from macros as in
// naplock_cosim, and register writes at fixed CKR cycles from loop_schedule.svh
// (compiled with -I on the run folder).

`ifndef PRESET_CTRL
`define PRESET_CTRL 16'h0001
`endif
`ifndef PRESET_NSEL
`define PRESET_NSEL 16'd16
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 16'd16
`endif
`ifndef PRESET_CODE
`define PRESET_CODE 16'd512
`endif
`ifndef PRESET_FTL
`define PRESET_FTL 16'h0017
`endif
`ifndef PRESET_TRIM
`define PRESET_TRIM 16'h4108
`endif
`ifndef PRESET_WAIT
`define PRESET_WAIT 16'd200
`endif

// One line of the schedule. Cycle c counts CKR's rising edges since reset, so
// the write lands on edge c + 1, the one that follows REF edge c of the bench.
`define LOOP_WRITE(at, address, value) \
  at: begin reg_write = 1'b1; reg_addr = 4'(address); reg_wdata = 16'(value); end

// Outputs leave through two ports as in naplock_cosim, dout[41:0] on the
// ngspice side.
module loop_cosim (
  input  wire [5:0]   din,
  output wire [41:31] dout_high,
  output wire [30:0]  dout_low
);

  wire        lock;
  wire        inj_en;
  wire [4:0]  band;
  wire [4:0]  nsel;
  wire [14:0] therm;
  wire [5:0]  lsb;
  wire [5:0]  sd;
  wire [2:0]  pw;

  reg  [15:0] cycle;
  reg         reg_write;
  reg  [3:0]  reg_addr;
  reg  [15:0] reg_wdata;

  always @(posedge din[4] or negedge din[5]) begin
    if (!din[5])
      cycle <= 16'd0;
    else if (cycle != 16'hffff)
      cycle <= cycle + 16'd1;
  end

  always @(*) begin
    reg_write = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 16'd0;
    case (cycle)
`include "loop_schedule.svh"
      default: ;
    endcase
  end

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
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (),
    .band      (band),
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

  assign {dout_high, dout_low} = {lock, inj_en, band, nsel, therm, lsb, sd, pw};

endmodule
