// Shared checks for the logic testbenches. Each testbench counts its own
// failures and ends with report().

int failures = 0;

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

// sextant k as {S2, S1, S0}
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

task automatic report(input string name);
  $display("failures = %0d", failures);
  if (failures > 0)
    $fatal(1, "%s failed", name);
  $finish;
endtask
