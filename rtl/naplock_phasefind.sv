`timescale 1ps/1ps

// Target boundary and SD start code, found with injection on and the code
// held. Binary searches of SD from its middle code find the tap boundaries
// either side of SMP, and the nearer one names the target. A third search
// reads the sample after a dropped pulse, which lies one correction c further
// on, so the code that puts SMP on that boundary at the curve's stable zero is
// twice the first crossing less the second (taking beta as one). Where that
// code falls off the trim, the neighbouring boundary one sextant over serves.
// Every probe takes the majority of three reads, since the ring's own jitter
// is about a picosecond a cycle.
module naplock_phasefind #(
  parameter int SETTLE_CYCLES = 12
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       run,
  input  logic       restart,
  input  logic [2:0] sextant,
  input  logic       valid,
  output logic       done,
  output logic       drop,
  output logic [5:0] sd,
  output logic [1:0] target,
  output logic       limited
);

  localparam logic [6:0] SD_MID = 7'd32;
  localparam logic [6:0] SD_END = 7'd64;
  localparam logic [3:0] STALL_LIMIT = 4'd15;

  localparam logic [2:0] SETTLE = 3'd0;
  localparam logic [2:0] UP     = 3'd1;
  localparam logic [2:0] DOWN   = 3'd2;
  localparam logic [2:0] CHOOSE = 3'd3;
  localparam logic [2:0] AFTER  = 3'd4;
  localparam logic [2:0] SOLVE  = 3'd5;
  localparam logic [2:0] FINISH = 3'd6;

  // Edges into a probe. A sample reaches us two edges after its REF edge, so
  // a normal probe reads the three samples after SD moves at edges 3 to 5. A
  // probe after drops drops the pulses of REF edges 1, 4 and 7 and reads the
  // samples of REF edges 2, 5 and 8, leaving two whole pulses between a read
  // and the next drop.
  localparam logic [3:0] NORMAL_LAST = 4'd5;
  localparam logic [3:0] AFTER_LAST  = 4'd10;

  logic [2:0]        step;
  logic [4:0]        timer;
  logic [3:0]        stall;
  logic [3:0]        edges;
  logic [1:0]        votes;
  logic [2:0]        seen [2];
  logic [2:0]        base;
  logic [2:0]        after_boundary;
  logic [6:0]        low;
  logic [6:0]        high;
  logic [6:0]        up_code;
  logic              up_found;
  logic [6:0]        down_code;
  logic              down_found;
  logic [6:0]        chosen;
  logic [1:0]        chosen_target;
  logic [6:0]        after_code;
  logic              running;
  logic [5:0]        result;

  logic [6:0]        middle;
  logic              changed;
  logic [2:0]        from_boundary;
  logic              past;
  logic              vote;
  logic              read_now;
  logic              last_read;
  logic              majority;
  logic [2:0]        settled;
  logic [6:0]        low_next;
  logic [6:0]        high_next;
  logic              resolved;
  logic              take_up;
  logic signed [8:0] solved;
  logic signed [8:0] width;
  logic signed [8:0] moved;
  logic signed [8:0] final_code;
  logic [1:0]        final_target;
  logic              off_trim;

  assign middle  = (low + high) >> 1;
  assign changed = !valid || sextant != base;

  // after the dropped pulse: at or beyond the later sextant of the chosen boundary
  assign from_boundary = 3'(({1'b0, sextant} + 4'd6 - {1'b0, after_boundary}) % 4'd6);
  assign past          = valid && from_boundary <= 3'd2;

  // reads and their majority
  assign vote      = (step == AFTER) ? past : changed;
  assign read_now  = (step == AFTER) ? (edges == 4'd4 || edges == 4'd7 || edges == AFTER_LAST)
                                     : (edges >= 4'd3 && edges <= NORMAL_LAST);
  assign last_read = edges == ((step == AFTER) ? AFTER_LAST : NORMAL_LAST);
  assign majority  = 3'(votes) + 3'(vote) >= 3'd2;

  // the base sextant is the one read in two of the last three samples
  assign settled = (sextant == seen[0] || sextant == seen[1]) ? sextant
                 : (seen[0] == seen[1]) ? seen[0] : sextant;

  // One bisection step. The up and after searches keep the later side in
  // high, the down search keeps the base sextant in high.
  always_comb begin
    low_next  = low;
    high_next = high;
    case (step)
      UP:      if (majority) high_next = middle; else low_next = middle;
      DOWN:    if (majority) low_next = middle; else high_next = middle;
      AFTER:   if (majority) high_next = middle; else low_next = middle;
      default: ;
    endcase
  end

  assign resolved = high_next - low_next == 7'd1;

  // Each search ends with high on the lowest code on the target's early
  // side, so the boundary lies half a code below it.
  assign take_up = up_found && (!down_found || up_code + down_code <= 7'd65);

  // SD at the stable zero, or one sextant over when that falls off the trim
  assign solved       = 9'sd2 * $signed({2'b00, chosen}) - $signed({2'b00, after_code});
  assign width        = $signed({2'b00, up_code}) - $signed({2'b00, down_code});
  assign off_trim     = solved < 0 || solved > 9'sd63;
  assign moved        = solved[8] ? solved + width : solved - width;
  assign final_code   = (off_trim && up_found && down_found) ? moved : solved;
  assign final_target = !(off_trim && up_found && down_found) ? chosen_target
                      : solved[8] ? ((chosen_target == 2'd2) ? 2'd0 : chosen_target + 2'd1)
                      : ((chosen_target == 2'd0) ? 2'd2 : chosen_target - 2'd1);

  assign sd = (running && step != FINISH) ? middle[5:0] : result;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      running        <= 1'b0;
      step           <= FINISH;
      timer          <= '0;
      stall          <= '0;
      edges          <= '0;
      votes          <= '0;
      seen[0]        <= '0;
      seen[1]        <= '0;
      base           <= '0;
      after_boundary <= '0;
      low            <= SD_MID;
      high           <= SD_MID;
      up_code        <= '0;
      up_found       <= 1'b0;
      down_code      <= '0;
      down_found     <= 1'b0;
      chosen         <= '0;
      chosen_target  <= '0;
      after_code     <= '0;
      result         <= 6'(SD_MID);
      target         <= '0;
      limited        <= 1'b0;
      done           <= 1'b0;
      drop           <= 1'b0;
    end else begin
      running <= run;
      drop    <= 1'b0;
      seen[0] <= sextant;
      seen[1] <= seen[0];
      if (edges != 4'd15)
        edges <= edges + 1'b1;
      if (read_now && !last_read)
        votes <= votes + 2'(vote);

      if (run && (!running || restart)) begin
        step    <= SETTLE;
        timer   <= 5'(SETTLE_CYCLES);
        stall   <= '0;
        low     <= SD_MID;
        high    <= SD_MID;
        done    <= 1'b0;
        limited <= 1'b0;
      end else if (run) begin
        // a probe's last read takes the bisection step and starts the next probe
        if (last_read && (step == UP || step == DOWN || step == AFTER)) begin
          low   <= low_next;
          high  <= high_next;
          edges <= 4'd1;
          votes <= '0;
        end

        case (step)
          // the ring settles on the curve at the held code, SMP at SD's middle
          SETTLE: begin
            if (timer != 5'd0) begin
              timer <= timer - 1'b1;
            end else if (valid || stall == STALL_LIMIT) begin
              base  <= settled;
              step  <= UP;
              low   <= SD_MID;
              high  <= SD_END;
              edges <= 4'd1;
              votes <= '0;
            end else begin
              stall <= stall + 1'b1;
            end
          end

          UP: begin
            if (last_read && resolved) begin
              up_code  <= high_next;
              up_found <= high_next != SD_END;
              step     <= DOWN;
              low      <= 7'd0;
              high     <= SD_MID;
            end
          end

          DOWN: begin
            if (last_read && resolved) begin
              down_code  <= high_next;
              down_found <= high_next >= 7'd2;
              step       <= CHOOSE;
            end
          end

          // the nearer boundary, then the search after dropped pulses against it
          CHOOSE: begin
            chosen         <= take_up ? up_code : down_code;
            chosen_target  <= take_up ? 2'((base + 3'd1) % 3'd3) : 2'(base % 3'd3);
            after_boundary <= !take_up ? base : (base == 3'd5) ? 3'd0 : base + 3'd1;
            limited        <= !up_found && !down_found;
            step           <= AFTER;
            low            <= 7'd0;
            high           <= SD_END;
            drop           <= 1'b1;
            edges          <= 4'd1;
            votes          <= '0;
          end

          AFTER: begin
            if (edges == 4'd3 || edges == 4'd6)
              drop <= 1'b1;
            if (last_read && resolved) begin
              after_code <= high_next;
              step       <= SOLVE;
            end else if (last_read) begin
              drop <= 1'b1;
            end
          end

          // a read past either end of the trim leaves c, and so the code, a bound
          SOLVE: begin
            result  <= (final_code < 0) ? 6'd0 : (final_code > 9'sd63) ? 6'd63 : 6'(final_code);
            target  <= final_target;
            limited <= limited || after_code == SD_END || after_code == 7'd1
                       || final_code < 0 || final_code > 9'sd63;
            step    <= FINISH;
            done    <= 1'b1;
          end

          default: ;
        endcase
      end else begin
        // done clears once PHASE has ended, so the next PHASE cannot take
        // this search's done on its first edge and skip its own search
        done <= 1'b0;
      end
    end
  end

endmodule
