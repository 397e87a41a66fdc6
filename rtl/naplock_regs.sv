`timescale 1ps/1ps

// Register file on CKR. Addresses 0 to 9 are written and read back, 10 to 15
// are status. The restart bit in CTRL clears itself one cycle after a write.
module naplock_regs #(
  parameter logic [15:0] RESET_CTRL = 16'h0001,
  parameter logic [15:0] RESET_NSEL = 16'd16,
  parameter logic [15:0] RESET_BAND = 16'd16,
  parameter logic [15:0] RESET_CODE = 16'd512,
  parameter logic [15:0] RESET_FTL  = 16'h3617,
  parameter logic [15:0] RESET_TRIM = 16'h4420,
  parameter logic [15:0] RESET_WAIT = 16'd120,
  parameter logic [15:0] RESET_LOCK = 16'h3200,
  parameter logic [15:0] RESET_CAL  = 16'h5420,
  parameter logic [15:0] RESET_HOP  = 16'h0110
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // status
  input  logic [15:0] status,
  input  logic [15:0] calibrated,
  input  logic [15:0] landing_down,
  input  logic [15:0] landing_up,
  input  logic [15:0] live,
  input  logic [15:0] fine_error,

  // fields
  output logic [15:0] ctrl,
  output logic [15:0] nsel,
  output logic [15:0] band,
  output logic [15:0] code,
  output logic [15:0] ftl,
  output logic [15:0] trim,
  output logic [15:0] wait_cycles,
  output logic [15:0] lock,
  output logic [15:0] cal,
  output logic [15:0] hop
);

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_NSEL    = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_CODE    = 4'd3;
  localparam logic [3:0] ADDR_FTL     = 4'd4;
  localparam logic [3:0] ADDR_TRIM    = 4'd5;
  localparam logic [3:0] ADDR_WAIT    = 4'd6;
  localparam logic [3:0] ADDR_LOCK    = 4'd7;
  localparam logic [3:0] ADDR_CAL     = 4'd8;
  localparam logic [3:0] ADDR_HOP     = 4'd9;
  localparam logic [3:0] ADDR_STATUS  = 4'd10;
  localparam logic [3:0] ADDR_MEASURE = 4'd11;
  localparam logic [3:0] ADDR_DOWN    = 4'd12;
  localparam logic [3:0] ADDR_UP      = 4'd13;
  localparam logic [3:0] ADDR_LIVE    = 4'd14;
  localparam logic [3:0] ADDR_ERROR   = 4'd15;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      ctrl        <= RESET_CTRL & 16'hff7f;
      nsel        <= RESET_NSEL;
      band        <= RESET_BAND;
      code        <= RESET_CODE;
      ftl         <= RESET_FTL;
      trim        <= RESET_TRIM;
      wait_cycles <= RESET_WAIT;
      lock        <= RESET_LOCK;
      cal         <= RESET_CAL;
      hop         <= RESET_HOP;
    end else begin
      ctrl[7] <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL: ctrl        <= reg_wdata;
          ADDR_NSEL: nsel        <= reg_wdata;
          ADDR_BAND: band        <= reg_wdata;
          ADDR_CODE: code        <= reg_wdata;
          ADDR_FTL:  ftl         <= reg_wdata;
          ADDR_TRIM: trim        <= reg_wdata;
          ADDR_WAIT: wait_cycles <= reg_wdata;
          ADDR_LOCK: lock        <= reg_wdata;
          ADDR_CAL:  cal         <= reg_wdata;
          ADDR_HOP:  hop         <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = ctrl;
      ADDR_NSEL:    reg_rdata = nsel;
      ADDR_BAND:    reg_rdata = band;
      ADDR_CODE:    reg_rdata = code;
      ADDR_FTL:     reg_rdata = ftl;
      ADDR_TRIM:    reg_rdata = trim;
      ADDR_WAIT:    reg_rdata = wait_cycles;
      ADDR_LOCK:    reg_rdata = lock;
      ADDR_CAL:     reg_rdata = cal;
      ADDR_HOP:     reg_rdata = hop;
      ADDR_STATUS:  reg_rdata = status;
      ADDR_MEASURE: reg_rdata = calibrated;
      ADDR_DOWN:    reg_rdata = landing_down;
      ADDR_UP:      reg_rdata = landing_up;
      ADDR_LIVE:    reg_rdata = live;
      default:      reg_rdata = fine_error;
    endcase
  end

endmodule
