`timescale 1ps/1ps

// Ring phase at the injection instant, in sixths of a period, from the tap
// samples S0 = P1>N1, S1 = P2>N2 and S2 = P3>N3. The two lock states sit half
// a period apart, so early and late are judged on the sextant modulo 3: a
// sample in class target is early, one in class target-1 is late.
module naplock_sextant (
  input  logic [2:0] s,
  input  logic [1:0] target,
  output logic [2:0] sextant,
  output logic       valid,
  output logic       early,
  output logic       late
);

  logic [1:0] sextant_class;
  logic [1:0] boundary;
  logic [1:0] before_boundary;

  // code to sextant, s = {S2, S1, S0}
  always_comb begin
    valid = 1'b1;
    case (s)
      3'b011:  sextant = 3'd0;
      3'b001:  sextant = 3'd1;
      3'b101:  sextant = 3'd2;
      3'b100:  sextant = 3'd3;
      3'b110:  sextant = 3'd4;
      3'b010:  sextant = 3'd5;
      default: begin
        sextant = 3'd0;
        valid   = 1'b0;
      end
    endcase
  end

  always_comb begin
    case (sextant)
      3'd0, 3'd3: sextant_class = 2'd0;
      3'd1, 3'd4: sextant_class = 2'd1;
      default:    sextant_class = 2'd2;
    endcase
  end

  // target 3 is the same boundary as target 0
  assign boundary = (target == 2'd3) ? 2'd0 : target;

  always_comb begin
    case (boundary)
      2'd0:    before_boundary = 2'd2;
      2'd1:    before_boundary = 2'd0;
      default: before_boundary = 2'd1;
    endcase
  end

  assign early = valid && (sextant_class == boundary);
  assign late  = valid && (sextant_class == before_boundary);

endmodule
