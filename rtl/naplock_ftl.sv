`timescale 1ps/1ps

// Frequency-tracking integrator for the ring's DAC. Each enabled CKR cycle
// adds 1 << gain_shift (in units of 2^-FRAC_BITS code) when the ring is late
// and subtracts it when early, with the sign flipped when polarity is low, and
// the sum saturates at codes 0 and 1023. The top 10 bits go to the DAC as a
// thermometer of the 4 MSBs and 6 binary LSBs.
module naplock_ftl #(
  parameter int FRAC_BITS = 12
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        early,
  input  logic        late,
  input  logic        polarity,
  input  logic [3:0]  gain_shift,
  input  logic        load,
  input  logic [9:0]  load_code,
  output logic [9:0]  code,
  output logic [14:0] t,
  output logic [5:0]  l
);

  localparam int ACC_BITS = 10 + FRAC_BITS;
  localparam logic [ACC_BITS+1:0] ACC_MAX = {2'b00, {ACC_BITS{1'b1}}};

  logic [ACC_BITS-1:0] acc;
  logic [ACC_BITS-1:0] acc_next;
  logic [ACC_BITS-1:0] acc_loaded;
  logic [ACC_BITS+1:0] step;
  logic [ACC_BITS+1:0] sum;
  logic                underflow;
  logic [ACC_BITS-1:0] sum_low;
  logic [3:0]          code_msb;
  logic                primed;
  logic                raise;
  logic                move;

  // direction
  assign raise = polarity ? late : early;
  assign move  = enable && (early ^ late);

  // step and saturating sum, two guard bits above the accumulator
  assign step = {{(ACC_BITS+1){1'b0}}, 1'b1} << gain_shift;
  assign sum  = raise ? {2'b00, acc} + step : {2'b00, acc} - step;
  assign underflow = sum[ACC_BITS+1];
  assign sum_low   = sum[ACC_BITS-1:0];

  // Loads land in the middle of the code's LSB so that the first small steps
  // either way do not flip the code at once.
  assign acc_loaded = {load_code, 1'b1, {(FRAC_BITS-1){1'b0}}};

  always_comb begin
    if (load || !primed)
      acc_next = acc_loaded;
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
    if (!rst_n) begin
      acc    <= '0;
      primed <= 1'b0;
    end else begin
      acc    <= acc_next;
      primed <= 1'b1;
    end
  end

  // Until the first CKR edge after reset the preset passes straight to the
  // DAC, so the ring sees the preset code from reset on.
  assign code = primed ? acc[ACC_BITS-1 -: 10] : load_code;

  // DAC decode
  assign code_msb = code[9:6];

  always_comb begin
    for (int i = 0; i < 15; i++)
      t[i] = int'(code_msb) > i;
  end

  assign l = code[5:0];

endmodule
