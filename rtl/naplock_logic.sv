`timescale 1ps/1ps

// naplock's loop logic on CKR. The three tap samples from the detector are
// registered, decoded to a sextant and to early or late, and drive the FTL
// integrator that sets the DAC. Band, divide ratio and injection enable come
// straight from the configuration inputs, which a register block and the
// start-up sequencer will drive.
module naplock_logic (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [2:0]  s,
  input  logic        div,

  // configuration
  input  logic [4:0]  cfg_band,
  input  logic [9:0]  cfg_code,
  input  logic        cfg_code_load,
  input  logic [4:0]  cfg_nsel,
  input  logic        cfg_inj_en,
  input  logic        cfg_ftl_en,
  input  logic [3:0]  cfg_gain_shift,
  input  logic [1:0]  cfg_target,
  input  logic        cfg_polarity,

  // analog controls
  output logic [4:0]  b,
  output logic [14:0] t,
  output logic [5:0]  l,
  output logic        inj_en,
  output logic [4:0]  ns,

  // observation
  output logic [9:0]  code,
  output logic [2:0]  sextant,
  output logic        sextant_valid,
  output logic        early,
  output logic        late
);

  logic [2:0] s_q;

  // S changes on CKR's falling edge in the detector, half a cycle clear of here
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      s_q <= 3'b000;
    else
      s_q <= s;
  end

  naplock_sextant sextant_decode (
    .s       (s_q),
    .target  (cfg_target),
    .sextant (sextant),
    .valid   (sextant_valid),
    .early   (early),
    .late    (late)
  );

  naplock_ftl ftl (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .enable     (cfg_ftl_en),
    .early      (early),
    .late       (late),
    .polarity   (cfg_polarity),
    .gain_shift (cfg_gain_shift),
    .load       (cfg_code_load),
    .load_code  (cfg_code),
    .code       (code),
    .t          (t),
    .l          (l)
  );

  // static controls
  assign b      = cfg_band;
  assign ns     = cfg_nsel;
  assign inj_en = cfg_inj_en;

endmodule
