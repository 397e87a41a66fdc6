`timescale 1ps/1ps

// REF pauses in lock against the behavioural ring. REF (and so CKR) stops for
// 100 ns at eight return phases across one ring period: LOCK must fall while
// REF is absent, no search may start and the acquisition gear must stay off,
// LOCK must return within 20 cycles, and the count window behind it must
// raise no LOL. A return with the ring at (N + 1/2) x REF must not assert
// LOCK. For one long locked stretch the logic's DIV is replaced by a copy of
// CKR whose rising edge falls 1 ps before or after CKR's at random, so that
// one-count sampling errors are common. They must not drop LOCK.
module naplock_refpause_tb;

  `include "naplock_check.svh"

  localparam int  RELOCK_LIMIT = 20;
  localparam real PAUSE_PS = 100000.0;

  logic        ckr = 1'b0;
  logic        rst_n;
  logic        div;
  logic        ring_div;
  logic        aligned_div = 1'b0;
  logic        aligned = 1'b0;
  int          seed = 5;
  logic [2:0]  s;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [1:0]  coarse;
  logic [2:0]  coarse_therm;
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

  naplock_logic #(.RESET_WAIT(16'd20), .RESET_NSEL(16'd18)) dut (.*);

  naplock_ring_model ring (.ckr(ckr), .band(band), .coarse(coarse), .code(code), .nsel(nsel), .inj_en(inj_en),
                           .sd(sd), .s(s), .div(ring_div));

  // DIV rising 1 ps either side of the next CKR edge
  always @(posedge ckr) begin
    int shift;

    shift = ($urandom(seed) % 2 == 0) ? -1 : 1;
    aligned_div <= #(2500 + shift) 1'b1;
    aligned_div <= #(2500 + shift + 1250) 1'b0;
  end

  assign div = aligned ? aligned_div : ring_div;

  logic ref_on = 1'b1;

  always #1250 if (ref_on) ckr = ~ckr;

  // watchers
  int   lock_drops = 0;
  int   lol_rises = 0;
  int   searches = 0;
  int   acquisitions = 0;
  int   relock_drops = 0;
  logic lock_last = 1'b0;
  logic lol_last = 1'b0;

  // windows that read one count off, so the aligned stretch is known to have them
  int   off_by_one = 0;

  always @(posedge ckr) begin
    if (dut.lock_detector.window_end && dut.lock_detector.mismatch == 10'd1)
      off_by_one++;
    if (lock_last && !lock)
      lock_drops++;
    if (!lol_last && lol)
      lol_rises++;
    if (state == 4'd2 || state == 4'd3 || state == 4'd4)
      searches++;
    if (state == 4'd5)
      acquisitions++;
    if (state == 4'd7 && inj_en !== 1'b1)
      relock_drops++;
    lock_last = lock;
    lol_last = lol;
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #100;
  endtask

  initial begin
    int relock_cycles;

    rst_n = 1'b0;
    cycles(3);
    @(negedge ckr);
    rst_n = 1'b1;
    for (int i = 0; i < 3000 && state != 4'd6; i++)
      cycles(1);
    check(state === 4'd6 && lock === 1'b1, "locked after the cold start at N = 18");

    // long lock with DIV on CKR's edges
    @(negedge ckr);
    aligned = 1'b1;
    lock_drops = 0;
    lol_rises = 0;
    off_by_one = 0;
    cycles(4000);
    check(off_by_one >= 5, $sformatf("%0d of 37 windows read one count off", off_by_one));
    check(lock === 1'b1 && lock_drops == 0 && lol_rises == 0,
          $sformatf("4000 locked cycles, DIV on CKR: %0d LOCK drops, %0d LOL", lock_drops, lol_rises));
    @(negedge ckr);
    aligned = 1'b0;
    cycles(300);
    check(lock === 1'b1 && lol === 1'b0, "locked on the ring's DIV again");

    for (int phase = 0; phase < 8; phase++) begin
      logic [5:0] sd_before;
      logic [5:0] sd_back;

      sd_before = sd;
      relock_drops = 0;
      searches = 0;
      acquisitions = 0;
      lol_rises = 0;

      // stop between edges, as a lost reference would
      @(posedge ckr);
      #600 ref_on = 1'b0;
      #40000;
      check(lock === 1'b0, $sformatf("pause %0d: LOCK low 40 ns into the pause", phase));
      #(PAUSE_PS - 40000.0 + 20.0 * phase);
      ref_on = 1'b1;

      relock_cycles = 0;
      while (lock !== 1'b1 && relock_cycles < 200) begin
        @(posedge ckr);
        #100;
        relock_cycles++;
      end
      sd_back = sd;
      check(relock_cycles <= RELOCK_LIMIT,
            $sformatf("pause %0d: LOCK back after %0d cycles", phase, relock_cycles));
      cycles(4 * 108);
      check(lock === 1'b1 && lol_rises == 0 && lol === 1'b0,
            $sformatf("pause %0d: count windows after the relock agree", phase));
      check(searches == 0 && acquisitions == 0,
            $sformatf("pause %0d: no search and no acquisition gear", phase));
      check(relock_drops == 0, $sformatf("pause %0d: %0d pulses dropped in RELOCK", phase, relock_drops));
      check(sd_back === sd_before, $sformatf("pause %0d: SD %0d before, %0d at LOCK's return", phase, sd_before,
                                             sd_back));
      $display("pause %0d: LOCK back after %0d cycles", phase, relock_cycles);
    end

    // a return at (N + 1/2) x REF
    @(posedge ckr);
    #600 ref_on = 1'b0;
    ring.offset = 0.5 * 400.0e6 - (ring.ring_frequency(band, coarse, code) - 18 * 400.0e6);
    #(PAUSE_PS);
    ref_on = 1'b1;
    lock_drops = 0;
    relock_drops = 0;
    for (int i = 0; i < 600; i++) begin
      @(posedge ckr);
      #100;
      check(lock === 1'b0, $sformatf("no LOCK at N + 1/2, cycle %0d after the return", i));
    end
    check(lol === 1'b1, "LOL at N + 1/2");
    check(relock_drops == 0, $sformatf("%0d pulses dropped in the long RELOCK at N + 1/2", relock_drops));

    report("naplock_refpause_tb");
  end

endmodule
