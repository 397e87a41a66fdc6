`timescale 1ps/1ps

module naplock_logic_tb;

  localparam int PERIOD = 2500;

  logic        ckr = 1'b0;
  logic        rst_n;
  logic [2:0]  s = 3'b000;
  logic        div = 1'b0;
  logic [4:0]  cfg_band = 5'd19;
  logic [9:0]  cfg_code = 10'd600;
  logic        cfg_code_load = 1'b0;
  logic [4:0]  cfg_nsel = 5'd16;
  logic        cfg_inj_en = 1'b1;
  logic        cfg_ftl_en = 1'b0;
  logic [3:0]  cfg_gain_shift = 4'd12;
  logic [1:0]  cfg_target = 2'd0;
  logic        cfg_polarity = 1'b1;

  logic [4:0]  b;
  logic [14:0] t;
  logic [5:0]  l;
  logic        inj_en;
  logic [4:0]  ns;
  logic [9:0]  code;
  logic [2:0]  sextant;
  logic        sextant_valid;
  logic        early;
  logic        late;

  int failures = 0;

  // sextant k as {S2, S1, S0}, from the ring's crossing order
  function automatic logic [2:0] sextant_code(input int k);
    case (k)
      0: sextant_code = 3'b011;
      1: sextant_code = 3'b001;
      2: sextant_code = 3'b101;
      3: sextant_code = 3'b100;
      4: sextant_code = 3'b110;
      default: sextant_code = 3'b010;
    endcase
  endfunction

  naplock_logic dut (.*);

  always #(PERIOD / 2) ckr = ~ckr;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Reduction XOR is x when any bit is x or z. Icarus 13 mishandles
  // $isunknown passed on as a task argument, so it is not used here.
  task automatic check_known(input string when);
    logic [47:0] observed;

    observed = {b, t, l, inj_en, ns, code, sextant, sextant_valid, early, late};
    check((^observed) !== 1'bx, $sformatf("outputs known %s: %b", when, observed));
  endtask

  function automatic logic [14:0] thermometer(input logic [9:0] value);
    for (int i = 0; i < 15; i++)
      thermometer[i] = value[9:6] > i;
  endfunction

  task automatic check_dac(input logic [9:0] expected, input string what);
    check(code === expected, $sformatf("%s: code %0d, expected %0d", what, code, expected));
    check(t === thermometer(expected), $sformatf("%s: T %b for code %0d", what, t, expected));
    check(l === expected[5:0], $sformatf("%s: L %b for code %0d", what, l, expected));
  endtask

  // S is driven just after CKR's falling edge, as the detector does
  task automatic drive_s(input logic [2:0] value);
    @(negedge ckr);
    #100 s = value;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #100;
  endtask

  task automatic load_code(input logic [9:0] value);
    @(negedge ckr);
    cfg_code = value;
    cfg_code_load = 1'b1;
    @(negedge ckr);
    cfg_code_load = 1'b0;
  endtask

  // reset, with the clock running
  task automatic test_reset;
    check_known("in reset");
    check_dac(cfg_code, "preset in reset");
    check(b === cfg_band && ns === cfg_nsel && inj_en === cfg_inj_en, "static controls in reset");
    check(early === 1'b0 && late === 1'b0, "neither early nor late in reset");
    @(negedge ckr);
    rst_n = 1'b1;
    #1 check_known("just after reset");
    check_dac(cfg_code, "preset just after reset");
    cycles(1);
    check_known("one cycle after reset");
    check_dac(cfg_code, "preset one cycle after reset");
  endtask

  // every code, every target, both lock states
  task automatic test_decode;
    for (int target = 0; target < 4; target++) begin
      cfg_target = target[1:0];
      for (int value = 0; value < 8; value++) begin
        int expected_sextant;
        int sextant_class;
        int boundary;
        logic expected_valid;

        expected_sextant = -1;
        for (int k = 0; k < 6; k++)
          if (sextant_code(k) == value[2:0])
            expected_sextant = k;
        expected_valid = expected_sextant >= 0;
        sextant_class = expected_sextant % 3;
        boundary = target % 3;

        drive_s(value[2:0]);
        cycles(1);
        check_known("in decode");
        check(sextant_valid === expected_valid, $sformatf("valid for S %b", value[2:0]));
        if (expected_valid) begin
          check(sextant === expected_sextant[2:0],
                $sformatf("S %b gives sextant %0d, expected %0d", value[2:0], sextant, expected_sextant));
          check(early === (sextant_class == boundary),
                $sformatf("early for sextant %0d, target %0d", expected_sextant, target));
          check(late === (sextant_class == (boundary + 2) % 3),
                $sformatf("late for sextant %0d, target %0d", expected_sextant, target));
        end else begin
          check(early === 1'b0 && late === 1'b0, $sformatf("invalid S %b moves nothing", value[2:0]));
        end
      end
    end

    // the other lock state is every sample inverted, three sextants on
    cfg_target = 2'd0;
    for (int k = 0; k < 6; k++) begin
      logic was_early;
      logic was_late;

      drive_s(sextant_code(k));
      cycles(1);
      was_early = early;
      was_late = late;
      drive_s(~sextant_code(k));
      cycles(1);
      check(sextant === 3'((k + 3) % 6), $sformatf("inverted sextant %0d gives %0d", k, sextant));
      check(early === was_early && late === was_late,
            $sformatf("sextant %0d reads alike in both lock states", k));
    end

    // target 0: just past P1's crossing is early, just before it is late
    drive_s(sextant_code(0));
    cycles(1);
    check(early === 1'b1 && late === 1'b0, "sextant 0 is early for target 0");
    drive_s(sextant_code(5));
    cycles(1);
    check(early === 1'b0 && late === 1'b1, "sextant 5 is late for target 0");
    drive_s(sextant_code(3));
    cycles(1);
    check(early === 1'b1 && late === 1'b0, "sextant 3 is early for target 0");
    drive_s(sextant_code(2));
    cycles(1);
    check(early === 1'b0 && late === 1'b1, "sextant 2 is late for target 0");
  endtask

  // Returns the code change over a number of cycles with S held.
  task automatic run_ftl(input logic [2:0] value, input int count, output int change);
    int start;

    drive_s(value);
    cycles(3);
    start = code;
    cycles(count);
    change = int'(code) - start;
  endtask

  task automatic test_integrator;
    int change;

    cfg_target = 2'd0;
    load_code(10'd500);
    cycles(2);
    check_dac(10'd500, "load");

    // disabled, it holds
    cfg_ftl_en = 1'b0;
    run_ftl(sextant_code(5), 8, change);
    check(change == 0, $sformatf("disabled FTL moved by %0d", change));

    cfg_ftl_en = 1'b1;
    cfg_polarity = 1'b1;
    cfg_gain_shift = 4'd12;

    // one code a cycle
    run_ftl(sextant_code(5), 8, change);
    check(change == 8, $sformatf("late raised the code by %0d, expected 8", change));
    run_ftl(sextant_code(0), 8, change);
    check(change == -8, $sformatf("early lowered the code by %0d, expected -8", change));

    // other lock state
    run_ftl(sextant_code(2), 8, change);
    check(change == 8, $sformatf("late in state B raised the code by %0d, expected 8", change));
    run_ftl(sextant_code(3), 8, change);
    check(change == -8, $sformatf("early in state B lowered the code by %0d, expected -8", change));

    // inverted polarity
    cfg_polarity = 1'b0;
    run_ftl(sextant_code(5), 8, change);
    check(change == -8, $sformatf("late with polarity 0 moved the code by %0d, expected -8", change));
    run_ftl(sextant_code(0), 8, change);
    check(change == 8, $sformatf("early with polarity 0 moved the code by %0d, expected 8", change));
    cfg_polarity = 1'b1;

    // a quarter code a cycle
    cfg_gain_shift = 4'd10;
    run_ftl(sextant_code(5), 16, change);
    check(change == 4, $sformatf("gain shift 10 moved the code by %0d in 16 cycles, expected 4", change));
    cfg_gain_shift = 4'd15;
    run_ftl(sextant_code(0), 4, change);
    check(change == -32, $sformatf("gain shift 15 moved the code by %0d in 4 cycles, expected -32", change));
    cfg_gain_shift = 4'd12;

    // dead class and invalid codes hold
    run_ftl(sextant_code(1), 8, change);
    check(change == 0, $sformatf("sextant 1 moved the code by %0d", change));
    run_ftl(3'b000, 8, change);
    check(change == 0, $sformatf("S 000 moved the code by %0d", change));
    run_ftl(3'b111, 8, change);
    check(change == 0, $sformatf("S 111 moved the code by %0d", change));
  endtask

  task automatic test_saturation;
    int change;

    cfg_ftl_en = 1'b1;
    cfg_polarity = 1'b1;
    cfg_target = 2'd0;

    cfg_gain_shift = 4'd12;
    load_code(10'd1020);
    run_ftl(sextant_code(5), 12, change);
    check_dac(10'd1023, "saturated at the top");
    cfg_gain_shift = 4'd15;
    run_ftl(sextant_code(5), 6, change);
    check_dac(10'd1023, "saturated at the top with the largest step");

    cfg_gain_shift = 4'd12;
    load_code(10'd3);
    run_ftl(sextant_code(0), 12, change);
    check_dac(10'd0, "saturated at the bottom");
    cfg_gain_shift = 4'd15;
    run_ftl(sextant_code(0), 6, change);
    check_dac(10'd0, "saturated at the bottom with the largest step");

    // and it leaves the rails again
    cfg_gain_shift = 4'd12;
    run_ftl(sextant_code(5), 5, change);
    check(change == 5, $sformatf("left the bottom rail by %0d, expected 5", change));
  endtask

  task automatic test_thermometer;
    cfg_ftl_en = 1'b0;
    for (int value = 0; value < 1024; value++) begin
      load_code(value[9:0]);
      cycles(1);
      check_dac(value[9:0], "thermometer sweep");
    end
  endtask

  // reset in the middle of a run returns to the preset at once
  task automatic test_reset_again;
    cfg_code = 10'd77;
    cfg_ftl_en = 1'b1;
    drive_s(sextant_code(5));
    cycles(4);
    #300 rst_n = 1'b0;
    #1 check_known("after a second reset");
    check_dac(10'd77, "preset after a second reset");
    check(early === 1'b0 && late === 1'b0, "neither early nor late after a second reset");
    cycles(2);
    check_dac(10'd77, "preset held in reset");
    @(negedge ckr);
    rst_n = 1'b1;
    cycles(1);
    check_known("after the second release");
  endtask

  // reset asserted by an edge at time zero, as d_cosim does
  initial begin
    rst_n = 1'b0;
    #1 check_known("at time zero");
    cycles(3);
    test_reset;
    test_decode;
    test_integrator;
    test_saturation;
    test_thermometer;
    test_reset_again;
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "naplock_logic_tb failed");
    $finish;
  end

endmodule
