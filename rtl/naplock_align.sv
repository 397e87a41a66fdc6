`timescale 1ps/1ps

// SMP alignment. Every period-th cycle in TRACK one injection pulse is dropped.
// The sample taken one reference cycle after the dropped pulse shows the ring
// after a whole reference period without correction, so its early or late is
// the sign of the correction that the pulse would have made, whatever the
// sampler's offset and path delay. An up/down count of these reads steps SD,
// one code for READS agreeing reads, until SMP sits where the correction is
// zero, and the FTL follows SMP there.
module naplock_align #(
  parameter int READS = 16
) (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       run,
  input  logic       load,
  input  logic       clear,
  input  logic [5:0] preset,
  input  logic [6:0] period,
  input  logic       early,
  input  logic       late,
  output logic       drop,
  output logic       skip,
  output logic [5:0] sd
);

  localparam logic [6:0] PERIOD_MINIMUM = 7'd8;
  localparam logic [5:0] SD_TOP         = 6'd63;

  logic [6:0]        period_cycles;
  logic [6:0]        timer;
  logic [2:0]        dropped;
  logic              read;
  logic              seen_early;
  logic              seen_late;
  logic              counts;
  logic signed [6:0] votes;
  logic [5:0]        live;

  // the register drives SD directly until the loop takes over
  assign sd = load ? preset : live;

  assign period_cycles = (period < PERIOD_MINIMUM) ? PERIOD_MINIMUM : period;

  // INJ_EN low through the cycle after CKR edge k drops the pulse at REF edge
  // k + 1. The sample taken in that pulse reaches the logic two edges later
  // and lacks the part of the pulse ahead of SMP, and the one taken at REF
  // edge k + 2, the read, one edge after that. Neither is a normal sample.
  assign skip = dropped[1] || dropped[2];
  assign read = dropped[2];

  // The read is judged against the sampling point, so it means nothing while
  // the FTL is still moving the ring onto a new SD. A read therefore counts
  // only when the normal samples since the last one were both early and late.
  assign counts = run && read && seen_early && seen_late && (early ^ late);

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      timer      <= '0;
      drop       <= 1'b0;
      dropped    <= '0;
      seen_early <= 1'b0;
      seen_late  <= 1'b0;
      votes      <= '0;
      live       <= '0;
    end else begin
      dropped <= {dropped[1:0], drop};
      drop    <= 1'b0;

      if (load) begin
        live       <= preset;
        votes      <= '0;
        timer      <= period_cycles - 1'b1;
        seen_early <= 1'b0;
        seen_late  <= 1'b0;
      end else if (run) begin
        if (timer == 7'd0 || timer >= period_cycles) begin
          timer <= period_cycles - 1'b1;
          drop  <= 1'b1;
        end else begin
          timer <= timer - 1'b1;
        end

        if (read) begin
          seen_early <= 1'b0;
          seen_late  <= 1'b0;
        end else if (!skip) begin
          seen_early <= seen_early || early;
          seen_late  <= seen_late || late;
        end

        // a later SMP moves the lock point toward the ring's lagging side,
        // which is where an early read says the stable zero lies
        if (counts) begin
          if (early && votes == 7'(READS - 1)) begin
            votes <= '0;
            if (live != SD_TOP)
              live <= live + 1'b1;
          end else if (late && votes == -7'(READS - 1)) begin
            votes <= '0;
            if (live != 6'd0)
              live <= live - 1'b1;
          end else begin
            votes <= early ? votes + 1'b1 : votes - 1'b1;
          end
        end
      end else if (clear) begin
        votes      <= '0;
        seen_early <= 1'b0;
        seen_late  <= 1'b0;
      end
    end
  end

endmodule
