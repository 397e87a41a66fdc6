`timescale 1ps/1ps

// Every output of naplock_logic, and every register read, must be known from
// time zero, through reset, through a cold start and after a second reset.
// The loop leaves reset two CKR edges after the pin, and an illegal N written
// in lock is flagged and holds the loop until a legal N returns.
module naplock_reset_tb;

  `include "naplock_check.svh"

  logic        ckr = 1'b0;
  logic        rst_n;
  logic        div;
  logic [2:0]  s;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [14:0] therm;
  logic [5:0]  lsb;
  logic        inj_en;
  logic [5:0]  sd;
  logic [2:0]  pw;
  logic [4:0]  nsel;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic [3:0]  state;
  logic [9:0]  code;

  naplock_logic #(.RESET_WAIT(16'd20)) dut (.*);

  naplock_ring_model ring (.ckr(ckr), .band(band), .code(code), .nsel(nsel), .inj_en(inj_en),
                           .sd(sd), .s(s), .div(div));

  always #1250 ckr = ~ckr;

  task automatic write_register(input int address, input logic [15:0] value);
    @(negedge ckr);
    reg_addr  = 4'(address);
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ckr);
    reg_write = 1'b0;
    reg_addr  = 4'd0;
  endtask

  // Reduction XOR is x when any bit is x or z. Icarus 13 mishandles
  // $isunknown passed on as a task argument, so it is not used here.
  task automatic check_known(input string when);
    logic [60:0] observed;

    observed = {band, therm, lsb, inj_en, sd, pw, nsel, lock, lol, cal_fail, state, code};
    check((^observed) !== 1'bx, $sformatf("outputs known %s: %b", when, observed));
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      check((^reg_rdata) !== 1'bx, $sformatf("register %0d known %s: %b", address, when, reg_rdata));
    end
    reg_addr = 4'd0;
  endtask

  // reset from time zero, as the supply ramps
  initial begin
    rst_n = 1'b0;
    #1 check_known("at time zero");
    repeat (3) @(posedge ckr);
    #100 check_known("in reset with CKR running");
    check(inj_en === 1'b0 && lock === 1'b0 && lol === 1'b0 && cal_fail === 1'b0,
          "injection, LOCK, LOL and CAL_FAIL low in reset");
    check(band === 5'd16 && code === 10'd512 && nsel === 5'd16, "presets on the outputs in reset");
    check(therm === thermometer(10'd512) && lsb === 6'd0, "DAC decode of the preset in reset");

    @(negedge ckr);
    rst_n = 1'b1;
    #1 check_known("just after reset");
    @(posedge ckr);
    #100 check(dut.loop_rst_n === 1'b0, "the loop still in reset one edge after the release");
    @(posedge ckr);
    #100 check(dut.loop_rst_n === 1'b1, "the loop out of reset two edges after the release");
    for (int step = 0; step < 12; step++) begin
      repeat (100) @(posedge ckr);
      #100 check_known($sformatf("%0d cycles into the cold start", 100 * (step + 1)));
    end
    check(state === 4'd6 && lock === 1'b1, $sformatf("tracking and locked after the cold start (state %0d)", state));

    // an illegal N in lock: flagged, LOCK low, codes, band and injection held
    for (int round = 0; round < 2; round++) begin
      logic [4:0] held_band;
      logic [9:0] held_code;
      int         n;

      n = (round == 0) ? 13 : 0;
      held_band = band;
      held_code = code;
      write_register(1, 16'(n));
      #100 check(cal_fail === 1'b1, $sformatf("N %0d flagged as soon as it is written", n));
      @(posedge ckr);
      #100 check(lock === 1'b0, $sformatf("N %0d: LOCK low at the next edge", n));
      for (int i = 0; i < 200; i++) begin
        @(posedge ckr);
        #100 check(state === 4'd6 && band === held_band && code === held_code && inj_en === 1'b1
                   && cal_fail === 1'b1 && lock === 1'b0,
                   $sformatf("N %0d: the loop held (state %0d, band %0d, code %0d)", n, state, band, code));
      end
      write_register(1, 16'd16);
      repeat (400) @(posedge ckr);
      #100 check(cal_fail === 1'b0 && lock === 1'b1 && state === 4'd6,
                 $sformatf("N 16 back after N %0d: locked again (state %0d)", n, state));
    end

    // second reset, off the clock edge
    #333 rst_n = 1'b0;
    #1 check_known("in a second reset");
    check(state === 4'd0 && inj_en === 1'b0 && lock === 1'b0, "second reset clears state, injection and LOCK");
    repeat (4) @(posedge ckr);
    @(negedge ckr);
    rst_n = 1'b1;
    repeat (50) @(posedge ckr);
    #100 check_known("after the second reset");

    report("naplock_reset_tb");
  end

endmodule
