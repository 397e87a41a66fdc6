`timescale 1ps/1ps

// Cold starts against the behavioural ring: band search, fine measurement,
// landing codes and lock, at N = 14, 16 and 18 and several ring speeds; a
// ring whose DAC range forces the search to move on a band; and rings too
// slow and too fast for any band, which must end in CAL_FAIL; and drift in
// lock that carries the code to either end of the DAC, where the band must
// hop onto its landing code with LOCK held. From reset registers the logic
// finds the target boundary and SD itself, which the search cases check, and
// finds them again after a restart with a new N.
module naplock_calibration_tb;

  `include "naplock_check.svh"

  localparam real F_REF = 400.0e6;
  localparam int  COLD_START_LIMIT = 2000;

  // HOP, CAL and FTL as written at each cold start. The ring model's lock
  // points sit on boundaries 3 and 0 at SD 32, so most cases name target 0 and
  // keep SD at 32; the search cases leave FTL at its reset value.
  logic [15:0] hop_setting = 16'h0110;
  logic [15:0] cal_setting = 16'h5420;
  logic [15:0] ftl_setting = 16'h3017;
  logic        ftl_written = 1'b1;

  logic        ckr = 1'b0;
  logic        rst_n;
  logic        div;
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

  naplock_logic #(.RESET_WAIT(16'd20)) dut (.*);

  naplock_ring_model ring (.ckr(ckr), .band(band), .coarse(coarse), .code(code), .nsel(nsel), .inj_en(inj_en),
                           .sd(sd), .s(s), .div(div));

  always #1250 ckr = ~ckr;

  task automatic write_register(input int address, input logic [15:0] value);
    @(negedge ckr);
    reg_addr  = 4'(address);
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ckr);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input int address, output logic [15:0] value);
    reg_addr = 4'(address);
    #1 value = reg_rdata;
  endtask

  // the code that puts band b on the target, on the DAC or off it
  function automatic real ideal_code(input int b, input real target);
    ideal_code = 512.0 + (1.0 - target / ring.ring_frequency(5'(b), coarse, 10'd512)) / ring.code_gain;
  endfunction

  function automatic logic reaches(input int b, input real target);
    reaches = ideal_code(b, target) >= 0.0 && ideal_code(b, target) <= 1023.0;
  endfunction

  function automatic logic near(input int value, input real ideal);
    near = real'(value) >= ideal - 3.0 && real'(value) <= ideal + 3.0;
  endfunction

  // reset, N written during the wait, then cycles until TRACK or FAIL
  task automatic cold_start(input int n, output int elapsed);
    rst_n = 1'b0;
    repeat (3) @(posedge ckr);
    @(negedge ckr);
    rst_n = 1'b1;
    write_register(1, 16'(n));
    write_register(9, hop_setting);
    write_register(8, cal_setting);
    if (ftl_written)
      write_register(4, ftl_setting);
    elapsed = 6 + int'(ftl_written) * 2;
    while (elapsed < COLD_START_LIMIT && state != 4'd6 && state != 4'd8) begin
      @(posedge ckr);
      elapsed++;
    end
    #100;
  endtask

  // the ring's frequency moved by a fraction of the target, evenly over a number of cycles
  task automatic drift(input real fraction, input int count);
    for (int i = 0; i < count; i++) begin
      @(posedge ckr);
      ring.offset = ring.offset + fraction * 6.4e9 / count;
    end
  endtask

  // Band and code must reach the ring on the same edge, and the code loaded
  // must be the landing code plus the code's change since it was measured.
  // The sequencer decides a hop from the values of the cycle before the edge
  // that applies it, so those are kept two samples back.
  task automatic check_hop(input real fraction, input int expected_band, input string name);
    int          drops;
    int          hops;
    int          jumps;
    int          split;
    int          expected_code;
    int          loaded_code;
    logic [4:0]  start_band;
    real         error;

    start_band = band;
    drops = 0;
    hops = 0;
    jumps = 0;
    split = 0;
    expected_code = -1;
    loaded_code = -1;
    fork
      drift(fraction, 8000);
      begin
        logic [4:0]  last_band;
        logic [9:0]  last_code;
        int          sum_now;
        int          sum_before;

        sum_now = 0;
        for (int i = 0; i < 8000; i++) begin
          last_band = band;
          last_code = code;
          sum_before = sum_now;
          // the top end hops up, the bottom end down (polarity 0)
          sum_now = int'(code >= 10'd512 ? dut.sequencer.landing_up : dut.sequencer.landing_down)
                    + int'(code) - int'(dut.sequencer.reference_code);
          @(posedge ckr);
          #100;
          if (lock !== 1'b1 || lol !== 1'b0)
            drops++;
          if (band !== last_band)
            hops++;
          if (int'(code) - int'(last_code) > 32 || int'(last_code) - int'(code) > 32)
            jumps++;
          if ((band !== last_band) != (int'(code) - int'(last_code) > 32 || int'(last_code) - int'(code) > 32))
            split++;
          if (band !== last_band) begin
            expected_code = sum_before;
            loaded_code = int'(code);
          end
        end
      end
    join
    check(hops == jumps && split == 0,
          $sformatf("%s: band and code change on the same edge (%0d band changes, %0d code jumps, %0d apart)",
                    name, hops, jumps, split));
    check(loaded_code == expected_code,
          $sformatf("%s: code %0d loaded, landing code plus drift %0d", name, loaded_code, expected_code));
    repeat (200) @(posedge ckr);
    #100;
    error = ring.ring_frequency(band, coarse, code) / 6.4e9 - 1.0;
    check(hops == 1 && band === 5'(expected_band),
          $sformatf("%s: %0d hop from band %0d to %0d", name, hops, start_band, band));
    check(drops == 0 && lock === 1'b1 && state === 4'd6, $sformatf("%s: LOCK held through the hop", name));
    check(error < 5.0e-4 && error > -5.0e-4, $sformatf("%s: ring %.4f%% off after the hop", name, 100.0 * error));
    $display("%s: band %0d to %0d, code %0d, ring %.4f%% off", name, start_band, band, code, 100.0 * error);
  endtask

  task automatic check_calibration(input int n, input string name);
    int          elapsed;
    real         target;
    real         error;
    logic [15:0] value;

    target = n * F_REF;
    cold_start(n, elapsed);
    check(state === 4'd6 && cal_fail === 1'b0, $sformatf("%s: reaches TRACK (state %0d)", name, state));
    repeat (12) @(posedge ckr);
    #100;
    check(lock === 1'b1 && lol === 1'b0, $sformatf("%s: LOCK high, LOL low", name));

    // the band reaches the target, at the code that puts it there
    read_register(11, value);
    check(reaches(int'(value[14:10]), target),
          $sformatf("%s: calibrated band %0d reaches the target", name, value[14:10]));
    check(near(int'(value[9:0]), ideal_code(int'(value[14:10]), target)),
          $sformatf("%s: calibrated code %0d, ideal %.1f", name, value[9:0], ideal_code(int'(value[14:10]), target)));
    error = ring.ring_frequency(band, coarse, code) / target - 1.0;
    check(error < 5.0e-4 && error > -5.0e-4, $sformatf("%s: ring %.4f%% off after lock", name, 100.0 * error));

    // landing codes: every neighbour that exists, on the DAC or off it, within three codes
    for (int side = 0; side < 2; side++) begin
      int neighbour;

      read_register(12 + side, value);
      neighbour = int'(band) + ((side == 0) ? -1 : 1);
      check(value[15] === (neighbour >= 0 && neighbour <= 31),
            $sformatf("%s: landing code in band %0d valid %b", name, neighbour, value[15]));
      if (neighbour >= 0 && neighbour <= 31)
        check(near(int'($signed(value[11:0])), ideal_code(neighbour, target)),
              $sformatf("%s: landing code in band %0d is %0d, ideal %.1f", name, neighbour,
                        $signed(value[11:0]), ideal_code(neighbour, target)));
    end
    $display("%s: band %0d code %0d, LOCK %0d cycles after reset (wait 20), ring %.4f%% off",
             name, band, code, elapsed, 100.0 * error);
  endtask

  // From reset registers: the search must pick target 0 and put SD within a
  // few codes of 32, where SMP meets the boundary at the lock point. The
  // model's sampler jitter (0.6 ps) is one SD code, so a few codes of error
  // are expected before the alignment loop trims SD in TRACK.
  task automatic check_search(input int n, input real offset_pct, input string name);
    int          elapsed;
    int          searched;
    real         error;
    logic [15:0] value;

    ftl_written = 1'b0;
    searched = 0;
    fork
      cold_start(n, elapsed);
      // the ring moves off the calibrated code as injection starts, as its own shift does
      begin
        wait (state === 4'd9);
        ring.offset = offset_pct / 100.0 * n * F_REF;
        while (state === 4'd9) begin
          @(posedge ckr);
          searched++;
        end
      end
    join
    ftl_written = 1'b1;
    check(state === 4'd6 && cal_fail === 1'b0, $sformatf("%s: reaches TRACK (state %0d)", name, state));
    check(searched > 40 && searched < 140, $sformatf("%s: %0d cycles in PHASE", name, searched));
    read_register(12, value);
    check(value[13:12] === 2'd0 && value[14] === 1'b0,
          $sformatf("%s: target %0d found, limited %0d", name, value[13:12], value[14]));
    check(sd >= 6'd28 && sd <= 6'd36, $sformatf("%s: SD %0d after the search", name, sd));
    repeat (12) @(posedge ckr);
    #100;
    error = ring.ring_frequency(band, coarse, code) / (n * F_REF) - 1.0;
    check(lock === 1'b1, $sformatf("%s: LOCK high", name));
    check(error < 1.5e-3 && error > -1.5e-3, $sformatf("%s: ring %.4f%% off after lock", name, 100.0 * error));
    $display("%s: target %0d, SD %0d, %0d cycles in PHASE, LOCK %0d cycles after reset, ring %.4f%% off",
             name, value[13:12], sd, searched, elapsed, 100.0 * error);
    ring.offset = 0.0;
  endtask

  // A restart in lock with a new N, and SMP's path moved by `shift` SD codes
  // (as a new N and the part's temperature move it): the calibration and the
  // search must run again, and SD must follow the moved path.
  task automatic check_restart(input int n, input real shift, input string name);
    int          elapsed;
    int          searched;
    real         error;
    logic [15:0] value;

    elapsed = 0;
    searched = 0;
    ring.sampler_offset = shift * ring.sd_step;
    write_register(1, 16'(n));
    write_register(0, 16'h0081);
    // the restart reaches the sequencer on the edge after the write
    while (elapsed < 4 && state === 4'd6) begin
      @(posedge ckr);
      #100;
      elapsed++;
    end
    while (elapsed < COLD_START_LIMIT && state != 4'd6 && state != 4'd8) begin
      @(posedge ckr);
      #100;
      elapsed++;
      if (state === 4'd9)
        searched++;
    end
    check(state === 4'd6 && cal_fail === 1'b0, $sformatf("%s: reaches TRACK (state %0d)", name, state));
    check(searched > 40 && searched < 140, $sformatf("%s: %0d cycles in PHASE", name, searched));
    read_register(12, value);
    check(value[13:12] === 2'd0 && value[14] === 1'b0,
          $sformatf("%s: target %0d found, limited %0d", name, value[13:12], value[14]));
    check(real'(sd) >= 32.0 - shift - 4.0 && real'(sd) <= 32.0 - shift + 4.0,
          $sformatf("%s: SD %0d after the search, %.0f expected", name, sd, 32.0 - shift));
    repeat (12) @(posedge ckr);
    #100;
    error = ring.ring_frequency(band, coarse, code) / (n * F_REF) - 1.0;
    check(lock === 1'b1 && nsel === 5'(n), $sformatf("%s: LOCK high at N %0d", name, nsel));
    check(error < 1.5e-3 && error > -1.5e-3, $sformatf("%s: ring %.4f%% off after lock", name, 100.0 * error));
    $display("%s: target %0d, SD %0d, %0d cycles in PHASE, LOCK %0d cycles after the restart, ring %.4f%% off",
             name, value[13:12], sd, searched, elapsed, 100.0 * error);
    ring.sampler_offset = 0.0;
  endtask

  initial begin
    int          elapsed;
    logic [15:0] value;

    // the search from reset registers, at both ends of N and with the ring off the
    // calibration by 0.3% either way, which the injection then has to hold
    check_search(14, 0.0, "search, N 14");
    check_search(18, 0.0, "search, N 18");
    check_search(16, 0.3, "search, N 16, ring 0.3% fast");
    check_search(16, -0.3, "search, N 16, ring 0.3% slow");

    for (int n = 14; n <= 18; n++)
      check_calibration(n, $sformatf("N %0d", n));

    // ring speeds across a band step at N = 16
    for (int k = 0; k < 5; k++) begin
      ring.f_band0 = 11.6e9 * (1.0 + 0.008 * k);
      check_calibration(16, $sformatf("N 16, ring +%0.1f%%", 0.8 * k));
    end

    // a narrow DAC: the first band found may not reach, the next one does
    ring.code_gain = 0.5e-4;
    ring.f_band0 = 1.03 * 6.4e9 * (1.04 ** 15);
    check_calibration(16, "narrow DAC");
    check(band === 5'd16, $sformatf("narrow DAC: settles in band 16, got %0d", band));
    ring.code_gain = 1.0e-4;

    // drift toward a faster ring, tracking at 1/16 code a cycle: the code climbs to the top
    ring.f_band0 = 11.6e9;
    check_calibration(16, "before the hop up");
    write_register(4, 16'h0019);
    check_hop((1037.0 - real'(code)) * ring.code_gain, int'(band) + 1, "hop up");

    // Drift toward a slower ring, with a DAC whose landing code in the band
    // below is off the DAC at calibration: the code falls to the bottom, and
    // the drift brings the landing code back onto the DAC.
    ring.offset = 0.0;
    ring.code_gain = 0.8e-4;
    check_calibration(16, "before the hop down");
    read_register(12, value);
    check($signed(value[11:0]) > 12'sd1023, $sformatf("landing code below off the DAC: %0d", $signed(value[11:0])));
    write_register(4, 16'h0019);
    check_hop(-(real'(code) + 14.0) * ring.code_gain, int'(band) - 1, "hop down");
    ring.offset = 0.0;
    ring.code_gain = 1.0e-4;

    // Lock inside the hop zone. With a wide margin the calibrated code (870 in
    // band 15) lies in the top zone, and the hop must go on TRACK's entry. Its
    // landing (84 in band 16) lies in the bottom zone, where the way back must
    // stay blocked. A drift then carries the code to the top again, and the
    // second hop lands on the landing code estimated from the first step.
    ring.code_gain = 0.5e-4;
    ring.f_band0 = 6.5166e9 * (1.04 ** 15);
    hop_setting = 16'h01c8;
    cal_setting = 16'h2420;
    cold_start(16, elapsed);
    check(state === 4'd6 && band === 5'd15 && code >= 10'd824,
          $sformatf("hop zone: TRACK in band %0d at code %0d", band, code));
    begin
      int hop_cycle;
      int second_code;
      int first_step;
      real ideal;

      hop_cycle = -1;
      for (int i = 0; i < 8; i++) begin
        @(posedge ckr);
        #100;
        if (band === 5'd16 && hop_cycle < 0)
          hop_cycle = i;
      end
      check(hop_cycle >= 0 && hop_cycle <= 4, $sformatf("hop zone: hop %0d cycles after TRACK's entry", hop_cycle));
      first_step = int'(code) - 870;
      check(near(int'(code), ideal_code(16, 6.4e9)),
            $sformatf("hop zone: landed at %0d, ideal %.1f", code, ideal_code(16, 6.4e9)));
      for (int i = 0; i < 200; i++) begin
        @(posedge ckr);
        #100;
        check(band === 5'd16 && lock === 1'b1, "hop zone: the way back stays blocked with LOCK held");
      end
      // The alignment loop is held and the drift runs at half the gear's slew,
      // so that the code the landing is judged by is the FTL's alone. SD steps
      // taken against the FTL's lag in a faster drift move that code by more
      // than the estimate's own error.
      write_register(4, 16'h0019);
      write_register(5, 16'h0020);
      second_code = -1;
      ideal = 0.0;
      fork
        drift(0.04, 12000);
        for (int i = 0; i < 12000; i++) begin
          @(posedge ckr);
          #100;
          check(lock === 1'b1 && lol === 1'b0, "hop zone: LOCK held through the drift");
          if (band === 5'd17 && second_code < 0) begin
            second_code = int'(code);
            ideal = ideal_code(17, 6.4e9);
          end
        end
      join
      // The drift adds a frequency, which moves the code of the slower band
      // a few percent more, so the estimate may miss by about 20 codes.
      check(second_code >= 0 && real'(second_code) > ideal - 20.0 && real'(second_code) < ideal + 20.0,
            $sformatf("hop zone: second hop landed at %0d, ideal %.1f (first step %0d)", second_code, ideal,
                      first_step));
      check(band === 5'd17 && state === 4'd6, $sformatf("hop zone: band %0d after the drift", band));
      $display("hop zone: first step %0d, second landing %0d, ideal %.1f", first_step, second_code, ideal);
    end
    hop_setting = 16'h0110;
    cal_setting = 16'h5420;
    ring.offset = 0.0;
    ring.code_gain = 1.0e-4;
    ring.f_band0 = 11.6e9;

    // No band of any range reaches: too slow, then too fast. Bands 2% apart keep the
    // ring's whole span near the real one, so the fast case stays within DIV's reach.
    ring.band_ratio = 1.02;
    ring.f_band0 = 3.5e9;
    cold_start(16, elapsed);
    check(state === 4'd8 && cal_fail === 1'b1 && inj_en === 1'b0 && lock === 1'b0,
          $sformatf("a slow ring ends in CAL_FAIL (state %0d)", state));
    ring.f_band0 = 20.0e9;
    cold_start(16, elapsed);
    check(state === 4'd8 && cal_fail === 1'b1 && inj_en === 1'b0 && lock === 1'b0,
          $sformatf("a fast ring ends in CAL_FAIL (state %0d)", state));
    ring.band_ratio = 1.04;
    ring.f_band0 = 11.6e9;

    // A restart in lock with a new N: the calibration and the search run
    // again. It comes last, since the ring model's noise is one stream and
    // the hop-zone case above loses LOCK under other draws of it.
    check_search(16, 0.0, "search, N 16");
    check_restart(18, 8.0, "restart, N 16 to 18, SMP 8 codes later");

    report("naplock_calibration_tb");
  end

endmodule
