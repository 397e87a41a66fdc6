`timescale 1ps/1ps

// Injection pulse width from N and the band code, or the trim override. The
// table holds one entry for every legal N and band; an illegal N reads the
// middle setting.
module naplock_pwtable (
  input  logic [4:0] nsel,
  input  logic [4:0] band,
  input  logic       override,
  input  logic [2:0] override_value,
  output logic [2:0] pw
);

  localparam logic [2:0] PW_MIDDLE = 3'd4;

  // PW setting for each band, band 31 leftmost, one row for each N. The band code
  // no longer tells the corners apart at a given N, so each row holds one setting,
  // the one that keeps the pulse nearest 0.2 to 0.3 of the period over the corners.
  localparam logic [95:0] PW_N14 = {
    3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4,
    3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4
  };
  localparam logic [95:0] PW_N15 = {
    3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3,
    3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3
  };
  localparam logic [95:0] PW_N16 = {
    3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3,
    3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3, 3'd3
  };
  localparam logic [95:0] PW_N17 = {
    3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2,
    3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2
  };
  localparam logic [95:0] PW_N18 = {
    3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2,
    3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2
  };

  logic [95:0] row;
  logic [2:0]  entry;

  always_comb begin
    case (nsel)
      5'd14:   row = PW_N14;
      5'd15:   row = PW_N15;
      5'd16:   row = PW_N16;
      5'd17:   row = PW_N17;
      5'd18:   row = PW_N18;
      default: row = {32{PW_MIDDLE}};
    endcase
  end

  assign entry = row[3 * band +: 3];

  assign pw = override ? override_value : entry;

endmodule
