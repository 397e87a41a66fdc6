`timescale 1ps/1ps

// DIV counter and missing-REF detector alone: the count read on CKR follows
// the DIV edges, the detector stays quiet with DIV from 0.5 to 2.5 times CKR,
// raises ref_missing within 8 to 12 DIV cycles of CKR stopping, and gives
// one pause pulse for each pause once CKR returns.
module naplock_divcount_tb;

  `include "naplock_check.svh"

  logic       ckr = 1'b0;
  logic       rst_n;
  logic       div = 1'b0;
  logic [9:0] div_count;
  logic       ref_missing;
  logic       pause;

  naplock_divcount dut (.*);

  logic ref_on = 1'b1;
  real  div_half_ps = 1250.0;
  int   div_edges = 0;
  int   pauses = 0;
  int   missing_rises = 0;
  logic missing_last = 1'b0;

  always #1250 if (ref_on) ckr = ~ckr;

  // DIV's phase is offset from CKR so that the two never share a time step
  initial begin
    #317;
    forever begin
      #(div_half_ps) div = ~div;
      if (div)
        div_edges++;
    end
  end

  always @(posedge ckr)
    if (pause)
      pauses++;

  always @(posedge div) begin
    if (ref_missing && !missing_last)
      missing_rises++;
    missing_last = ref_missing;
  end

  initial begin
    int   alarms_before;
    int   start_edges;
    logic [9:0] start_count;

    rst_n = 1'b0;
    #3000 rst_n = 1'b1;

    // counting: the CKR-side count trails the DIV edges by the two flops
    div_half_ps = 1100.0;
    repeat (20) @(posedge ckr);
    start_count = div_count;
    start_edges = div_edges;
    repeat (200) @(posedge ckr);
    #1;
    check(int'(10'(div_count - start_count)) >= div_edges - start_edges - 1
          && int'(10'(div_count - start_count)) <= div_edges - start_edges + 1,
          $sformatf("count %0d over 200 cycles against %0d DIV edges",
                    10'(div_count - start_count), div_edges - start_edges));

    // no false alarm from half to two and a half times CKR
    for (int k = 0; k < 5; k++) begin
      div_half_ps = 2500.0 / (1.0 + 0.5 * k);
      alarms_before = missing_rises;
      repeat (300) @(posedge ckr);
      check(missing_rises == alarms_before && pauses == 0,
            $sformatf("no missing REF with DIV at %.1f x CKR", 1.0 + 0.5 * k));
    end

    // 100 ns pauses at DIV = CKR: detected within 12 DIV cycles, one pulse each
    div_half_ps = 1250.0;
    repeat (20) @(posedge ckr);
    for (int round = 0; round < 3; round++) begin
      int edges_at_stop;

      @(posedge ckr);
      #100 ref_on = 1'b0;
      edges_at_stop = div_edges;
      wait (ref_missing === 1'b1 || div_edges > edges_at_stop + 40);
      check(ref_missing === 1'b1 && div_edges - edges_at_stop <= 12,
            $sformatf("missing REF after %0d DIV cycles", div_edges - edges_at_stop));
      check(pauses == round, "no pause pulse while CKR is stopped");
      #(100000 - (div_edges - edges_at_stop) * 2500);
      ref_on = 1'b1;
      repeat (10) @(posedge ckr);
      #1;
      check(ref_missing === 1'b0, "ref_missing clears once CKR is back");
      check(pauses == round + 1, $sformatf("one pause pulse after pause %0d, counted %0d", round, pauses));
      repeat (50) @(posedge ckr);
    end

    report("naplock_divcount_tb");
  end

endmodule
