`timescale 1ps/1ps

// Start-up sequencer. After the start-up wait it picks the ring's coarse range
// with the band at 16, searches the band in that range with injection off, then
// measures the band found and its two neighbours and interpolates the code that
// puts the ring on N x REF. It then turns injection on, holds the code while
// the target boundary and SD are found (PHASE, unless the host names the
// target), acquires lock, tracks with band hops near the DAC's ends (a hop past
// band 0 or 31 crosses into the next range), and takes a REF pause through
// RELOCK with the codes held.
module naplock_sequencer (
  input  logic        ckr,
  input  logic        rst_n,

  // configuration
  input  logic        run,
  input  logic        skip_cal,
  input  logic        restart,
  input  logic        polarity,
  input  logic        find_target,
  input  logic [4:0]  nsel,
  input  logic [4:0]  preset_band,
  input  logic [1:0]  preset_range,
  input  logic [9:0]  preset_code,
  input  logic [15:0] wait_cycles,
  input  logic [7:0]  search_cycles,
  input  logic [3:0]  settle_cycles,
  input  logic [3:0]  search_code,
  input  logic [7:0]  hop_margin,
  input  logic        hop_enable,

  // measurement
  output logic        measure_start,
  output logic [7:0]  measure_cycles,
  input  logic        measure_done,
  input  logic [9:0]  measure_count,
  input  logic signed [15:0] measure_error,
  output logic        divide_start,
  output logic signed [23:0] divide_numerator,
  output logic signed [15:0] divide_denominator,
  input  logic        divide_busy,
  input  logic        divide_done,
  input  logic        divide_by_zero,
  input  logic signed [15:0] divide_quotient,

  // loop
  input  logic [9:0]  code,
  input  logic        locked,
  input  logic        relocked,
  input  logic        pause,
  input  logic        phase_done,

  output logic [3:0]  state,
  output logic [4:0]  band,
  output logic [1:0]  coarse,
  output logic        code_load,
  output logic [9:0]  code_value,
  output logic        injection,
  output logic        phase,
  output logic        acquire,
  output logic        track,
  output logic        lock_enable,
  output logic        relock_allowed,
  output logic        hold,
  output logic        cal_fail,
  output logic [4:0]  calibrated_band,
  output logic [1:0]  calibrated_range,
  output logic [9:0]  calibrated_code,
  output logic signed [15:0] calibrated_gain,
  output logic signed [11:0] landing_down,
  output logic        landing_down_valid,
  output logic signed [11:0] landing_up,
  output logic        landing_up_valid,
  output logic signed [15:0] last_error
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] WAIT    = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] FINE    = 4'd3;
  localparam logic [3:0] LAND    = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] TRACK   = 4'd6;
  localparam logic [3:0] RELOCK  = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;
  localparam logic [3:0] PHASE   = 4'd9;

  // steps within SEARCH, FINE and LAND
  localparam logic [1:0] SETTLE  = 2'd0;
  localparam logic [1:0] MEASURE = 2'd1;
  localparam logic [1:0] SOLVE   = 2'd2;
  localparam logic [1:0] ENTER   = 2'd3;

  // calibration slots
  localparam logic [1:0] FOUND  = 2'd0;
  localparam logic [1:0] BELOW  = 2'd1;
  localparam logic [1:0] ABOVE  = 2'd2;
  localparam logic [1:0] BEYOND = 2'd3;

  localparam logic [9:0]  CODE_LOW      = 10'd256;
  localparam logic [9:0]  CODE_HIGH     = 10'd768;
  localparam logic [7:0]  FINE_CYCLES   = 8'd64;
  localparam logic [11:0] ACQUIRE_LIMIT = 12'hfff;
  localparam logic [7:0]  RELOCK_LIMIT  = 8'd255;
  localparam logic [4:0]  MIDDLE_BAND   = 5'd16;


  logic [1:0]         step;
  logic [6:0]         band_setting;
  logic [6:0]         band_applied;
  logic               preset_selected;
  logic [15:0]        timer;
  logic [2:0]         search_bit;
  logic [4:0]         search_band;
  logic               ranging;
  logic [1:0]         search_range;
  logic [9:0]         fast_count;
  logic               fast_known;
  logic [9:0]         slow_count;
  logic               slow_known;
  logic               range_fast;
  logic [19:0]        target_square;
  logic               second_point;
  logic signed [15:0] first_error;
  logic               block_up;
  logic               block_down;
  logic [1:0]         hop_settle;
  logic [9:0]         reference_code;
  logic [11:0]        acquire_timer;
  logic [7:0]         relock_timer;

  // Calibration results by slot: the band found, the one below, the one
  // above, and the one beyond the neighbour that takes over from a miss.
  logic [6:0]         found_band;
  logic [1:0]         slot;
  logic signed [11:0] slot_code [4];
  logic signed [15:0] slot_gain [4];
  logic [3:0]         slot_measured;
  logic [3:0]         slot_in_range;
  logic               found_known;
  logic               found_slower;
  logic [1:0]         divide_slot;
  logic               divide_slows;

  logic               legal_n;
  logic signed [16:0] solved;
  logic signed [11:0] solved_code;
  logic               solved_in_range;
  logic               need_slower;
  logic signed [15:0] first_clamped;
  logic               next_exists;
  logic [1:0]         next_slot;
  logic               found_misses;
  logic               abort_below;
  logic               found_in_range;
  logic               below_in_range;
  logic               above_in_range;
  logic [1:0]         home_slot;
  logic               home_ready;
  logic               zone_high;
  logic               zone_low;
  logic               zone_up;
  logic               zone_down;
  logic signed [12:0] hop_sum;
  logic               hop_fits;
  logic               hop_up;
  logic               hop_down;
  logic               hop_go;
  logic signed [12:0] hop_step;
  logic signed [12:0] landing_next;
  logic signed [12:0] plain_step;
  logic               hop_carry;
  logic signed [12:0] up_step;
  logic signed [12:0] down_step;
  logic               up_carry;
  logic               down_carry;
  logic [6:0]         position;
  logic [6:0]         home_position;
  logic               found_has_up;
  logic               found_has_down;
  logic               above_has_up;
  logic               below_has_down;
  logic [4:0]         search_trial;
  logic [1:0]         range_trial;

  assign legal_n = nsel >= 5'd14 && nsel <= 5'd18;

  // The code that zeroes the interpolated error. Off the DAC it still serves
  // as a landing code, and its side says which way the band must move.
  assign solved          = 17'sd256 + 17'(divide_quotient);
  assign solved_code     = (solved > 17'sd2047) ? 12'sd2047 : (solved < -17'sd2048) ? -12'sd2048 : 12'(solved);
  assign solved_in_range = !divide_by_zero && solved >= 0 && solved <= 17'sd1023;
  assign need_slower     = (solved > 17'sd1023) == divide_slows;
  assign first_clamped   = (first_error > 16'sd16383) ? 16'sd16383 :
                           (first_error < -16'sd16383) ? -16'sd16383 : first_error;

  // band steps that each range capacitor adds, from range r to r + 1
  function automatic logic [4:0] range_shift(input logic [1:0] r);
    case (r)
      2'd0:    range_shift = 5'd9;
      2'd1:    range_shift = 5'd10;
      default: range_shift = 5'd22;
    endcase
  endfunction

  // one band slower or faster, into the next range past either end
  function automatic logic [6:0] step_up(input logic [6:0] at);
    if (at[4:0] != 5'd31)
      step_up = at + 7'd1;
    else
      step_up = {at[6:5] + 2'd1, 5'd31 - range_shift(at[6:5]) + 5'd1};
  endfunction

  function automatic logic [6:0] step_down(input logic [6:0] at);
    if (at[4:0] != 5'd0)
      step_down = at - 7'd1;
    else
      step_down = {at[6:5] - 2'd1, range_shift(at[6:5] - 2'd1) - 5'd1};
  endfunction

  function automatic logic has_up(input logic [6:0] at);
    has_up = at != 7'b11_11111;
  endfunction

  function automatic logic has_down(input logic [6:0] at);
    has_down = at != 7'b00_00000;
  endfunction

  // A step up from this position flips band bit 3 or 4 or the range, where the
  // binary capacitors' steps stand out.
  function automatic logic carry_up(input logic [6:0] at);
    carry_up = at[2:0] == 3'b111;
  endfunction

  function automatic logic [6:0] slot_band(input logic [1:0] index);
    case (index)
      FOUND:   slot_band = found_band;
      BELOW:   slot_band = step_down(found_band);
      ABOVE:   slot_band = step_up(found_band);
      default: slot_band = found_slower ? step_up(step_up(found_band)) : step_down(step_down(found_band));
    endcase
  endfunction

  // Order of the slots. The found band's result is known from the middle of
  // the second band's measurement on; a miss toward a slower band stops the
  // band below at once (abort_below) and goes above and beyond instead.
  assign found_misses = found_known && !found_in_range;
  assign abort_below  = divide_done && divide_slot == FOUND && !solved_in_range && need_slower
                        && slot == BELOW;

  assign found_has_up   = has_up(found_band);
  assign found_has_down = has_down(found_band);
  assign above_has_up   = has_up(step_up(found_band));
  assign below_has_down = has_down(step_down(found_band));

  always_comb begin
    next_exists = 1'b0;
    next_slot   = ABOVE;
    case (slot)
      FOUND: begin
        next_exists = 1'b1;
        next_slot   = found_has_down ? BELOW : ABOVE;
      end
      BELOW: begin
        if (found_misses && !found_slower) begin
          next_exists = below_has_down;
          next_slot   = BEYOND;
        end else begin
          next_exists = found_has_up;
          next_slot   = ABOVE;
        end
      end
      ABOVE: begin
        next_exists = found_misses && found_slower && above_has_up;
        next_slot   = BEYOND;
      end
      default: ;
    endcase
  end

  // the band that takes the calibrated code, if any
  assign found_in_range = slot_in_range[FOUND];
  assign below_in_range = slot_in_range[BELOW];
  assign above_in_range = slot_in_range[ABOVE];
  assign home_slot      = found_in_range ? FOUND : found_slower ? ABOVE : BELOW;
  assign home_position  = slot_band(home_slot);
  assign home_ready     = found_in_range || (found_slower ? above_in_range : below_in_range);

  // Hops go toward the slower band (band + 1) when the code sits at the end
  // that slows the ring: the top for polarity low, the bottom for high. The
  // landing codes were measured with the ring as it was then; drift since
  // moves the code in both bands alike, so the hop carries the code's change
  // over to the landing code, and goes only where that lands on the DAC.
  assign zone_high = {1'b0, code} + {3'd0, hop_margin} >= 11'd1024;
  assign zone_low  = code < {2'd0, hop_margin};
  assign zone_up   = polarity ? zone_low : zone_high;
  assign zone_down = polarity ? zone_high : zone_low;
  assign position  = {coarse, band};
  assign hop_up    = zone_up && landing_up_valid && has_up(position) && !block_up;
  assign hop_down  = zone_down && landing_down_valid && has_down(position) && !block_down && !hop_up;
  assign hop_sum   = 13'(hop_up ? landing_up : landing_down) + $signed({3'b000, code})
                     - $signed({3'b000, reference_code});
  assign hop_fits  = hop_sum >= 0 && hop_sum <= 13'sd1023;
  assign hop_go    = hop_enable && hop_settle == 2'd0 && (hop_up || hop_down) && hop_fits;

  // Neighbouring bands step by similar amounts, so the next landing in the
  // same direction is guessed one more step of the same size away. A step
  // across a carry of band bit 3 or 4 or a range end can be far off the
  // others (15 to 16 took 620 codes where 16 to 17 took 445), so the guess
  // takes the last step that crossed none. plain_step is kept as a step up.
  assign hop_step     = hop_sum - $signed({3'b000, code});
  assign hop_carry    = hop_up ? carry_up(position) : carry_up(step_down(position));
  assign landing_next = hop_sum + (hop_carry ? (hop_up ? plain_step : -plain_step) : hop_step);

  // the measured neighbours' steps at calibration, as steps up
  assign up_step    = 13'(slot_code[ABOVE]) - 13'(slot_code[FOUND]);
  assign down_step  = 13'(slot_code[FOUND]) - 13'(slot_code[BELOW]);
  assign up_carry   = carry_up(found_band);
  assign down_carry = carry_up(step_down(found_band));

  assign search_trial = search_band | (5'd1 << search_bit);
  assign range_trial  = search_range | (2'd1 << search_bit[0]);

  // Of the two ranges either side of N x REF, the slower lies nearer in log
  // frequency when the product of their counts exceeds the target squared.
  assign range_fast    = measure_count > {2'b00, search_cycles};
  assign target_square = {12'd0, search_cycles} * {12'd0, search_cycles};

  // The band register drives the band in IDLE, WAIT and FAIL, from reset on.
  // Every band decision goes out one cycle after it is made, because a code
  // set on the same edge reaches the DAC only once the FTL has loaded it. A
  // band ahead of its code leaves the ring a whole reference cycle at the
  // wrong frequency, which on a hop is enough to lose the lock state.
  assign band   = preset_selected ? preset_band : band_applied[4:0];
  assign coarse = preset_selected ? preset_range : band_applied[6:5];

  // outputs by state
  assign injection      = state == PHASE || state == ACQUIRE || state == TRACK || state == RELOCK;
  assign phase          = state == PHASE;
  assign acquire        = state == ACQUIRE;
  assign track          = state == TRACK;
  assign lock_enable    = injection && !phase && legal_n;
  assign relock_allowed = state == TRACK || state == RELOCK;
  assign hold           = !legal_n;
  assign cal_fail       = state == FAIL || !legal_n;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state              <= IDLE;
      step               <= ENTER;
      timer              <= '0;
      band_setting       <= '0;
      band_applied       <= '0;
      preset_selected    <= 1'b1;
      code_load          <= 1'b0;
      code_value         <= '0;
      measure_start      <= 1'b0;
      measure_cycles     <= FINE_CYCLES;
      divide_start       <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
      search_bit         <= '0;
      search_band        <= '0;
      ranging            <= 1'b0;
      search_range       <= '0;
      fast_count         <= '0;
      fast_known         <= 1'b0;
      slow_count         <= '0;
      slow_known         <= 1'b0;
      plain_step         <= '0;
      second_point       <= 1'b0;
      first_error        <= '0;
      block_up           <= 1'b0;
      block_down         <= 1'b0;
      hop_settle         <= '0;
      reference_code     <= '0;
      acquire_timer      <= '0;
      relock_timer       <= '0;
      found_band         <= '0;
      slot               <= FOUND;
      slot_measured      <= '0;
      slot_in_range      <= '0;
      found_known        <= 1'b0;
      found_slower       <= 1'b0;
      divide_slot        <= FOUND;
      divide_slows       <= 1'b0;
      calibrated_band    <= '0;
      calibrated_range   <= '0;
      calibrated_code    <= '0;
      landing_down       <= '0;
      landing_down_valid <= 1'b0;
      landing_up         <= '0;
      landing_up_valid   <= 1'b0;
      last_error         <= '0;
      calibrated_gain    <= '0;
      for (int i = 0; i < 4; i++) begin
        slot_code[i] <= '0;
        slot_gain[i] <= '0;
      end
    end else begin
      measure_start   <= 1'b0;
      divide_start    <= 1'b0;
      code_load       <= 1'b0;
      band_applied    <= band_setting;
      preset_selected <= state == IDLE || state == WAIT || state == FAIL;

      if (measure_done && (state == FINE || state == LAND))
        last_error <= measure_error;

      if (divide_done) begin
        slot_code[divide_slot]     <= solved_code;
        slot_gain[divide_slot]     <= divide_denominator;
        slot_measured[divide_slot] <= !divide_by_zero;
        slot_in_range[divide_slot] <= solved_in_range;
        if (divide_slot == FOUND) begin
          found_known  <= 1'b1;
          found_slower <= need_slower;
        end
      end

      if (restart) begin
        state <= IDLE;
        step  <= ENTER;
      end else if (!legal_n && (state == PHASE || state == ACQUIRE || state == TRACK || state == RELOCK)) begin
        // an illegal N freezes the loop with injection on and the codes held
      end else if (!legal_n && state != IDLE && state != FAIL) begin
        state <= FAIL;
      end else begin
        case (state)
          // registers drive band and code until the sequencer runs
          IDLE, FAIL: begin
            band_setting <= {preset_range, preset_band};
            code_load    <= 1'b1;
            code_value   <= preset_code;
            if (state == IDLE && run) begin
              if (!legal_n) begin
                state <= FAIL;
              end else if (skip_cal) begin
                state         <= find_target ? PHASE : ACQUIRE;
                acquire_timer <= '0;
              end else begin
                state <= WAIT;
                timer <= wait_cycles;
              end
            end
          end

          WAIT: begin
            if (timer != 16'd0) begin
              timer <= timer - 1'b1;
            end else begin
              state       <= SEARCH;
              step        <= ENTER;
              search_bit  <= 3'd1;
              search_band <= '0;
              search_range <= '0;
              ranging     <= 1'b1;
              fast_known  <= 1'b0;
              slow_known  <= 1'b0;
            end
          end

          // Binary search at the search code: a ring faster than N x REF keeps
          // the bit. The range comes first, with the band at 16, and of the two
          // ranges either side of N x REF the nearer is taken, so that N x REF
          // lands near band 16 and drift has bands to hop to on both sides.
          // In that range the band found is the slowest one still faster at
          // the search code, so its code lies above it; a search code below
          // the middle centres the result on the DAC.
          SEARCH: begin
            case (step)
              ENTER: begin
                band_setting <= ranging ? {range_trial, MIDDLE_BAND} : {search_range, search_trial};
                code_load    <= 1'b1;
                code_value   <= {search_code, 6'd0};
                timer        <= 16'(settle_cycles);
                step         <= SETTLE;
              end
              SETTLE: begin
                if (timer != 16'd0) begin
                  timer <= timer - 1'b1;
                end else begin
                  measure_start  <= 1'b1;
                  measure_cycles <= search_cycles;
                  step           <= MEASURE;
                end
              end
              default: begin
                if (measure_done && ranging) begin
                  if (range_fast) begin
                    search_range <= range_trial;
                    fast_count   <= measure_count;
                    fast_known   <= 1'b1;
                  end else begin
                    slow_count <= measure_count;
                    slow_known <= 1'b1;
                  end
                  if (search_bit == 3'd0) begin
                    ranging    <= 1'b0;
                    search_bit <= 3'd4;
                  end else begin
                    search_bit <= search_bit - 1'b1;
                  end
                  step <= ENTER;
                end else if (measure_done) begin
                  if (measure_count > {2'b00, search_cycles})
                    search_band <= search_trial;
                  if (search_bit == 3'd0) begin
                    state         <= FINE;
                    step          <= ENTER;
                    found_band    <= {search_range, (measure_count > {2'b00, search_cycles}) ? search_trial : search_band};
                    band_setting  <= {search_range, (measure_count > {2'b00, search_cycles}) ? search_trial : search_band};
                    second_point  <= 1'b0;
                    slot          <= FOUND;
                    slot_measured <= '0;
                    slot_in_range <= '0;
                    found_known   <= 1'b0;
                  end else begin
                    search_bit <= search_bit - 1'b1;
                    step       <= ENTER;
                  end
                end
              end
            endcase

            // the last range trial decided: settle on the nearer range
            if (ranging && measure_done && search_bit == 3'd0) begin
              if (range_fast)
                search_range <= (slow_known && {10'd0, measure_count} * {10'd0, slow_count} > target_square)
                                ? range_trial + 2'd1 : range_trial;
              else
                search_range <= (fast_known && {10'd0, fast_count} * {10'd0, measure_count} > target_square)
                                ? search_range + 2'd1 : search_range;
            end
          end

          // Two points in each band. The division for one band runs while the
          // next band is measured.
          FINE, LAND: begin
            case (step)
              ENTER: begin
                code_load  <= 1'b1;
                code_value <= second_point ? CODE_HIGH : CODE_LOW;
                timer      <= 16'(settle_cycles);
                step       <= SETTLE;
              end
              SETTLE: begin
                if (timer != 16'd0) begin
                  timer <= timer - 1'b1;
                end else begin
                  measure_start  <= 1'b1;
                  measure_cycles <= FINE_CYCLES;
                  step           <= MEASURE;
                end
              end
              MEASURE: begin
                if (measure_done) begin
                  if (!second_point) begin
                    first_error  <= measure_error;
                    second_point <= 1'b1;
                    step         <= ENTER;
                  end else begin
                    divide_start       <= 1'b1;
                    divide_numerator   <= 24'(first_clamped) <<< 9;
                    divide_denominator <= first_error - measure_error;
                    divide_slot        <= slot;
                    divide_slows       <= first_error > measure_error;
                    second_point       <= 1'b0;
                    if (next_exists) begin
                      slot         <= next_slot;
                      band_setting <= slot_band(next_slot);
                      state        <= LAND;
                      step         <= ENTER;
                    end else begin
                      step <= SOLVE;
                    end
                  end
                end
              end
              default: begin
                // every band measured and the last division stored
                if (!divide_busy && !divide_start && !divide_done) begin
                  if (home_ready) begin
                    state              <= find_target ? PHASE : ACQUIRE;
                    band_setting       <= slot_band(home_slot);
                    code_load          <= 1'b1;
                    code_value         <= 10'(slot_code[home_slot]);
                    acquire_timer      <= '0;
                    calibrated_band    <= home_position[4:0];
                    calibrated_range   <= home_position[6:5];
                    calibrated_code    <= 10'(slot_code[home_slot]);
                    calibrated_gain    <= slot_gain[home_slot];
                    reference_code     <= 10'(slot_code[home_slot]);
                    // the step that seeds the next-landing guess, from a neighbour
                    // across no carry; with both across one it stays as it was
                    if (slot_measured[FOUND] && slot_measured[ABOVE] && !up_carry)
                      plain_step <= up_step;
                    else if (slot_measured[FOUND] && slot_measured[BELOW] && !down_carry)
                      plain_step <= down_step;
                    case (home_slot)
                      FOUND: begin
                        landing_down       <= slot_code[BELOW];
                        landing_down_valid <= slot_measured[BELOW];
                        landing_up         <= slot_code[ABOVE];
                        landing_up_valid   <= slot_measured[ABOVE];
                      end
                      ABOVE: begin
                        landing_down       <= slot_code[FOUND];
                        landing_down_valid <= slot_measured[FOUND];
                        landing_up         <= slot_code[BEYOND];
                        landing_up_valid   <= slot_measured[BEYOND];
                      end
                      default: begin
                        landing_down       <= slot_code[BEYOND];
                        landing_down_valid <= slot_measured[BEYOND];
                        landing_up         <= slot_code[FOUND];
                        landing_up_valid   <= slot_measured[FOUND];
                      end
                    endcase
                  end else begin
                    state <= FAIL;
                  end
                end
              end
            endcase

            // the band found misses toward a slower band: leave the band below
            if (abort_below) begin
              second_point <= 1'b0;
              if (has_up(found_band)) begin
                slot         <= ABOVE;
                band_setting <= step_up(found_band);
                step         <= ENTER;
              end else begin
                step <= SOLVE;
              end
            end
          end

          // injection on at the held code while the target and SD are found
          PHASE: begin
            if (phase_done) begin
              state         <= ACQUIRE;
              acquire_timer <= '0;
            end
          end

          ACQUIRE: begin
            acquire_timer <= acquire_timer + 1'b1;
            if (locked) begin
              state      <= TRACK;
              block_up   <= 1'b0;
              block_down <= 1'b0;
              hop_settle <= '0;
            end else if (acquire_timer == ACQUIRE_LIMIT && !skip_cal) begin
              state       <= SEARCH;
              step        <= ENTER;
              search_bit  <= 3'd1;
              search_band <= '0;
              search_range <= '0;
              ranging     <= 1'b1;
              fast_known  <= 1'b0;
              slow_known  <= 1'b0;
            end
          end

          // Hops are armed from TRACK's entry. After a hop only the way back is
          // blocked, until the code has left that end, so a landing code near
          // the other end cannot bounce. The loaded code reaches `code` two
          // edges after the decision, and no hop is judged before then.
          TRACK: begin
            if (hop_settle != 2'd0)
              hop_settle <= hop_settle - 1'b1;
            if (hop_settle == 2'd0 && !zone_down)
              block_down <= 1'b0;
            if (hop_settle == 2'd0 && !zone_up)
              block_up <= 1'b0;

            if (pause) begin
              state        <= RELOCK;
              relock_timer <= '0;
            end else if (!locked) begin
              state         <= ACQUIRE;
              acquire_timer <= '0;
            end else if (hop_go) begin
              band_setting   <= hop_up ? step_up(band_setting) : step_down(band_setting);
              if (!hop_carry)
                plain_step <= hop_up ? hop_step : -hop_step;
              code_load      <= 1'b1;
              code_value     <= 10'(hop_sum);
              reference_code <= 10'(hop_sum);
              hop_settle     <= 2'd2;
              // the code left behind is where the old band meets N x REF now
              if (hop_up) begin
                landing_down       <= $signed({2'b00, code});
                landing_down_valid <= 1'b1;
                landing_up         <= 12'(landing_next);
                landing_up_valid   <= landing_next >= -13'sd2048 && landing_next <= 13'sd2047;
                block_down         <= 1'b1;
                block_up           <= 1'b0;
              end else begin
                landing_up         <= $signed({2'b00, code});
                landing_up_valid   <= 1'b1;
                landing_down       <= 12'(landing_next);
                landing_down_valid <= landing_next >= -13'sd2048 && landing_next <= 13'sd2047;
                block_up           <= 1'b1;
                block_down         <= 1'b0;
              end
            end
          end

          RELOCK: begin
            relock_timer <= relock_timer + 1'b1;
            if (relocked) begin
              state <= TRACK;
            end else if (relock_timer == RELOCK_LIMIT) begin
              state         <= ACQUIRE;
              acquire_timer <= '0;
            end
          end

          default: state <= IDLE;
        endcase

        // a REF pause spoils any measurement under way
        if (pause && (state == SEARCH || state == FINE || state == LAND)) begin
          state       <= SEARCH;
          step        <= ENTER;
          search_bit  <= 3'd1;
          search_band <= '0;
          search_range <= '0;
          ranging     <= 1'b1;
          fast_known  <= 1'b0;
          slow_known  <= 1'b0;
        end
      end
    end
  end

endmodule
