`timescale 1ps/1ps

// Frequency-tracking integrator for the ring's DAC. The accumulator holds the
// 10-bit code above FRAC_BITS of fraction. The acquisition gear moves whole
// codes a cycle, the tracking gear 2^track_shift / 2^FRAC_BITS code a cycle,
// and a load (calibration, band hop, override) replaces the code at once.
module naplock_ftl #(
  parameter int         FRAC_BITS  = 12,
  parameter logic [9:0] RESET_CODE = 10'd512
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        acquire,
  input  logic        track,
  input  logic        early,
  input  logic        late,
  input  logic        polarity,
  input  logic [3:0]  acquire_step,
  input  logic [3:0]  track_shift,
  input  logic        load,
  input  logic [9:0]  load_code,
  output logic [9:0]  code,
  output logic [14:0] therm,
  output logic [5:0]  lsb
);

  localparam int ACC_BITS = 10 + FRAC_BITS;
  localparam logic [ACC_BITS+1:0] ACC_MAX = {2'b00, {ACC_BITS{1'b1}}};

  logic [ACC_BITS-1:0] acc;
  logic [ACC_BITS-1:0] acc_next;
  logic [ACC_BITS+1:0] step;
  logic [ACC_BITS+1:0] sum;
  logic                underflow;
  logic [ACC_BITS-1:0] sum_low;
  logic [3:0]          code_msb;
  logic                raise;
  logic                move;

  // Polarity high: late raises the code (a ring that speeds up with code).
  // Polarity low: early raises it, for the transistor ring, which slows down.
  assign raise = polarity ? late : early;
  assign move  = (acquire || track) && (early ^ late);

  // the acquisition gear never moves less than one code a cycle
  always_comb begin
    if (acquire)
      step = {{(ACC_BITS-2){1'b0}}, (acquire_step == 4'd0) ? 4'd1 : acquire_step} << FRAC_BITS;
    else
      step = {{(ACC_BITS+1){1'b0}}, 1'b1} << track_shift;
  end

  // two guard bits catch the wrap at either rail
  assign sum       = raise ? {2'b00, acc} + step : {2'b00, acc} - step;
  assign underflow = sum[ACC_BITS+1];
  assign sum_low   = sum[ACC_BITS-1:0];

  // Loads land in the middle of the code's LSB so that the first small steps
  // either way do not flip the code at once.
  always_comb begin
    if (load)
      acc_next = {load_code, 1'b1, {(FRAC_BITS-1){1'b0}}};
    else if (!move)
      acc_next = acc;
    else if (underflow)
      acc_next = '0;
    else if (sum > ACC_MAX)
      acc_next = {ACC_BITS{1'b1}};
    else
      acc_next = sum_low;
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      acc <= {RESET_CODE, 1'b1, {(FRAC_BITS-1){1'b0}}};
    else
      acc <= acc_next;
  end

  assign code = acc[ACC_BITS-1 -: 10];

  // DAC decode
  assign code_msb = code[9:6];

  always_comb begin
    for (int i = 0; i < 15; i++)
      therm[i] = int'(code_msb) > i;
  end

  assign lsb = code[5:0];

endmodule
