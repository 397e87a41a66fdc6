`timescale 1ps/1ps

// Register writes and reads, reset values from the parameters, the restart
// bit, read-only status, the overrides and an illegal N.
module naplock_regs_tb;

  `include "naplock_check.svh"

  // reset values of registers 9 down to 0, all away from the product's
  localparam logic [159:0] RESET_VALUES = {
    16'h0120, 16'h0840, 16'h3280, 16'd1234, 16'h0092, 16'h0153, 16'd700, 16'd21, 16'd17, 16'h0000
  };

  function automatic logic [15:0] reset_value(input int address);
    reset_value = RESET_VALUES[16 * address +: 16];
  endfunction

  logic        ckr = 1'b0;
  logic        rst_n;
  logic        div = 1'b0;
  logic [2:0]  s = 3'b011;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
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

  naplock_logic #(
    .RESET_CTRL (RESET_VALUES[15:0]),
    .RESET_NSEL (RESET_VALUES[31:16]),
    .RESET_BAND (RESET_VALUES[47:32]),
    .RESET_CODE (RESET_VALUES[63:48]),
    .RESET_FTL  (RESET_VALUES[79:64]),
    .RESET_TRIM (RESET_VALUES[95:80]),
    .RESET_WAIT (RESET_VALUES[111:96]),
    .RESET_LOCK (RESET_VALUES[127:112]),
    .RESET_CAL  (RESET_VALUES[143:128]),
    .RESET_HOP  (RESET_VALUES[159:144])
  ) dut (.*);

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

  task automatic cycles(input int count);
    repeat (count) @(posedge ckr);
    #100;
  endtask

  initial begin
    logic [15:0] value;
    logic [15:0] earlier [16];

    rst_n = 1'b0;
    cycles(2);
    @(negedge ckr);
    rst_n = 1'b1;
    cycles(2);

    // reset values
    for (int address = 0; address < 10; address++) begin
      read_register(address, value);
      check(value === reset_value(address),
            $sformatf("register %0d resets to %h, read %h", address, reset_value(address), value));
    end
    check(state === 4'd0, "run low keeps the sequencer in IDLE");
    check(band === 5'd21 && code === 10'd700 && nsel === 5'd17, "IDLE drives BAND, CODE and NSEL");
    check(sd === 6'd8 && pw === 3'd1, $sformatf("TRIM gives SD 2 and PW 1, got %0d and %0d", sd, pw));

    // two patterns in each writable register, CTRL kept idle
    for (int address = 1; address < 10; address++) begin
      logic [15:0] pattern;

      for (int round = 0; round < 2; round++) begin
        pattern = (round == 0) ? 16'ha5c3 ^ 16'(address) : 16'h5a3c ^ 16'(address << 4);
        write_register(address, pattern);
        read_register(address, value);
        check(value === pattern, $sformatf("register %0d reads %h after writing %h", address, value, pattern));
      end
      write_register(address, reset_value(address));
    end
    write_register(0, 16'h7f60);
    read_register(0, value);
    check(value === 16'h7f60, $sformatf("CTRL reads %h after writing 7f60", value));
    write_register(0, 16'h0000);

    // status is read-only
    for (int address = 0; address < 16; address++)
      read_register(address, earlier[address]);
    for (int address = 10; address < 16; address++)
      write_register(address, 16'hffff);
    for (int address = 0; address < 16; address++) begin
      read_register(address, value);
      check(value === earlier[address], $sformatf("register %0d unchanged by status writes", address));
    end
    read_register(10, value);
    check(value[11:8] === state && value[2] === cal_fail && value[0] === lock && value[15:12] === sd[5:2],
          $sformatf("STATUS %h matches state %0d and SD %0d", value, state, sd));

    // restart reads back for one cycle only
    @(negedge ckr);
    reg_addr  = 4'd0;
    reg_wdata = 16'h0080;
    reg_write = 1'b1;
    @(posedge ckr);
    #100 check(reg_rdata[7] === 1'b1, "restart bit set just after the write");
    @(negedge ckr);
    reg_write = 1'b0;
    cycles(1);
    check(reg_rdata[7] === 1'b0, "restart bit clears itself");

    // overrides
    write_register(2, 16'd9);
    write_register(3, 16'd333);
    write_register(0, 16'h003c);
    cycles(2);
    check(band === 5'd9, $sformatf("band override gives 9, got %0d", band));
    check(code === 10'd333 && therm === thermometer(10'd333) && lsb === 6'(333),
          $sformatf("code override gives 333, got %0d", code));
    check(inj_en === 1'b1, "injection override high");
    write_register(0, 16'h001c);
    cycles(1);
    check(inj_en === 1'b0, "injection override low");
    write_register(5, 16'h0081);
    cycles(1);
    check(sd === 6'd4 && pw === 3'd0, "SD 4 and PW override 0");
    write_register(5, 16'h007f);
    cycles(1);
    check(sd === 6'd60 && pw === 3'd2, "SD 60, and PW from the N 17 row without the override");
    write_register(5, 16'h4100);
    cycles(1);
    check(sd === 6'd0 && pw === 3'd2, "SD 0 with the alignment loop enabled, in IDLE");
    write_register(1, 16'd18);
    cycles(1);
    check(nsel === 5'd18, "NSEL reaches the divider");
    write_register(0, 16'h0000);

    // An illegal N is flagged as soon as it is written, fails at once on run
    // and starts nothing. The flag stays until a legal N is written.
    for (int round = 0; round < 3; round++) begin
      int n;

      n = (round == 0) ? 13 : (round == 1) ? 19 : 0;
      write_register(1, 16'(n));
      cycles(1);
      read_register(10, value);
      check(state === 4'd0 && cal_fail === 1'b1 && value[6] === 1'b1,
            $sformatf("N %0d: flagged in IDLE (CAL_FAIL %b, STATUS %h)", n, cal_fail, value));
      write_register(0, 16'h0001);
      cycles(3);
      check(state === 4'd8 && cal_fail === 1'b1 && inj_en === 1'b0,
            $sformatf("N %0d: state %0d, CAL_FAIL %b", n, state, cal_fail));
      cycles(50);
      check(state === 4'd8 && band === 5'd9, "no search after an illegal N");
      write_register(0, 16'h0000);
      write_register(0, 16'h0080);
      cycles(2);
      check(state === 4'd0 && cal_fail === 1'b1, "restart leaves FAIL, the flag stays while N is illegal");
      write_register(1, 16'd16);
      cycles(1);
      read_register(10, value);
      check(cal_fail === 1'b0 && value[6] === 1'b0, "a legal N clears the flag");
    end
    write_register(1, 16'd16);
    write_register(0, 16'h0001);
    cycles(3);
    check(state === 4'd1 && cal_fail === 1'b0, "a legal N starts the wait");

    report("naplock_regs_tb");
  end

endmodule
