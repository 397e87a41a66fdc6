`timescale 1ps/1ps

// SMP alignment. In TRACK we drop one injection pulse now and then and read
// the sample taken a reference cycle later, whose early or late is the sign of
// the correction each pulse makes, and READS agreeing reads step SD by one.
// On entry to TRACK, and while the correction estimated from the code's
// offset against a reference code stays large, SD first takes a coarse step
// from that estimate. SD is kept for each lock state, because the sampler's
// offset flips with it.
module naplock_align #(
  parameter int READS      = 16,
  parameter int HOLD_CODES = 16,
  parameter int DROP_LIMIT = 20
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               load,
  input  logic               clear,
  input  logic [5:0]         preset,
  input  logic [4:0]         period,
  input  logic [3:0]         track_shift,
  input  logic [4:0]         scale,
  input  logic [2:0]         sextant,
  input  logic [1:0]         target,
  input  logic               early,
  input  logic               late,
  input  logic [9:0]         code,
  input  logic               code_load,
  input  logic [9:0]         code_value,
  input  logic signed [15:0] gain,
  output logic               drop,
  output logic               skip,
  output logic               half,
  output logic [5:0]         sd
);

  localparam logic [5:0]  SD_TOP  = 6'd63;
  localparam int          HOLD_BITS = 20;
  // est is in units of T / 196608, and DROP_LIMIT in T / 1024
  localparam logic [23:0] EST_LIMIT = 24'(DROP_LIMIT * 192);

  logic [6:0]               period_cycles;
  logic [6:0]               timer;
  logic [2:0]               dropped;
  logic                     read;
  logic                     counts;
  logic signed [6:0]        votes;
  logic [5:0]               store [2];
  logic                     running;

  logic [9:0]               reference;
  logic                     refreshed;
  logic [6:0]               normal_count;
  logic [6:0]               early_count;
  logic [6:0]               late_count;
  logic                     balanced;
  logic [HOLD_BITS-1:0]     hold;
  logic [HOLD_BITS-1:0]     hold_cycles;
  logic [7:0]               reads;
  logic [3:0]               read_count;
  logic [7:0]               reads_next;
  logic [3:0]               reads_early;
  logic                     reads_balanced;

  logic [1:0]               boundary;
  logic [3:0]               from_boundary;
  logic signed [10:0]       offset_codes;
  logic signed [12:0]       gain_clamped;
  logic signed [23:0]       est;
  logic [23:0]              est_size;
  logic                     est_large;
  logic signed [29:0]       scaled;
  logic signed [15:0]       coarse_raw;
  logic signed [6:0]        coarse;
  logic signed [7:0]        coarse_sum;
  logic [5:0]               coarse_sd;
  logic                     entry;
  logic                     interval_end;
  logic                     coarse_go;
  logic                     fine_up;
  logic                     fine_down;
  logic                     stepped;

  // lock state of a sample: 0 around the target boundary, 1 around the one opposite
  assign boundary      = (target == 2'd3) ? 2'd0 : target;
  assign from_boundary = ({1'b0, sextant} + 4'd7 - {2'b00, boundary}) % 4'd6;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      half <= 1'b0;
    else if (!load && !skip && (early || late))
      half <= from_boundary >= 4'd3;
  end

  assign sd = load ? preset : store[half];

  // the period counts in fours, 8 cycles at least
  assign period_cycles = (period < 5'd2) ? 7'd8 : {period, 2'b00};

  // INJ_EN low through the cycle after CKR edge k drops the pulse at REF edge
  // k + 1. The sample taken in that pulse reaches the logic two edges later
  // and lacks the part of the pulse ahead of SMP, and the one taken at REF
  // edge k + 2, the read, one edge after that. Neither is a normal sample.
  assign skip = dropped[1] || dropped[2];
  assign read = dropped[2];

  // A drop is made only from a balanced interval, so every read that follows
  // one comes from a ring that the FTL had settled.
  assign counts = running && read && (early ^ late);

  // drops held for HOLD_CODES codes of the tracking gear after an SD step
  assign hold_cycles = (track_shift <= 4'd12) ? HOLD_BITS'(HOLD_CODES) << (4'd12 - track_shift)
                                              : HOLD_BITS'(HOLD_CODES) >> (track_shift - 4'd12);

  // early and late each at least a quarter of the interval's normal samples
  assign balanced = {early_count, 2'b00} >= {2'b00, normal_count}
                 && {late_count, 2'b00} >= {2'b00, normal_count}
                 && normal_count != 7'd0;

  // Correction estimated from the code: gain is the calibration's error
  // change over 512 codes in sextants over 64 cycles, so est is the
  // correction in T / 196608, of the sign of the correction.
  assign offset_codes = $signed({1'b0, code}) - $signed({1'b0, reference});
  assign gain_clamped = (gain > 16'sd4095) ? 13'sd4095 : (gain < -16'sd4095) ? -13'sd4095 : 13'(gain);
  assign est          = offset_codes * gain_clamped;
  assign est_size     = est[23] ? 24'(-est) : 24'(est);
  assign est_large    = est_size > EST_LIMIT && !refreshed;

  // scale is SD codes for a correction of T/12, and a positive correction needs an earlier SMP
  assign scaled     = -(30'(est) * $signed({1'b0, scale}));
  assign coarse_raw = 16'((scaled + 30'sd8192) >>> 14);
  assign coarse     = (coarse_raw > 16'sd63) ? 7'sd63 : (coarse_raw < -16'sd63) ? -7'sd63 : 7'(coarse_raw);
  assign coarse_sum = $signed({2'b00, store[half]}) + 8'(coarse);
  assign coarse_sd  = (coarse_sum < 0) ? 6'd0 : (coarse_sum > 8'sd63) ? SD_TOP : 6'(coarse_sum);

  assign entry        = run && !running;
  assign interval_end = running && (timer == 7'd0 || timer >= period_cycles);
  assign coarse_go    = entry || (interval_end && hold == '0 && balanced && est_large);

  // a later SMP moves the lock point toward the ring's lagging side, which is
  // where an early read says the stable zero lies
  assign fine_up   = counts && early && votes == 7'(READS - 1);
  assign fine_down = counts && late && votes == -7'(READS - 1);
  assign stepped   = (coarse_go && coarse_sd != store[half]) || fine_up || fine_down;

  // the last eight reads since a step, three to five of them early
  assign reads_next = {reads[6:0], early};

  always_comb begin
    reads_early = '0;
    for (int i = 0; i < 8; i++)
      reads_early += 4'(reads_next[i]);
  end

  assign reads_balanced = read_count >= 4'd7 && reads_early >= 4'd3 && reads_early <= 4'd5;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      timer        <= '0;
      drop         <= 1'b0;
      dropped      <= '0;
      votes        <= '0;
      store[0]     <= '0;
      store[1]     <= '0;
      normal_count <= '0;
      early_count  <= '0;
      late_count   <= '0;
      hold         <= '0;
      reads        <= '0;
      read_count   <= '0;
      reference    <= '0;
      refreshed    <= 1'b0;
    end else begin
      running <= run;
      dropped <= {dropped[1:0], drop};
      drop    <= 1'b0;

      // Reference code, the code at which the correction is zero. A hop keeps
      // the code's offset from it, and eight balanced reads refresh it. The
      // estimate serves only from TRACK's entry to the first refresh, because
      // drift moves the code as well and reads as correction once the
      // reference is old.
      if (!running)
        refreshed <= 1'b0;
      if (code_load && !running)
        reference <= code_value;
      else if (code_load)
        reference <= 10'($signed({1'b0, code_value}) + $signed({1'b0, reference}) - $signed({1'b0, code}));
      else if (load)
        reference <= code;
      else if (counts && reads_balanced && !stepped) begin
        reference <= code;
        refreshed <= 1'b1;
      end


      // interval counts
      if (!running || interval_end) begin
        normal_count <= '0;
        early_count  <= '0;
        late_count   <= '0;
      end else if (!skip && normal_count != 7'd127) begin
        normal_count <= normal_count + 1'b1;
        early_count  <= early_count + 7'(early);
        late_count   <= late_count + 7'(late);
      end

      if (hold != '0 && running)
        hold <= hold - 1'b1;

      if (load) begin
        store[0]   <= preset;
        store[1]   <= preset;
        votes      <= '0;
        timer      <= '0;
        hold       <= '0;
        read_count <= '0;
      end else if (run) begin
        if (entry || interval_end)
          timer <= period_cycles - 1'b1;
        else
          timer <= timer - 1'b1;

        if (interval_end && !coarse_go && hold == '0 && balanced && !est_large)
          drop <= 1'b1;

        if (coarse_go) begin
          store[half] <= coarse_sd;
          votes       <= '0;
        end else if (fine_up) begin
          votes <= '0;
          if (store[half] != SD_TOP)
            store[half] <= store[half] + 1'b1;
        end else if (fine_down) begin
          votes <= '0;
          if (store[half] != 6'd0)
            store[half] <= store[half] - 1'b1;
        end else if (counts) begin
          votes <= early ? votes + 1'b1 : votes - 1'b1;
        end

        if (stepped)
          hold <= hold_cycles;
        if (stepped || entry) begin
          read_count <= '0;
        end else if (counts) begin
          reads      <= reads_next;
          read_count <= (read_count == 4'd8) ? 4'd8 : read_count + 1'b1;
        end
      end else if (clear) begin
        votes      <= '0;
        read_count <= '0;
      end
    end
  end

endmodule
