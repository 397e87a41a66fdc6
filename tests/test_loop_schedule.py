"""Register schedule of the loop bench's d_cosim wrapper, checked in Icarus."""
import os
import subprocess
import tempfile
import unittest

from benches import loop_bench as bench

BENCH = """`timescale 1ps/1ps
module schedule_tb;
  reg  [5:0]  din;
  wire [41:0] out;
  integer     edge_index;

  loop_cosim dut (.din(din), .dout_high(out[41:31]), .dout_low(out[30:0]));

  initial begin
    #1 din = 6'b000000;
    #1000 din[5] = 1'b1;
    for (edge_index = 0; edge_index < 12; edge_index = edge_index + 1) begin
      #1250 din[4] = 1'b1;
      #1250 din[4] = 1'b0;
      $display("%0d %0d %0d %0d %0d", edge_index, out[40], $countones(out[29:15]), out[14:9], out[8:3]);
    end
    $finish;
  end
endmodule
"""


def simulate(writes, code=500, sd=20):
    """Outputs after each CKR edge: (inj_en, code, sd) by edge index."""
    with tempfile.TemporaryDirectory() as folder:
        presets = {"PRESET_CTRL": bench.start_control(False), "PRESET_CODE": code,
                   "PRESET_TRIM": bench.trim_register(sd)}
        bench.compile_logic(folder, presets, writes)
        source = os.path.join(folder, "schedule_tb.sv")
        with open(source, "w") as handle:
            handle.write(BENCH)
        with open(os.path.join(folder, bench.SCHEDULE), "w") as handle:
            handle.write(bench.schedule_text(writes))
        rtl = sorted(os.path.join(bench.RTL_DIR, name) for name in os.listdir(bench.RTL_DIR)
                     if name.endswith(".sv") and name != "naplock_cosim.sv")
        target = os.path.join(folder, "tb.vvp")
        command = ["iverilog", "-g2012", "-s", "schedule_tb", "-I", folder, "-o", target]
        command += [f"-D{name}={value}" for name, value in presets.items()] + [source, bench.WRAPPER] + rtl
        subprocess.run(command, check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", target], check=True, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 5 and all(field.isdigit() for field in fields):
            index, inj_en, therm, lsb, sd_out = map(int, fields)
            rows[index] = (inj_en, 64 * therm + lsb, sd_out)
    return rows


class Schedule(unittest.TestCase):
    def test_code_load_lands_two_edges_after_the_register(self):
        control = bench.start_control(True)
        rows = simulate(bench.code_writes(3, 700, control))
        self.assertEqual(rows[4][1], 500)
        self.assertEqual(rows[5][1], 700)
        self.assertEqual(rows[11][1], 700)

    def test_drop_holds_inj_en_low_for_one_cycle(self):
        rows = simulate(bench.drop_writes(7, bench.start_control(True)))
        self.assertEqual([rows[k][0] for k in (6, 7, 8)], [1, 0, 1])

    def test_sd_from_the_trim_register(self):
        # the register's field carries SD's top four bits
        rows = simulate([], sd=44)
        self.assertEqual(rows[6][2], 44)

    def test_no_writes(self):
        rows = simulate([])
        self.assertEqual({row[1] for k, row in rows.items() if k >= 2}, {500})


class ScheduleText(unittest.TestCase):
    def test_lines_in_cycle_order(self):
        text = bench.schedule_text([(9, 0, 3), (4, 3, 0x2bc)])
        self.assertEqual(text, "`LOOP_WRITE(4, 3, 16'h02bc)\n`LOOP_WRITE(9, 0, 16'h0003)\n")

    def test_two_writes_in_one_cycle_fail(self):
        with self.assertRaises(ValueError):
            bench.schedule_text([(4, 3, 1), (4, 0, 3)])

    def test_garbled_writes_fail(self):
        for write in ((-1, 0, 3), (4, 12, 3), (4, 0, 0x10000), (4.0, 0, 3), (4, 0, None)):
            with self.assertRaises(ValueError, msg=str(write)):
                bench.schedule_text([write])

    def test_trim_register_fields(self):
        self.assertEqual(bench.trim_register(32), 0x4108)
        self.assertEqual(bench.trim_register(13, align=False), 0x4003)
        self.assertEqual(bench.trim_register(63), 0x410F)
        with self.assertRaises(ValueError):
            bench.trim_register(64)
        with self.assertRaises(ValueError):
            bench.trim_register(-1)


class Drivers(unittest.TestCase):
    def test_held_code_on_resistors(self):
        text = bench.step_plan(16, 15, 500, 8).drivers
        self.assertIn("Rb_T14 T14_L T14 {1.2k*rfac}", text)
        self.assertIn("Rb_L0 L0_L L0 {1.2k*rfac}", text)
        self.assertIn("Rb_SD3 SD3_L SD3 {1.2k*rfac}", text)
        self.assertNotIn("BUFx2", text)
        self.assertEqual(text.count("\n"), 27)

    def test_only_pins_that_can_move_get_buffers(self):
        # 60..70 crosses the first thermometer step at 64 and moves L0 to L5, but no other T bit
        text = bench.drivers(range(60, 71))
        for pin in ["T0"] + [f"L{k}" for k in range(6)]:
            self.assertIn(f"Xb_{pin} 0 VDDL {pin}_L {pin} BUFx2_ASAP7_75t_R", text)
        for pin in ["T1", "T14", "SD0"]:
            self.assertIn(f"Rb_{pin} {pin}_L {pin} ", text)
        self.assertEqual(bench.drivers([500, 501]).count("BUFx2"), 1)

    def test_pin_levels(self):
        levels = bench.code_pins(0x2c5)
        self.assertEqual([levels[f"T{k}"] for k in range(15)], [1] * 11 + [0] * 4)
        self.assertEqual([levels[f"L{k}"] for k in range(6)], [1, 0, 1, 0, 0, 0])

    def test_direction_run_reaches_both_starts(self):
        plan, starts = bench.direction_plan(16, 15, 500, 8, 131.0)
        self.assertEqual(starts, {"fast": 461, "slow": 539})
        # 442 to 558 crosses the thermometer steps at 448 (T6) and 512 (T7)
        for pin in ("T6", "T7"):
            self.assertIn(f"Xb_{pin} ", plan.drivers)
        for pin in ("T5", "T8"):
            self.assertIn(f"Rb_{pin} ", plan.drivers)

    def test_free_ftl_needs_its_codes(self):
        with self.assertRaises(ValueError):
            bench.Plan("free", 16, 15, 500, 8, bench.start_control(False), [1e-9, 3.5e-9])
        with self.assertRaises(ValueError):
            bench.drivers([])


if __name__ == "__main__":
    unittest.main()
