`timescale 1ps/1ps

// Every output of naplock_logic, and every register read, must be known from
// time zero, through reset, through a cold start and after a second reset.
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
  logic [1:0]  sd;
  logic [2:0]  pw;
  logic [4:0]  nsel;
  logic        lock;
  logic        lol;
  logic        cal_fail;
  logic [3:0]  state;
  logic [9:0]  code;

  naplock_logic #(.RESET_WAIT(16'd20)) dut (.*);

  naplock_ring_model ring (.ckr(ckr), .band(band), .code(code), .nsel(nsel), .inj_en(inj_en),
                           .s(s), .div(div));

  always #1250 ckr = ~ckr;

  // Reduction XOR is x when any bit is x or z. Icarus 13 mishandles
  // $isunknown passed on as a task argument, so it is not used here.
  task automatic check_known(input string when);
    logic [58:0] observed;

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
    for (int step = 0; step < 12; step++) begin
      repeat (100) @(posedge ckr);
      #100 check_known($sformatf("%0d cycles into the cold start", 100 * (step + 1)));
    end
    check(state === 4'd6 && lock === 1'b1, $sformatf("tracking and locked after the cold start (state %0d)", state));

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
