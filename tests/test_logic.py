# ============================================================================
# test_logic.py             tests of the logic bench's reader
# ============================================================================

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH = (CASES / "logic_tb_two_failed.txt").read_text()
RESET = (CASES / "ctrl_reset_tb_sync_reset.txt").read_text()

# The output register's reset made synchronous, as a designer could slip.
ASYNC_OUTPUT = "    always_ff @(posedge clk or negedge rst_n) begin\n        if (!rst_n)\n            out_on"
SYNC_OUTPUT = "    always_ff @(posedge clk) begin\n        if (!rst_n)\n            out_on"


class KnownAnswer(unittest.TestCase):

    def test_bench_failures(self):
        self.assertEqual(logic.parse_bench(BENCH), 2)

    def test_reset_unknowns(self):
        self.assertEqual(logic.parse_reset(RESET), 17500)

    def test_reset_clean(self):
        text = "ctrl_reset_tb: done, 5005000 points, 0 unknown\n"
        self.assertEqual(logic.parse_reset(text), 0)


class GarbledTranscript(unittest.TestCase):

    def assertFails(self, parse, text):
        with self.assertRaises(logic.LogicError):
            parse(text)

    def test_empty(self):
        self.assertFails(logic.parse_bench, "")
        self.assertFails(logic.parse_reset, "\n")

    def test_bench_unfinished(self):
        self.assertFails(logic.parse_bench, BENCH.rsplit("logic_tb: done", 1)[0])

    def test_bench_stopped(self):
        text = BENCH.replace("logic_tb: done, 6 checks, 2 failed",
                             "logic_tb: stopped at 60 ms with checks still waiting")
        self.assertFails(logic.parse_bench, text)

    def test_bench_summary_disagrees(self):
        self.assertFails(logic.parse_bench, BENCH.replace("2 failed", "1 failed"))
        self.assertFails(logic.parse_bench, BENCH.replace("6 checks", "7 checks"))

    def test_bench_twice_summarised(self):
        self.assertFails(logic.parse_bench, BENCH + "logic_tb: done, 6 checks, 2 failed\n")

    def test_bench_garbled_check(self):
        self.assertFails(logic.parse_bench, BENCH.replace("FAIL  54.7 kHz", "FAIL 54.7kHz"))

    def test_foreign_line(self):
        self.assertFails(logic.parse_bench, "ERROR: model.sv:12: bad step\n" + BENCH)
        self.assertFails(logic.parse_reset, RESET + "VCD info: dumpfile open\n")

    def test_reset_unfinished(self):
        self.assertFails(logic.parse_reset, "ctrl_reset_tb: first unknown at 2.0 ns\n")

    def test_reset_garbled_count(self):
        self.assertFails(logic.parse_reset, RESET.replace("17500 unknown", "many unknown"))
        self.assertFails(logic.parse_reset, RESET.replace("5005000 points", "0 points"))


class Simulated(unittest.TestCase):

    def setUp(self):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            self.fail("Icarus Verilog (iverilog, vvp) is not installed")
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def copy_project(self, controller_text):
        root = self.work / "root"
        (root / "rtl").mkdir(parents=True)
        (root / "benches").mkdir()
        shutil.copy(ROOT / "benches" / "ctrl_reset_tb.sv", root / "benches")
        (root / "rtl" / "bunip_ctrl.sv").write_text(controller_text)
        return root

    def test_reset_of_the_controller(self):
        text = logic.simulate(ROOT, logic.RESET_SOURCES, "ctrl_reset_tb", self.work)
        self.assertEqual(logic.parse_reset(text), 0)

    def test_synchronous_output_reset(self):
        # unknown through 5 us of reset and half a 25 us clock period
        controller = (ROOT / logic.CONTROLLER).read_text()
        self.assertIn(ASYNC_OUTPUT, controller)
        root = self.copy_project(controller.replace(ASYNC_OUTPUT, SYNC_OUTPUT))
        text = logic.simulate(root, logic.RESET_SOURCES, "ctrl_reset_tb", self.work)
        self.assertEqual(logic.parse_reset(text), 17500)

    def test_compile_error(self):
        root = self.copy_project("module bunip_ctrl (input logic clk\nendmodule\n")
        with self.assertRaises(logic.LogicError):
            logic.simulate(root, logic.RESET_SOURCES, "ctrl_reset_tb", self.work)

    def test_missing_model(self):
        root = self.copy_project((ROOT / logic.CONTROLLER).read_text())
        status = logic.main(["--root", str(root), "--work", str(self.work / "run")])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
