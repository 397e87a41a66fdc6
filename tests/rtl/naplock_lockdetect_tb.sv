`timescale 1ps/1ps

// Lock detector on a synthetic DIV count: one-count sampling errors in lock,
// the N +- 1/2 false ratio, a two-count mismatch, a slow slip, the balance of early and
// late, the 6N floor on the window, the relock check after a pause (balanced,
// one-sided, off the boundary and at N + 1/2) and the missing-REF gate.
module naplock_lockdetect_tb;

  `include "naplock_check.svh"

  logic       ckr = 1'b0;
  logic       rst_n;
  logic       enable = 1'b0;
  logic       relock = 1'b0;
  logic       restart = 1'b0;
  logic [9:0] div_count;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic [2:0] sextant = 3'd0;
  logic       sextant_valid = 1'b1;
  logic [4:0] nsel = 5'd16;
  logic [7:0] window_setting = 8'd0;
  logic [3:0] lol_setting = 4'd2;
  logic [2:0] balance_shift = 3'd3;
  logic       ref_missing = 1'b0;
  logic       lock;
  logic       locked;
  logic       lol;
  logic       relocked;

  naplock_lockdetect dut (.*);

  always #1250 ckr = ~ckr;

  // DIV edges per CKR cycle, as a ratio to N, and the chance that a sample
  // reads the count one short (a DIV edge in the flop's aperture)
  real  ratio = 1.0;
  int   slip_percent = 0;
  real  edges = 0.0;
  int   seed = 11;
  int   lock_drops = 0;
  int   lol_rises = 0;
  int   cycle = 0;
  logic sample_lock = 1'b0;
  logic sample_lol = 1'b0;

  // alternate early and late, or hold one of them
  int   balance_mode = 0;

  always @(posedge ckr) begin
    #200;
    cycle++;
    edges = edges + ratio;
    div_count = 10'($rtoi($floor(edges)) - ((($urandom(seed) % 100) < slip_percent) ? 1 : 0));
    case (balance_mode)
      0: begin
        early = $urandom(seed) % 2;
        late = !early;
      end
      1: begin
        early = 1'b1;
        late = 1'b0;
      end
      default: begin
        early = 1'b0;
        late = 1'b0;
      end
    endcase
    if (sample_lock && !lock)
      lock_drops++;
    if (!sample_lol && lol)
      lol_rises++;
    sample_lock = lock;
    sample_lol = lol;
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #400;
  endtask

  task automatic start(input real new_ratio, input int slips, input int mode);
    enable = 1'b0;
    cycles(2);
    ratio = new_ratio;
    slip_percent = slips;
    balance_mode = mode;
    lock_drops = 0;
    lol_rises = 0;
    enable = 1'b1;
  endtask

  initial begin
    int first_lock;

    rst_n = 1'b0;
    div_count = 10'd0;
    cycles(2);
    rst_n = 1'b1;

    // in lock, with one-count errors in a third of the samples
    start(1.0, 33, 0);
    first_lock = -1;
    for (int i = 0; i < 150; i++) begin
      cycles(1);
      if (lock && first_lock < 0)
        first_lock = i;
    end
    check(first_lock >= 96 && first_lock <= 101,
          $sformatf("lock after one 6N window of 96 cycles, at %0d", first_lock));
    cycles(96 * 40);
    check(lock === 1'b1 && lock_drops == 0 && lol === 1'b0 && lol_rises == 0,
          $sformatf("40 windows with sampling errors: lock %b, %0d drops, %0d LOL", lock, lock_drops, lol_rises));

    // the window never shrinks below 6N, and grows above it when asked
    window_setting = 8'd40;
    start(1.0, 0, 0);
    cycles(95);
    check(lock === 1'b0, "a 40-cycle setting still counts 96 cycles");
    window_setting = 8'd200;
    start(1.0, 33, 0);
    cycles(150);
    check(lock === 1'b0, "a 200-cycle window has not ended at 150");
    cycles(60);
    check(lock === 1'b1, "and locks once it has");
    window_setting = 8'd0;

    // N + 1/2 and N - 1/2 at N = 14 and 18, with sampling errors
    for (int n = 14; n <= 18; n += 4) begin
      nsel = 5'(n);
      for (int sign = -1; sign <= 1; sign += 2) begin
        start(1.0 + sign * 0.5 / n, 33, 0);
        cycles(6 * n * 6);
        check(lock === 1'b0 && lock_drops == 0 && lol === 1'b1,
              $sformatf("N %0d %s 1/2: lock %b, LOL %b", n, sign > 0 ? "+" : "-", lock, lol));
      end
    end
    nsel = 5'd16;

    // a two-count mismatch drops LOCK and raises LOL; a threshold of 4 keeps LOL low
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the mismatch");
    ratio = 1.0 + 2.0 / 96.0;
    cycles(2 * 96 + 10);
    check(lock === 1'b0 && lol === 1'b1, "two counts off: LOCK low, LOL high");
    lol_setting = 4'd4;
    start(1.0 + 2.0 / 96.0, 0, 0);
    cycles(3 * 96);
    check(lock === 1'b0 && lol === 1'b0, "two counts off with threshold 4: no LOCK, no LOL");
    lol_setting = 4'd2;

    // Slips of 1.2 and 0.5 counts a window, which no single window reads as
    // more than one count off: both must drop LOCK and raise LOL, and the
    // faster one must keep LOCK low from then on.
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the slip");
    ratio = 1.0 + 1.2 / 96.0;
    lock_drops = 0;
    lol_rises = 0;
    cycles(3 * 96);
    check(lock === 1'b0 && lol === 1'b1, "a slip of 1.2 counts a window drops LOCK and raises LOL");
    cycles(10 * 96);
    check(lock === 1'b0 && lock_drops == 1, $sformatf("and LOCK stays low (%0d drops)", lock_drops));
    start(1.0, 0, 0);
    cycles(110);
    ratio = 1.0 + 0.5 / 96.0;
    cycles(6 * 96);
    check(lock_drops >= 1 && lol_rises >= 1,
          $sformatf("a slip of 0.5 counts a window: %0d drops, %0d LOL", lock_drops, lol_rises));

    // all early, or neither: no LOCK
    start(1.0, 0, 1);
    cycles(3 * 96);
    check(lock === 1'b0, "all early never locks");
    start(1.0, 0, 2);
    cycles(3 * 96);
    check(lock === 1'b0, "neither early nor late never locks");

    // relock after a pause: the sextant straddles 5 and 0
    relock = 1'b1;
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the pause");
    ref_missing = 1'b1;
    #1 check(lock === 1'b0 && locked === 1'b1, "missing REF clears LOCK at once");
    @(negedge ckr);
    ref_missing = 1'b0;
    restart = 1'b1;
    @(negedge ckr);
    restart = 1'b0;
    fork
      begin
        for (int i = 0; i < 12; i++) begin
          sextant = (i % 2 == 0) ? 3'd5 : 3'd0;
          @(negedge ckr);
        end
      end
      begin
        first_lock = -1;
        for (int i = 0; i < 12; i++) begin
          @(posedge ckr);
          #10;
          if (lock && first_lock < 0)
            first_lock = i;
        end
      end
    join
    check(first_lock >= 7 && first_lock <= 9, $sformatf("relock after the 8-cycle check, at %0d", first_lock));
    // the count is read at the next rising edge; DIV has moved by then
    wait (dut.window_end === 1'b1);
    @(negedge ckr);
    check(dut.difference === 11'sd0, $sformatf("the window behind the relock counts exactly: %0d",
                                               dut.difference));
    cycles(3 * 96);
    check(lock === 1'b1 && lol === 1'b0, "the count window behind the relock agrees");

    // A window that ends just as CKR returns has counted the DIV edges of the
    // gap. The pause reaches the detector two cycles later and must void it.
    lol_rises = 0;
    wait (dut.window_end === 1'b1);
    cycles(2);
    wait (dut.elapsed === dut.window - 8'd2);
    @(posedge ckr);
    #300 edges = edges + 40.0;
    wait (dut.window_end === 1'b1);
    cycles(2);
    @(negedge ckr);
    restart = 1'b1;
    @(negedge ckr);
    restart = 1'b0;
    for (int i = 0; i < 12; i++) begin
      sextant = (i % 2 == 0) ? 3'd5 : 3'd0;
      @(negedge ckr);
    end
    check(lol === 1'b0 && lol_rises == 0, "the window across a pause raises no LOL");
    check(lock === 1'b1, "and LOCK is back after the relock check");

    // after a pause at N + 1/2 the sextant jumps by three a cycle
    ref_missing = 1'b1;
    cycles(1);
    ref_missing = 1'b0;
    @(negedge ckr);
    restart = 1'b1;
    @(negedge ckr);
    restart = 1'b0;
    ratio = 1.0 + 0.5 / 16;
    for (int i = 0; i < 40; i++) begin
      sextant = 3'((3 * i) % 6);
      @(negedge ckr);
      check(lock === 1'b0, $sformatf("no relock at N + 1/2, cycle %0d", i));
    end

    // Relock with every sample early, as a held code leaves the ring a little
    // to one side of the boundary: LOCK returns after the 8-cycle check.
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the one-sided pause");
    balance_mode = 1;
    @(negedge ckr);
    restart = 1'b1;
    sextant = 3'd2;
    @(negedge ckr);
    restart = 1'b0;
    first_lock = -1;
    for (int i = 0; i < 12; i++) begin
      @(posedge ckr);
      #10;
      if (lock && first_lock < 0)
        first_lock = i;
    end
    check(first_lock >= 7 && first_lock <= 9, $sformatf("relock with early samples only, at %0d", first_lock));

    // the count window behind that relock still catches a ring two counts off
    ratio = 1.0 + 2.0 / 96.0;
    lol_rises = 0;
    cycles(2 * 96 + 10);
    check(lock === 1'b0 && lol === 1'b1 && lol_rises == 1,
          $sformatf("two counts off behind the relock: LOCK %b, LOL %b", lock, lol));

    // samples off the boundary, neither early nor late, never relock
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the pause off the boundary");
    balance_mode = 2;
    @(negedge ckr);
    restart = 1'b1;
    sextant = 3'd3;
    @(negedge ckr);
    restart = 1'b0;
    for (int i = 0; i < 40; i++) begin
      @(posedge ckr);
      #10 check(lock === 1'b0, $sformatf("no relock off the boundary, cycle %0d", i));
    end
    balance_mode = 0;

    // relock mode off: a pause restarts the window, no short check
    relock = 1'b0;
    sextant = 3'd0;
    start(1.0, 0, 0);
    cycles(110);
    @(negedge ckr);
    restart = 1'b1;
    @(negedge ckr);
    restart = 1'b0;
    wait (dut.window_end === 1'b1);
    @(negedge ckr);
    check(dut.difference === 11'sd0 && lock === 1'b0,
          $sformatf("without relock, a pause waits for a full window, counted exactly: %0d", dut.difference));
    cycles(90);
    cycles(10);
    check(lock === 1'b1, "and locks after it");

    // A slow slip: every window counts within one, but the sextant walks a
    // step every 20 cycles. LOCK must drop with LOL within two windows.
    sextant = 3'd0;
    start(1.0, 0, 0);
    cycles(110);
    check(lock === 1'b1, "locked before the slow slip");
    fork
      begin
        for (int i = 0; i < 600; i++) begin
          sextant = 3'((i / 20) % 6);
          @(negedge ckr);
        end
      end
      begin
        first_lock = -1;
        for (int i = 0; i < 600; i++) begin
          @(posedge ckr);
          #10;
          if (!lock && first_lock < 0)
            first_lock = i;
        end
      end
    join
    check(first_lock >= 0 && first_lock <= 200 && lock === 1'b0 && lol === 1'b1,
          $sformatf("slow slip: LOCK dropped after %0d cycles, LOCK %b, LOL %b", first_lock, lock, lol));

    // samples spread over two neighbouring sextants, across the wrap, keep LOCK
    sextant = 3'd0;
    start(1.0, 33, 0);
    for (int i = 0; i < 96 * 6; i++) begin
      sextant = ($urandom(seed) % 2 == 0) ? 3'd5 : 3'd0;
      @(negedge ckr);
    end
    check(lock === 1'b1 && lock_drops == 0 && lol_rises == 0,
          $sformatf("sextants 5 and 0: LOCK %b, %0d drops, %0d LOL", lock, lock_drops, lol_rises));

    report("naplock_lockdetect_tb");
  end

endmodule
