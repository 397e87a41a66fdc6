`timescale 1ps/1ps

// naplock's loop logic on CKR, with a DIV-clocked edge counter and missing-REF
// detector. The sequencer calibrates range, band and DAC code with injection
// off. With injection on and the code held it then finds the FTL's target
// boundary and SD's start code, the FTL holds the ring on N x REF from the
// sampled sextant, and the alignment loop keeps SD on the curve's stable zero.
// The lock detector compares DIV against CKR and shortens the relock after a
// REF pause.
module naplock_logic #(
  parameter logic [15:0] RESET_CTRL = 16'h0001,
  parameter logic [15:0] RESET_NSEL = 16'd16,
  parameter logic [15:0] RESET_BAND = 16'h0050,
  parameter logic [15:0] RESET_CODE = 16'd512,
  parameter logic [15:0] RESET_FTL  = 16'h3617,
  parameter logic [15:0] RESET_TRIM = 16'h4420,
  parameter logic [15:0] RESET_WAIT = 16'd120,
  parameter logic [15:0] RESET_LOCK = 16'h3200,
  parameter logic [15:0] RESET_CAL  = 16'h5420,
  parameter logic [15:0] RESET_HOP  = 16'h0110,
  parameter int          PHASE_SETTLE = 8,
  parameter int          ALIGN_READS = 16,
  parameter int          ALIGN_HOLD_CODES = 16,
  parameter int          ALIGN_DROP_LIMIT = 20
) (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        div,
  input  logic [2:0]  s,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [1:0]  coarse,
  output logic [2:0]  coarse_therm,
  output logic [14:0] therm,
  output logic [5:0]  lsb,
  output logic        inj_en,
  output logic [5:0]  sd,
  output logic [2:0]  pw,
  output logic [4:0]  nsel,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic [3:0]  state,
  output logic [9:0]  code
);

  localparam logic [4:0] RESET_N = (RESET_NSEL >= 16'd14 && RESET_NSEL <= 16'd18) ? RESET_NSEL[4:0] : 5'd16;

  // registers
  logic [15:0] ctrl_reg;
  logic [15:0] nsel_reg;
  logic [15:0] band_reg;
  logic [15:0] code_reg;
  logic [15:0] ftl_reg;
  logic [15:0] trim_reg;
  logic [15:0] wait_reg;
  logic [15:0] lock_reg;
  logic [15:0] cal_reg;
  logic [15:0] hop_reg;
  logic [15:0] status;

  // reset release
  logic [1:0]  reset_sync;
  logic        loop_rst_n;

  // sampling and decode
  logic [2:0]  s_q;
  logic [2:0]  sextant;
  logic        sextant_valid;
  logic        early;
  logic        late;

  // DIV counter and measurements
  logic [9:0]  div_count;
  logic        ref_missing;
  logic [1:0]  ref_missing_sync;
  logic        pause;
  logic        measure_start;
  logic [7:0]  measure_cycles;
  logic        measure_busy;
  logic        measure_done;
  logic [9:0]  measure_count;
  logic signed [15:0] measure_error;
  logic        divide_start;
  logic signed [23:0] divide_numerator;
  logic signed [15:0] divide_denominator;
  logic        divide_busy;
  logic        divide_done;
  logic        divide_by_zero;
  logic signed [15:0] divide_quotient;

  // sequencer and loop
  logic [4:0]  sequencer_band;
  logic [1:0]  sequencer_range;
  logic        code_load;
  logic [9:0]  code_value;
  logic        injection;
  logic        acquire;
  logic        track;
  logic        lock_enable;
  logic        relock_allowed;
  logic        locked;
  logic        relocked;
  logic [4:0]  calibrated_band;
  logic [1:0]  calibrated_range;
  logic [9:0]  calibrated_code;
  logic signed [15:0] calibrated_gain;
  logic signed [11:0] landing_down;
  logic        landing_down_valid;
  logic signed [11:0] landing_up;
  logic        landing_up_valid;
  logic signed [15:0] last_error;
  logic        lock_raw;
  logic        loop_hold;

  // alignment loop
  logic        align_run;
  logic        align_load;
  logic        drop;
  logic        skip;
  logic        normal_early;
  logic        normal_late;
  logic        normal_valid;
  logic        lock_half;
  logic        ftl_load;
  logic [9:0]  ftl_load_code;

  // target and SD search
  logic        find_target;
  logic        phase;
  logic        phase_done;
  logic        phase_drop;
  logic [5:0]  phase_sd;
  logic [1:0]  found_target;
  logic        phase_limited;
  logic [1:0]  target;
  logic [5:0]  sd_preset;
  logic        after_phase;

  // N as applied
  logic        legal_n;
  logic [4:0]  applied_n;
  logic [4:0]  n_out;

  // control fields
  logic        run;
  logic        skip_cal;
  logic        band_override;
  logic        code_override;
  logic        injection_override;
  logic        injection_value;
  logic        ftl_hold;
  logic        restart;
  logic        polarity;

  assign run                = ctrl_reg[0];
  assign skip_cal           = ctrl_reg[1];
  assign band_override      = ctrl_reg[2];
  assign code_override      = ctrl_reg[3];
  assign injection_override = ctrl_reg[4];
  assign injection_value    = ctrl_reg[5];
  assign ftl_hold           = ctrl_reg[6];
  assign restart            = ctrl_reg[7];
  assign polarity           = ftl_reg[8];

  // Target field 3 leaves the target and SD's start code to the search.
  assign find_target = ftl_reg[10:9] == 2'd3;
  assign target      = find_target ? found_target : ftl_reg[10:9];
  assign sd_preset   = find_target ? phase_sd : trim_reg[5:0];

  // Reset asserts at once and is released on CKR through two flops. The
  // register file keeps the raw reset: with no write under way each of its
  // flops loads its own value, so a release near the edge cannot upset it,
  // and writes issued just after the release are kept.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign loop_rst_n = reset_sync[1];

  naplock_regs #(
    .RESET_CTRL (RESET_CTRL),
    .RESET_NSEL (RESET_NSEL),
    .RESET_BAND (RESET_BAND),
    .RESET_CODE (RESET_CODE),
    .RESET_FTL  (RESET_FTL),
    .RESET_TRIM (RESET_TRIM),
    .RESET_WAIT (RESET_WAIT),
    .RESET_LOCK (RESET_LOCK),
    .RESET_CAL  (RESET_CAL),
    .RESET_HOP  (RESET_HOP)
  ) registers (
    .ckr          (ckr),
    .rst_n        (rst_n),
    .reg_write    (reg_write),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .status       (status),
    .calibrated   ({1'b0, calibrated_band, calibrated_code}),
    .landing_down ({landing_down_valid, phase_limited, target, landing_down}),
    .landing_up   ({landing_up_valid, 3'd0, landing_up}),
    .live         ({1'b0, band, code}),
    .fine_error   (last_error),
    .ctrl         (ctrl_reg),
    .nsel         (nsel_reg),
    .band         (band_reg),
    .code         (code_reg),
    .ftl          (ftl_reg),
    .trim         (trim_reg),
    .wait_cycles  (wait_reg),
    .lock         (lock_reg),
    .cal          (cal_reg),
    .hop          (hop_reg)
  );

  // S changes on CKR's falling edge in the detector, half a cycle clear of here
  always_ff @(posedge ckr or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      s_q              <= 3'b000;
      ref_missing_sync <= 2'b00;
    end else begin
      s_q              <= s;
      ref_missing_sync <= {ref_missing_sync[0], ref_missing};
    end
  end

  naplock_sextant sextant_decode (
    .s       (s_q),
    .target  (target),
    .sextant (sextant),
    .valid   (sextant_valid),
    .early   (early),
    .late    (late)
  );

  // The alignment loop runs only in TRACK, holds through a REF pause and an
  // illegal N, and hands SD back to the register outside the injection states.
  assign align_run  = track && trim_reg[10] && !injection_override && !ftl_hold && !loop_hold;
  assign align_load = !injection || !trim_reg[10] || phase || (acquire && after_phase);

  // Through the ACQUIRE that follows a search the alignment loop keeps the
  // found SD and takes the code as its reference, because the calibrated code
  // carries the injection's own shift and TRACK's coarse step would undo the
  // search.
  always_ff @(posedge ckr or negedge loop_rst_n) begin
    if (!loop_rst_n)
      after_phase <= 1'b0;
    else if (phase)
      after_phase <= 1'b1;
    else if (track || !injection)
      after_phase <= 1'b0;
  end

  naplock_align #(
    .READS      (ALIGN_READS),
    .HOLD_CODES (ALIGN_HOLD_CODES),
    .DROP_LIMIT (ALIGN_DROP_LIMIT)
  ) alignment (
    .ckr         (ckr),
    .rst_n       (loop_rst_n),
    .run         (align_run),
    .load        (align_load),
    .clear       (acquire),
    .preset      (sd_preset),
    .period      (trim_reg[15:11]),
    .track_shift (ftl_reg[3:0]),
    .scale       (ftl_reg[15:11]),
    .sextant     (sextant),
    .target      (target),
    .early       (early),
    .late        (late),
    .code        (code),
    .code_load   (ftl_load),
    .code_value  (ftl_load_code),
    .gain        (calibrated_gain),
    .drop        (drop),
    .skip        (skip),
    .half        (lock_half),
    .sd          (sd)
  );

  // the two samples around a dropped pulse are not normal samples
  assign normal_early = early && !skip;
  assign normal_late  = late && !skip;
  assign normal_valid = sextant_valid && !skip;

  naplock_phasefind #(
    .SETTLE_CYCLES (PHASE_SETTLE)
  ) phase_search (
    .ckr     (ckr),
    .rst_n   (loop_rst_n),
    .run     (phase),
    .restart (pause),
    .sextant (sextant),
    .valid   (sextant_valid),
    .done    (phase_done),
    .drop    (phase_drop),
    .sd      (phase_sd),
    .target  (found_target),
    .limited (phase_limited)
  );

  naplock_divcount div_counter (
    .ckr         (ckr),
    .rst_n       (loop_rst_n),
    .div         (div),
    .div_count   (div_count),
    .ref_missing (ref_missing),
    .pause       (pause)
  );

  naplock_freqmeter frequency (
    .ckr           (ckr),
    .rst_n         (loop_rst_n),
    .start         (measure_start),
    .cycles        (measure_cycles),
    .div_count     (div_count),
    .sextant       (sextant),
    .sextant_valid (sextant_valid),
    .nsel          (nsel_reg[4:0]),
    .busy          (measure_busy),
    .done          (measure_done),
    .count         (measure_count),
    .error         (measure_error)
  );

  naplock_divider interpolation (
    .ckr         (ckr),
    .rst_n       (loop_rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .busy        (divide_busy),
    .done        (divide_done),
    .by_zero     (divide_by_zero),
    .quotient    (divide_quotient)
  );

  naplock_sequencer sequencer (
    .ckr                (ckr),
    .rst_n              (loop_rst_n),
    .run                (run),
    .skip_cal           (skip_cal),
    .restart            (restart),
    .polarity           (polarity),
    .find_target        (find_target),
    .nsel               (nsel_reg[4:0]),
    .preset_band        (band_reg[4:0]),
    .preset_range       (band_reg[6:5]),
    .preset_code        (code_reg[9:0]),
    .wait_cycles        (wait_reg),
    .search_cycles      (cal_reg[7:0]),
    .settle_cycles      (cal_reg[11:8]),
    .search_code        (cal_reg[15:12]),
    .hop_margin         (hop_reg[7:0]),
    .hop_enable         (hop_reg[8]),
    .measure_start      (measure_start),
    .measure_cycles     (measure_cycles),
    .measure_done       (measure_done),
    .measure_count      (measure_count),
    .measure_error      (measure_error),
    .divide_start       (divide_start),
    .divide_numerator   (divide_numerator),
    .divide_denominator (divide_denominator),
    .divide_busy        (divide_busy),
    .divide_done        (divide_done),
    .divide_by_zero     (divide_by_zero),
    .divide_quotient    (divide_quotient),
    .code               (code),
    .locked             (locked),
    .relocked           (relocked),
    .pause              (pause),
    .phase_done         (phase_done),
    .state              (state),
    .band               (sequencer_band),
    .coarse             (sequencer_range),
    .code_load          (code_load),
    .code_value         (code_value),
    .injection          (injection),
    .phase              (phase),
    .acquire            (acquire),
    .track              (track),
    .lock_enable        (lock_enable),
    .relock_allowed     (relock_allowed),
    .hold               (loop_hold),
    .cal_fail           (cal_fail),
    .calibrated_band    (calibrated_band),
    .calibrated_range   (calibrated_range),
    .calibrated_code    (calibrated_code),
    .calibrated_gain    (calibrated_gain),
    .landing_down       (landing_down),
    .landing_down_valid (landing_down_valid),
    .landing_up         (landing_up),
    .landing_up_valid   (landing_up_valid),
    .last_error         (last_error)
  );

  naplock_lockdetect lock_detector (
    .ckr            (ckr),
    .rst_n          (loop_rst_n),
    .enable         (lock_enable),
    .relock         (relock_allowed),
    .restart        (pause),
    .div_count      (div_count),
    .early          (normal_early),
    .late           (normal_late),
    .sextant        (sextant),
    .sextant_valid  (normal_valid),
    .nsel           (nsel_reg[4:0]),
    .window_setting (lock_reg[7:0]),
    .lol_setting    (lock_reg[11:8]),
    .balance_shift  (lock_reg[14:12]),
    .ref_missing    (ref_missing),
    .lock           (lock_raw),
    .locked         (locked),
    .lol            (lol),
    .relocked       (relocked)
  );

  naplock_ftl #(
    .RESET_CODE (RESET_CODE[9:0])
  ) ftl (
    .ckr          (ckr),
    .rst_n        (loop_rst_n),
    .acquire      (acquire && !ftl_hold && !loop_hold),
    .track        (track && !ftl_hold && !loop_hold),
    .early        (normal_early),
    .late         (normal_late),
    .polarity     (polarity),
    .acquire_step (ftl_reg[7:4]),
    .track_shift  (ftl_reg[3:0]),
    .load         (ftl_load),
    .load_code    (ftl_load_code),
    .code         (code),
    .therm        (therm),
    .lsb          (lsb)
  );

  assign ftl_load      = code_load || code_override;
  assign ftl_load_code = code_override ? code_reg[9:0] : code_value;

  // An illegal N never reaches the divider or the PW table, which keep the last legal one.
  assign legal_n = nsel_reg[4:0] >= 5'd14 && nsel_reg[4:0] <= 5'd18;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      applied_n <= RESET_N;
    else if (legal_n)
      applied_n <= nsel_reg[4:0];
  end

  assign n_out = legal_n ? nsel_reg[4:0] : applied_n;

  // range as a thermometer code for R0..R2
  always_comb begin
    for (int i = 0; i < 3; i++)
      coarse_therm[i] = int'(coarse) > i;
  end

  naplock_pwtable pulse_width (
    .nsel           (n_out),
    .band           (band),
    .override       (trim_reg[9]),
    .override_value (trim_reg[8:6]),
    .pw             (pw)
  );

  // analog controls
  assign band   = band_override ? band_reg[4:0] : sequencer_band;
  assign coarse = band_override ? band_reg[6:5] : sequencer_range;
  assign inj_en = injection_override ? injection_value : injection && !drop && !phase_drop;
  assign nsel   = n_out;
  assign lock   = lock_raw;

  assign status = {sd, state, lock_half, loop_hold, ref_missing_sync[1], cal_fail, lol, lock};

endmodule
