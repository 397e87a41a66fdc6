`timescale 1ps/1ps

// Compiled after rtl/naplock_cosim.sv, so the PRESET macros are those of the run.
module naplock_cosim_tb;

  localparam int PERIOD = 2500;

  logic        rst_n;
  logic        ckr = 1'b0;
  logic        div = 1'b0;
  logic [2:0]  s = 3'b000;
  logic [31:0] dout;

  int failures = 0;

  naplock_cosim dut (.din({rst_n, ckr, div, s}), .dout(dout));

  always #(PERIOD / 2) ckr = ~ckr;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic logic [14:0] thermometer(input logic [9:0] value);
    for (int i = 0; i < 15; i++)
      thermometer[i] = value[9:6] > i;
  endfunction

  task automatic check_fields(input logic [9:0] code, input string when);
    logic [9:0] preset_band;
    logic [9:0] preset_nsel;

    preset_band = `PRESET_BAND;
    preset_nsel = `PRESET_NSEL;
    check((^dout) !== 1'bx, $sformatf("dout known %s: %b", when, dout));
    check(dout[31] === 1'(`PRESET_INJ_EN), $sformatf("INJ_EN in dout[31] %s", when));
    check(dout[30:26] === preset_band[4:0], $sformatf("B in dout[30:26] %s: %b", when, dout[30:26]));
    check(dout[25:21] === preset_nsel[4:0], $sformatf("NS in dout[25:21] %s: %b", when, dout[25:21]));
    check(dout[20:6] === thermometer(code), $sformatf("T in dout[20:6] %s: %b", when, dout[20:6]));
    check(dout[5:0] === code[5:0], $sformatf("L in dout[5:0] %s: %b", when, dout[5:0]));
  endtask

  initial begin
    logic [9:0] preset_code;
    int         step;

    preset_code = `PRESET_CODE;
    step = `PRESET_FTL_EN ? (1 << `PRESET_GAIN_SHIFT) / 4096 : 0;
    step = `PRESET_POLARITY ? step : -step;
    rst_n = 1'b0;
    #1 check_fields(preset_code, "in reset");
    repeat (2) @(posedge ckr);
    @(negedge ckr);
    rst_n = 1'b1;
    #1 check_fields(preset_code, "after reset");

    // late for target 0 is sextant 5, or sextant 2 in the other lock state
    @(negedge ckr);
    s = 3'b010;
    repeat (6) @(posedge ckr);
    @(negedge ckr);
    s = 3'b101;
    repeat (4) @(posedge ckr);
    @(negedge ckr);
    s = 3'b001;
    repeat (3) @(posedge ckr);
    #100 check_fields(10'(int'(preset_code) + 10 * step), "after ten late cycles");

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "naplock_cosim_tb failed");
    $finish;
  end

endmodule
