`timescale 1ps/1ps

// Lock and loss-of-lock. Over a window of at least 6N CKR cycles the DIV count
// must match the window within one, early and late must both be common, and
// the raw sextant must stay within two neighbouring sextants, and a slip of
// any speed raises lol. After a REF pause, lock returns once the raw sextant
// has held on the target boundary for 8 cycles, and the count restarts then.
module naplock_lockdetect (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       relock,
  input  logic       restart,
  input  logic [9:0] div_count,
  input  logic       early,
  input  logic       late,
  input  logic [2:0] sextant,
  input  logic       sextant_valid,
  input  logic [4:0] nsel,
  input  logic [7:0] window_setting,
  input  logic [3:0] lol_setting,
  input  logic [2:0] balance_shift,
  input  logic       ref_missing,
  output logic       lock,
  output logic       locked,
  output logic       lol,
  output logic       relocked
);

  localparam int HOLD_CYCLES = 8;
  localparam logic [1:0] VERDICT_DELAY = 2'd3;

  logic [7:0] window;
  logic [7:0] window_minimum;
  logic [3:0] lol_threshold;
  logic [7:0] elapsed;
  logic [9:0] count_start;
  logic [7:0] early_count;
  logic [7:0] late_count;
  logic       counting;
  logic       waiting;
  logic       lock_held;
  logic [1:0] verdict_delay;
  logic       verdict_good;
  logic       verdict_off;
  logic       verdict_lol;
  logic       verdict_slip;
  logic       probation;
  logic signed [3:0] run_sum;
  logic [1:0] run_length;
  logic [5:0] visited;
  logic       verdict_wide;
  logic [8:0] unjudged;

  logic [9:0]        count;
  logic signed [10:0] difference;
  logic [9:0]        mismatch;
  logic [7:0]        balance_floor;
  logic              matched;
  logic              balanced;
  logic              window_end;
  logic signed [3:0] difference_small;
  logic signed [4:0] run_sum_next;
  logic [1:0]        run_length_next;
  logic              slipped;
  logic              good;
  logic [5:0]        sample_sextant;
  logic [5:0]        visited_next;
  logic              held_still;
  logic              wandered;
  logic [4:0]        n_floor;

  logic [HOLD_CYCLES-1:0] held_valid;
  logic [HOLD_CYCLES-1:0] held_early;
  logic [HOLD_CYCLES-1:0] held_late;
  logic [5:0]             held_sextants [HOLD_CYCLES];
  logic [5:0]             occupied;
  logic                   adjacent;
  logic                   hold_met;

  // window of at least 6N, LOL threshold of at least 2
  assign n_floor        = (nsel < 5'd14) ? 5'd14 : nsel;
  assign window_minimum = 8'(6 * int'(n_floor));
  assign window         = (window_setting < window_minimum) ? window_minimum : window_setting;
  assign lol_threshold  = (lol_setting < 4'd2) ? 4'd2 : lol_setting;

  // window figures
  assign count         = div_count - count_start;
  assign difference    = $signed({1'b0, count}) - $signed({3'b000, window});
  assign mismatch      = difference[10] ? 10'(-difference) : 10'(difference);
  assign balance_floor = window >> balance_shift;
  assign matched       = mismatch <= 10'd1;
  assign balanced      = early_count >= balance_floor && late_count >= balance_floor;
  assign window_end    = counting && elapsed == window;

  // the run of matched windows, its summed mismatch and its length
  assign difference_small = (difference > 11'sd3) ? 4'sd3 : (difference < -11'sd3) ? -4'sd3 : 4'(difference);
  assign run_sum_next     = matched ? 5'(run_sum) + 5'(difference_small) : 5'sd0;
  assign run_length_next  = !matched ? 2'd0 : (run_length == 2'd2) ? 2'd2 : run_length + 1'b1;
  assign slipped          = run_sum_next >= 5'sd2 || run_sum_next <= -5'sd2;
  assign good             = matched && balanced && held_still && !slipped
                            && (!probation || run_length_next == 2'd2);

  // sextants visited in the window
  assign sample_sextant = sextant_valid ? 6'b000001 << sextant : 6'd0;
  assign visited_next   = visited | sample_sextant;
  assign held_still     = within_pair(visited);

  // Out of lock, a window whose sextant has already wandered cannot pass, so
  // it starts again at once. A pull-in at the start of ACQUIRE then costs the
  // few cycles it lasts rather than a whole window. A ring that wanders for
  // two whole windows without one ending raises LOL, as a miscount would.
  assign wandered = counting && !waiting && !window_end && !lock_held && !within_pair(visited_next);

  // one-hot sextants that all fall within two neighbours
  function automatic logic within_pair(input logic [5:0] sextants);
    within_pair = 1'b0;
    for (int k = 0; k < 6; k++) begin
      logic [5:0] pair;
      pair = 6'b000001 << k | 6'b000001 << ((k + 1) % 6);
      if ((sextants & ~pair) == 6'd0)
        within_pair = 1'b1;
    end
  endfunction

  // last eight samples, one-hot, for the relock check
  always_comb begin
    occupied = '0;
    for (int i = 0; i < HOLD_CYCLES; i++)
      occupied |= held_sextants[i];
  end

  assign adjacent = within_pair(occupied);

  // Every sample must sit on the target boundary, but early and late need not
  // both appear: the code held through the pause can leave the ring a fraction
  // of a picosecond to one side, and a sample on the other side may then take
  // hundreds of cycles. The balance is left to the count window that follows.
  // A ring at (N + 1/2) x REF moves three sextants a cycle and never passes.
  assign hold_met = &held_valid && adjacent && &(held_early | held_late);

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      counting      <= 1'b0;
      waiting       <= 1'b0;
      elapsed       <= '0;
      count_start   <= '0;
      early_count   <= '0;
      late_count    <= '0;
      lock_held     <= 1'b0;
      lol           <= 1'b0;
      relocked      <= 1'b0;
      verdict_delay <= '0;
      verdict_good  <= 1'b0;
      verdict_off   <= 1'b0;
      verdict_lol   <= 1'b0;
      verdict_slip  <= 1'b0;
      verdict_wide  <= 1'b0;
      unjudged      <= '0;
      visited       <= '0;
      probation     <= 1'b0;
      run_sum       <= '0;
      run_length    <= '0;
      held_valid    <= '0;
      held_early    <= '0;
      held_late     <= '0;
      for (int i = 0; i < HOLD_CYCLES; i++)
        held_sextants[i] <= '0;
    end else begin
      relocked <= 1'b0;

      held_valid <= {held_valid[HOLD_CYCLES-2:0], sextant_valid};
      held_early <= {held_early[HOLD_CYCLES-2:0], early};
      held_late  <= {held_late[HOLD_CYCLES-2:0], late};
      held_sextants[0] <= sample_sextant;
      for (int i = 1; i < HOLD_CYCLES; i++)
        held_sextants[i] <= held_sextants[i-1];

      // A window's verdict waits three cycles, and a pause reported in that
      // time discards it: a window that ends as CKR returns from a pause has
      // counted DIV edges from the gap before the pause reaches this side.
      if (verdict_delay != 2'd0)
        verdict_delay <= verdict_delay - 1'b1;
      if (verdict_delay == 2'd1) begin
        if (verdict_slip || verdict_wide || verdict_off)
          lock_held <= 1'b0;
        else if (verdict_good)
          lock_held <= 1'b1;
        if (verdict_lol || verdict_slip || verdict_wide) begin
          lol       <= 1'b1;
          probation <= 1'b1;
        end else if (verdict_good) begin
          lol       <= 1'b0;
          probation <= 1'b0;
        end
      end

      if (!enable) begin
        unjudged      <= '0;
        counting      <= 1'b0;
        waiting       <= 1'b0;
        lock_held     <= 1'b0;
        lol           <= 1'b0;
        verdict_delay <= '0;
        probation     <= 1'b0;
        run_sum       <= '0;
        run_length    <= '0;
      end else if (restart) begin
        // the samples before a pause say nothing about the ring after it
        unjudged      <= '0;
        verdict_delay <= '0;
        run_sum       <= '0;
        run_length    <= '0;
        counting      <= !(relock && (lock_held || waiting));
        waiting       <= relock && (lock_held || waiting);
        lock_held     <= 1'b0;
        held_valid    <= '0;
        elapsed       <= 8'd1;
        count_start   <= div_count;
        early_count   <= 8'(early);
        late_count    <= 8'(late);
        visited       <= sample_sextant;
      end else if (waiting && relock) begin
        if (hold_met) begin
          waiting     <= 1'b0;
          run_sum     <= '0;
          run_length  <= '0;
          lock_held   <= 1'b1;
          relocked    <= 1'b1;
          counting    <= 1'b1;
          elapsed     <= 8'd1;
          count_start <= div_count;
          early_count <= 8'(early);
          late_count  <= 8'(late);
          visited     <= sample_sextant;
        end
      end else if (!counting || waiting || window_end || wandered) begin
        if (wandered) begin
          run_sum    <= '0;
          run_length <= '0;
          unjudged <= unjudged + 1'b1;
          if (unjudged >= {window, 1'b0}) begin
            lol       <= 1'b1;
            probation <= 1'b1;
            unjudged  <= '0;
          end
        end
        if (window_end) begin
          unjudged      <= '0;
          verdict_delay <= VERDICT_DELAY;
          verdict_good  <= good;
          verdict_off   <= !matched;
          verdict_lol   <= mismatch >= 10'(lol_threshold);
          verdict_slip  <= lock_held && slipped;
          verdict_wide  <= lock_held && !held_still;
          run_sum       <= slipped ? 4'sd0 : 4'(run_sum_next);
          run_length    <= slipped ? 2'd0 : run_length_next;
        end
        counting    <= 1'b1;
        waiting     <= 1'b0;
        elapsed     <= 8'd1;
        count_start <= div_count;
        early_count <= 8'(early);
        late_count  <= 8'(late);
        visited     <= sample_sextant;
      end else begin
        unjudged    <= (unjudged == 9'h1ff) ? unjudged : unjudged + 1'b1;
        elapsed     <= elapsed + 1'b1;
        early_count <= early_count + 8'(early);
        late_count  <= late_count + 8'(late);
        visited     <= visited_next;
      end
    end
  end

  // LOCK falls at once while the DIV side finds REF missing
  assign locked = lock_held;
  assign lock   = lock_held && !ref_missing;

endmodule
