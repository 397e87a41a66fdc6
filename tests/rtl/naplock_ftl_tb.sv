`timescale 1ps/1ps

// DAC decode for every code, and the direction and size of both FTL gears in
// both lock states, for both polarities and every target boundary, through
// the sextant decoder. The last part checks the acquisition gear through the
// whole logic, started with skip_cal.
module naplock_ftl_tb;

  `include "naplock_check.svh"

  logic        ckr = 1'b0;
  logic        rst_n;
  logic [2:0]  s = 3'b000;
  logic [1:0]  target = 2'd0;
  logic [2:0]  sextant;
  logic        valid;
  logic        early;
  logic        late;
  logic        acquire = 1'b0;
  logic        track = 1'b0;
  logic        polarity = 1'b0;
  logic [3:0]  acquire_step = 4'd1;
  logic [3:0]  track_shift = 4'd12;
  logic        load = 1'b0;
  logic [9:0]  load_code = 10'd512;
  logic [9:0]  code;
  logic [14:0] therm;
  logic [5:0]  lsb;

  naplock_sextant decode (.s(s), .target(target), .sextant(sextant), .valid(valid), .early(early),
                          .late(late));

  naplock_ftl #(.RESET_CODE(10'd300)) ftl (
    .ckr, .rst_n, .acquire, .track, .early, .late, .polarity, .acquire_step, .track_shift, .load,
    .load_code, .code, .therm, .lsb
  );

  // the whole logic, for the acquisition gear in place
  logic        top_div = 1'b0;
  logic [2:0]  top_s = 3'b000;
  logic [15:0] top_rdata;
  logic [4:0]  top_band;
  logic [1:0]  top_coarse;
  logic [2:0]  top_coarse_therm;
  logic [14:0] top_therm;
  logic [5:0]  top_lsb;
  logic        top_inj_en;
  logic [5:0]  top_sd;
  logic [2:0]  top_pw;
  logic [4:0]  top_nsel;
  logic        top_lock;
  logic        top_lol;
  logic        top_cal_fail;
  logic [3:0]  top_state;
  logic [9:0]  top_code;
  logic        top_write = 1'b0;
  logic [15:0] top_wdata = 16'd0;
  logic [3:0]  top_addr = 4'd4;

  naplock_logic #(.RESET_CTRL(16'h0003), .RESET_CODE(16'd600), .RESET_FTL(16'h0424)) top (
    .ckr(ckr), .rst_n(rst_n), .div(top_div), .s(top_s), .reg_write(top_write), .reg_addr(top_addr),
    .reg_wdata(top_wdata), .reg_rdata(top_rdata), .band(top_band), .coarse(top_coarse), .coarse_therm(top_coarse_therm), .therm(top_therm), .lsb(top_lsb),
    .inj_en(top_inj_en), .sd(top_sd), .pw(top_pw), .nsel(top_nsel), .lock(top_lock), .lol(top_lol),
    .cal_fail(top_cal_fail), .state(top_state), .code(top_code)
  );

  always #1250 ckr = ~ckr;

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #100;
  endtask

  task automatic load_value(input logic [9:0] value);
    @(negedge ckr);
    load_code = value;
    load = 1'b1;
    @(negedge ckr);
    load = 1'b0;
  endtask

  // a sample of sextant k, where k mod 3 is the class
  task automatic hold_sextant(input int k);
    @(negedge ckr);
    s = sextant_code(k);
  endtask

  // expected move for a class against the target, in 1/4096 code
  function automatic int move(input int sextant_class, input int boundary, input int step,
                              input logic raise_on_early);
    if (sextant_class == boundary)
      move = raise_on_early ? step : -step;
    else if (sextant_class == (boundary + 2) % 3)
      move = raise_on_early ? -step : step;
    else
      move = 0;
  endfunction

  initial begin
    rst_n = 1'b0;
    #1 check(code === 10'd300, "reset code from the parameter");
    check(top_code === 10'd600 && top_therm === thermometer(10'd600), "logic resets to its preset code");
    cycles(2);
    @(negedge ckr);
    rst_n = 1'b1;

    // DAC decode, every code
    for (int value = 0; value < 1024; value++) begin
      load_value(10'(value));
      #100;
      check(code === 10'(value), $sformatf("code %0d loads", value));
      check(therm === thermometer(10'(value)) && $countones(therm) == value / 64,
            $sformatf("therm %b for code %0d", therm, value));
      check(lsb === 10'(value) % 64, $sformatf("lsb %b for code %0d", lsb, value));
    end

    // both gears, every target, both lock states (sextant k and k + 3), both polarities
    for (int gear = 0; gear < 2; gear++) begin
      acquire = gear == 0;
      track = gear == 1;
      acquire_step = 4'd3;
      track_shift = 4'd10;
      for (int boundary = 0; boundary < 3; boundary++) begin
        target = 2'(boundary);
        for (int polarity_value = 0; polarity_value < 2; polarity_value++) begin
          polarity = polarity_value[0];
          for (int k = 0; k < 6; k++) begin
            int step;
            int expected;

            step = (gear == 0) ? 3 * 4096 : 1024;
            expected = move(k % 3, boundary, step, polarity == 1'b0);
            acquire = 1'b0;
            track = 1'b0;
            hold_sextant(k);
            load_value(10'd512);
            acquire = gear == 0;
            track = gear == 1;
            cycles(8);
            acquire = 1'b0;
            track = 1'b0;
            // eight cycles from the middle of code 512
            check(int'(code) == 512 + $rtoi($floor((2048.0 + 8.0 * expected) / 4096.0)),
                  $sformatf("%s gear, target %0d, polarity %0d, sextant %0d: code %0d",
                            gear == 0 ? "acquisition" : "tracking", boundary, polarity_value, k, code));
          end
        end
      end
    end
    // the rest at target boundary 2
    target = 2'd2;

    // step sizes: acquisition 0 acts as 1, tracking 2^shift / 4096
    polarity = 1'b0;
    hold_sextant(2);
    for (int step = 0; step < 16; step++) begin
      load_value(10'd100);
      acquire_step = 4'(step);
      acquire = 1'b1;
      cycles(5);
      acquire = 1'b0;
      check(int'(code) == 100 + 5 * ((step == 0) ? 1 : step),
            $sformatf("acquisition step %0d: code %0d", step, code));
    end
    for (int shift = 0; shift < 16; shift++) begin
      int span;

      span = (shift >= 12) ? 1 : (1 << (12 - shift));
      load_value(10'd100);
      track_shift = 4'(shift);
      track = 1'b1;
      // loads sit half a code up, so the code turns after span / 2 cycles
      if (span > 2) begin
        repeat (span / 2 - 1) @(posedge ckr);
        #100 check(code === 10'd100, $sformatf("tracking shift %0d holds for %0d cycles", shift, span / 2 - 1));
        repeat (span - span / 2 + 1) @(posedge ckr);
      end else begin
        repeat (span) @(posedge ckr);
      end
      #100 track = 1'b0;
      check(int'(code) == ((shift >= 12) ? 100 + (1 << (shift - 12)) : 101),
            $sformatf("tracking shift %0d: code %0d after %0d cycles", shift, code, span));
    end

    // invalid samples and the hold
    acquire_step = 4'd1;
    for (int value = 0; value < 8; value += 7) begin
      @(negedge ckr);
      s = 3'(value);
      load_value(10'd700);
      acquire = 1'b1;
      cycles(6);
      acquire = 1'b0;
      check(code === 10'd700, $sformatf("invalid S %b moves nothing", s));
    end

    // both rails
    hold_sextant(2);
    acquire_step = 4'd15;
    load_value(10'd1000);
    acquire = 1'b1;
    cycles(4);
    check(code === 10'd1023, $sformatf("top rail holds at 1023, got %0d", code));
    hold_sextant(1);
    cycles(2);
    check(code < 10'd1023, "and leaves it");
    load_value(10'd20);
    acquire = 1'b1;
    cycles(4);
    check(code === 10'd0, $sformatf("bottom rail holds at 0, got %0d", code));
    acquire = 1'b0;

    // acquisition gear through the logic: step 2, polarity 0, target 2, N unused
    begin
      int start;

      @(negedge ckr);
      top_s = sextant_code(2);
      cycles(3);
      check(top_state === 4'd5 && top_inj_en === 1'b1, "skip_cal starts in ACQUIRE with injection on");
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start + 20, $sformatf("early in state A raises the code by 2 a cycle: %0d to %0d",
                                                    start, top_code));
      @(negedge ckr);
      top_s = sextant_code(5);
      cycles(2);
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start + 20, "early in state B raises it too");
      @(negedge ckr);
      top_s = sextant_code(4);
      cycles(2);
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start - 20, "late in state B lowers it");
      @(negedge ckr);
      top_s = sextant_code(1);
      cycles(2);
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start - 20, "late in state A lowers it");

      // polarity 1 turns it round
      @(negedge ckr);
      top_wdata = 16'h0524;
      top_write = 1'b1;
      @(negedge ckr);
      top_write = 1'b0;
      cycles(2);
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start + 20, "with polarity 1, late raises the code");

      // FTL hold
      @(negedge ckr);
      top_addr = 4'd0;
      top_wdata = 16'h0043;
      top_write = 1'b1;
      @(negedge ckr);
      top_write = 1'b0;
      cycles(2);
      start = int'(top_code);
      cycles(10);
      check(int'(top_code) == start, "FTL hold stops the gear");
    end

    report("naplock_ftl_tb");
  end

endmodule
