`timescale 1ps/1ps

// DIV-domain edge counter and missing-REF detector. The counter runs in Gray
// code on DIV and is read on CKR through two flops, so a sample taken while a
// DIV edge is in flight reads either the old or the new count. The detector
// watches a CKR/4 square wave from the DIV side, raises ref_missing once it has
// stood still for MISSING_CYCLES DIV cycles, and toggles pause_flag each time,
// so the CKR side sees every pause once CKR returns.
module naplock_divcount #(
  parameter int WIDTH          = 10,
  parameter int MISSING_CYCLES = 8
) (
  input  logic             ckr,
  input  logic             rst_n,
  input  logic             div,
  output logic [WIDTH-1:0] div_count,
  output logic             ref_missing,
  output logic             pause
);

  logic [1:0]       div_reset_sync;
  logic             div_rst_n;
  logic [WIDTH-1:0] div_binary;
  logic [WIDTH-1:0] div_binary_next;
  logic [WIDTH-1:0] div_gray;
  logic [1:0]       ref_wave_sync;
  logic             ref_wave_last;
  logic [3:0]       quiet_cycles;
  logic             pause_flag;

  logic [1:0]       ref_wave_count;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [2:0]       pause_sync;

  // DIV side: reset released on DIV
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n)
      div_reset_sync <= 2'b00;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign div_rst_n = div_reset_sync[1];

  // Gray counter, registered so that each DIV edge flips exactly one flop
  assign div_binary_next = div_binary + 1'b1;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  // missing-REF detector
  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      ref_wave_sync <= 2'b00;
      ref_wave_last <= 1'b0;
      quiet_cycles  <= '0;
      ref_missing   <= 1'b0;
      pause_flag    <= 1'b0;
    end else begin
      ref_wave_sync <= {ref_wave_sync[0], ref_wave_count[1]};
      ref_wave_last <= ref_wave_sync[1];
      if (ref_wave_sync[1] != ref_wave_last)
        quiet_cycles <= '0;
      else if (quiet_cycles != 4'hf)
        quiet_cycles <= quiet_cycles + 1'b1;
      ref_missing <= quiet_cycles >= 4'(MISSING_CYCLES);
      if (quiet_cycles >= 4'(MISSING_CYCLES) && !ref_missing)
        pause_flag <= ~pause_flag;
    end
  end

  // CKR side
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      ref_wave_count <= '0;
      gray_meta      <= '0;
      gray_sync      <= '0;
      pause_sync     <= '0;
    end else begin
      ref_wave_count <= ref_wave_count + 1'b1;
      gray_meta      <= div_gray;
      gray_sync      <= gray_meta;
      pause_sync     <= {pause_sync[1:0], pause_flag};
    end
  end

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : gray_decode
    assign div_count[i] = ^(gray_sync >> i);
  end

  assign pause = pause_sync[2] ^ pause_sync[1];

endmodule
