`timescale 1ps/1ps

// The alignment loop against the behavioural ring, whose sampling point moves
// 0.25 ps a SD code, so that SD's ends lie 8 ps either side of the mid code. In
// TRACK INJ_EN must fall for exactly one cycle in 32 and nowhere else, and the
// FTL must not move on the two samples around a dropped pulse. From SD 0, 60
// and 32, with the sampler 0 or +3 ps late, SD must settle within one code of
// the value that puts the sampling point on the ring's stable zero. The loop
// must hold with FTL hold and follow the register when it is disabled.
module naplock_align_tb;

  `include "naplock_check.svh"

  localparam real STEP_PS = 0.25;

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

  // watchers
  int   drops_outside_track = 0;
  int   skipped_moves = 0;

  always @(posedge ckr) begin
    if (state != 4'd6 && state != 4'd0 && inj_en === 1'b0 && dut.injection)
      drops_outside_track++;
    // the FTL's accumulator after an edge whose samples were skipped
    #1;
    if (dut.skip && !dut.ftl.load && dut.ftl.acc_next !== dut.ftl.acc)
      skipped_moves++;
  end

  task automatic write_register(input int address, input logic [15:0] value);
    @(negedge ckr);
    reg_addr  = 4'(address);
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ckr);
    reg_write = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #100;
  endtask

  // cold start at N = 16 with SD preset, tracking at 1/64 code a cycle
  task automatic cold_start(input logic [3:0] preset);
    rst_n = 1'b0;
    cycles(3);
    @(negedge ckr);
    rst_n = 1'b1;
    write_register(4, 16'h0016);
    write_register(5, 16'h4100 | 16'(preset));
    for (int i = 0; i < 3000 && state != 4'd6; i++)
      cycles(1);
    check(state === 4'd6 && lock === 1'b1, "locked after the cold start");
    check(sd === {preset, 2'b00}, $sformatf("SD starts from the register's %0d, got %0d", preset, sd));
  endtask

  // INJ_EN over 320 tracking cycles: ten single-cycle drops, 32 apart
  task automatic check_drops();
    int lows;
    int runs;
    int last_low;
    int spacing_errors;
    logic previous;

    lows = 0;
    runs = 0;
    last_low = -1;
    spacing_errors = 0;
    previous = 1'b1;
    for (int i = 0; i < 320; i++) begin
      cycles(1);
      if (inj_en === 1'b0) begin
        lows++;
        if (previous === 1'b1)
          runs++;
        if (last_low >= 0 && i - last_low != 32)
          spacing_errors++;
        last_low = i;
      end
      previous = inj_en;
    end
    check(lows == 10 && runs == 10 && spacing_errors == 0,
          $sformatf("INJ_EN low %0d cycles in %0d runs, %0d spacings not 32", lows, runs, spacing_errors));
  endtask

  task automatic settle(input logic [3:0] preset, input real offset_ps, input int expected);
    ring.sampler_offset = offset_ps * 1.0e-12 * 6.4e9;
    cold_start(preset);
    cycles(20000);
    check(sd >= 6'(expected - 1) && sd <= 6'(expected + 1) && lock === 1'b1,
          $sformatf("from SD %0d with the sampler %.0f ps late: SD %0d, expected %0d", 4 * preset, offset_ps, sd,
                    expected));
    $display("from SD %0d, sampler %.0f ps late: SD %0d after 20000 cycles (expected %0d), code %0d",
             4 * preset, offset_ps, sd, expected, code);
  endtask

  initial begin
    logic [5:0] held;

    ring.sd_step = STEP_PS * 1.0e-12 * 6.4e9;

    cold_start(4'd8);
    check_drops();
    check(drops_outside_track == 0, $sformatf("%0d pulses dropped outside TRACK", drops_outside_track));
    check(skipped_moves == 0, $sformatf("the FTL moved on %0d skipped samples", skipped_moves));

    // FTL hold stops the drops and keeps SD
    write_register(0, 16'h0041);
    held = sd;
    for (int i = 0; i < 200; i++) begin
      cycles(1);
      check(inj_en === 1'b1 && sd === held, "no drop and SD held while the FTL is held");
    end
    write_register(0, 16'h0001);

    // disabled, SD follows the register
    write_register(5, 16'h400b);
    cycles(1);
    check(sd === 6'd44, $sformatf("disabled loop: SD follows the register, got %0d", sd));
    for (int i = 0; i < 100; i++) begin
      cycles(1);
      check(inj_en === 1'b1, "no drop with the loop disabled");
    end

    // convergence from either end, and the sign: a late sampler needs less SD
    settle(4'd0, 0.0, 32);
    settle(4'd15, 0.0, 32);
    settle(4'd8, 3.0, 20);
    settle(4'd8, -3.0, 44);
    check(skipped_moves == 0, $sformatf("the FTL moved on %0d skipped samples", skipped_moves));

    report("naplock_align_tb");
  end

endmodule
