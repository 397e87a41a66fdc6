`timescale 1ps/1ps

// Signed division rounded to nearest, one quotient bit a CKR cycle. The
// calibration needs one for each band it measures and overlaps all but the
// last with the next measurement, so a shift-and-subtract loop costs little
// time and no multiplier. A quotient beyond 16 bits saturates.
module naplock_divider (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [23:0] numerator,
  input  logic signed [15:0] denominator,
  output logic               busy,
  output logic               done,
  output logic               by_zero,
  output logic signed [15:0] quotient
);

  logic [23:0] dividend;
  logic [15:0] divisor;
  logic [16:0] remainder;
  logic [23:0] result;
  logic [4:0]  bit_index;
  logic        negative;

  logic [23:0] numerator_size;
  logic [15:0] denominator_size;
  logic [16:0] shifted;

  assign numerator_size   = numerator[23] ? 24'(-numerator) : 24'(numerator);
  assign denominator_size = denominator[15] ? 16'(-denominator) : 16'(denominator);
  assign shifted          = {remainder[15:0], dividend[bit_index]};

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      by_zero   <= 1'b0;
      dividend  <= '0;
      divisor   <= '0;
      remainder <= '0;
      result    <= '0;
      bit_index <= '0;
      negative  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= denominator != 0;
        done      <= denominator == 0;
        by_zero   <= denominator == 0;
        dividend  <= numerator_size + 24'(denominator_size >> 1);
        divisor   <= denominator_size;
        remainder <= '0;
        result    <= '0;
        bit_index <= 5'd23;
        negative  <= numerator[23] ^ denominator[15];
      end else if (busy) begin
        if (shifted >= {1'b0, divisor}) begin
          remainder <= shifted - {1'b0, divisor};
          result[bit_index] <= 1'b1;
        end else begin
          remainder <= shifted;
        end
        if (bit_index == 5'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          bit_index <= bit_index - 1'b1;
        end
      end
    end
  end

  // sign and saturation, read once done is high
  logic [23:0] settled;

  always_comb begin
    if (result > 24'd32767)
      settled = negative ? 24'hff8000 : 24'h007fff;
    else
      settled = negative ? 24'(-result) : result;
  end

  assign quotient = settled[15:0];

endmodule
