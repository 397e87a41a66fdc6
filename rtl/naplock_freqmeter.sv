`timescale 1ps/1ps

// Frequency of the free-running ring over a window of CKR cycles. The summed
// sextant advance gives the ring's phase to a sixth of a period modulo one
// period a cycle, and the DIV count picks the whole number of periods. Over
// 64 cycles the error is in sextants against 6 x 64 x N, 1/(384 N) a unit.
module naplock_freqmeter (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic              start,
  input  logic [7:0]        cycles,
  input  logic [9:0]        div_count,
  input  logic [2:0]        sextant,
  input  logic              sextant_valid,
  input  logic [4:0]        nsel,
  output logic              busy,
  output logic              done,
  output logic [9:0]        count,
  output logic signed [15:0] error
);

  logic [7:0]         remaining;
  logic [9:0]         count_start;
  logic [2:0]         previous;
  logic signed [4:0]  expected;
  logic signed [11:0] phase_sum;
  logic               finishing;

  logic [2:0]         raw_advance;
  logic [4:0]         offset_mod;
  logic signed [4:0]  turn;
  logic signed [4:0]  advance;
  logic [2:0]         previous_next;

  logic [9:0]         count_next;
  logic signed [19:0] partial;
  logic signed [19:0] partial_q;
  logic signed [19:0] coarse;
  logic [10:0]        coarse_128;
  logic [10:0]        periods;
  logic signed [19:0] fine;

  // Advance since the last sample, unwrapped into the six sextants around the
  // last advance. An invalid sample repeats the last advance.
  always_comb begin
    logic signed [6:0] offset;
    logic signed [6:0] moved;

    raw_advance = (sextant >= previous) ? sextant - previous : sextant + 3'd6 - previous;
    offset      = 7'sd18 + $signed({4'd0, raw_advance}) - 7'(expected);
    offset_mod  = 5'(offset % 7'sd6);
    turn        = (offset_mod >= 5'd3) ? $signed(offset_mod) - 5'sd6 : $signed(offset_mod);
    moved       = 7'sd18 + $signed({4'd0, previous}) + 7'(expected);
    if (sextant_valid) begin
      advance       = expected + turn;
      previous_next = sextant;
    end else begin
      advance       = expected;
      previous_next = 3'(moved % 7'sd6);
    end
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      finishing   <= 1'b0;
      done        <= 1'b0;
      remaining   <= '0;
      count_start <= '0;
      previous    <= '0;
      expected    <= '0;
      phase_sum   <= '0;
      count       <= '0;
      partial_q   <= '0;
      error       <= '0;
    end else begin
      done      <= 1'b0;
      finishing <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        remaining   <= (cycles == 8'd0) ? 8'd1 : cycles;
        count_start <= div_count;
        previous    <= sextant_valid ? sextant : 3'd0;
        expected    <= '0;
        phase_sum   <= '0;
      end else if (busy) begin
        phase_sum <= phase_sum + 12'(advance);
        expected  <= advance;
        previous  <= previous_next;
        remaining <= remaining - 1'b1;
        if (remaining == 8'd1) begin
          busy      <= 1'b0;
          finishing <= 1'b1;
          count     <= count_next;
          partial_q <= partial;
        end
      end else if (finishing) begin
        done  <= 1'b1;
        error <= (fine > 20'sd32767) ? 16'sd32767 : (fine < -20'sd32768) ? -16'sd32768 : 16'(fine);
      end
    end
  end

  // The whole number of periods a cycle that fits the DIV count best:
  // periods = floor((6 N C - sum + 192) / 384), the division by 3 as a
  // multiplication that is exact below 2048. The whole chain in one cycle
  // misses 400 MHz at the slow corner by about 1.1 ns, so the product is
  // registered on the window's last cycle without that cycle's advance, which
  // is still in expected on the next.
  assign count_next = div_count - count_start;
  assign partial    = 20'sd6 * $signed({15'd0, nsel}) * $signed({10'd0, count_next})
                      - 20'(phase_sum) + 20'sd192;
  assign coarse     = partial_q - 20'(expected);
  assign coarse_128 = (coarse < 0) ? 11'd0 : 11'(coarse >>> 7);
  assign periods    = 11'((22'(coarse_128) * 22'd683) >> 11);
  assign fine       = 20'(phase_sum) + 20'sd384 * $signed({9'd0, periods})
                      - 20'sd384 * $signed({15'd0, nsel});

endmodule
