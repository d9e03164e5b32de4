# ============================================================================
# test_coupling.py          tests of the ON1 to SUM coupling case
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases"

# A 1 V step on ON1 leaves SUM at C / (C + 1 pF), printed in percent as the
# rect deck prints its error.
STEP_BODY = """\
von     on1     0       pwl(0 0 1u 1)
xdut    on1     sum     bunip_rect
.control
set num_threads=1
tran 10n 2u
meas tran level find v(sum) at=2u
let dc_error_pct = 100 * level
print dc_error_pct
.endc
"""


def divider(farads):
    return 100 * farads / (farads + 1e-12)


class Copies(unittest.TestCase):

    TEXT = (CASES / "coupling_cell.spice").read_text()

    def test_coupling_taken_out_and_planted(self):
        drawn, without, added, removed = coupling.copies(self.TEXT, "bunip_rect", "on1", "sum", 5e-15)
        self.assertEqual(drawn, self.TEXT)
        self.assertAlmostEqual(removed, 2e-15, delta=1e-21)
        self.assertNotIn("Cw0", without)
        self.assertNotIn("Cw1", without)
        self.assertIn("Cw2     on1     0       3f", without)
        self.assertIn("cplanted on1 sum 5e-15\n.ends bunip_rect", added)
        self.assertIn("Cw0", added)

    def test_missing_cell_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.copies(self.TEXT.replace("bunip_rect", "bunip_other"), "bunip_rect", "on1", "sum", 5e-15)

    def test_garbled_value_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.copies(self.TEXT.replace("1.5e-15", "one"), "bunip_rect", "on1", "sum", 5e-15)

    def test_schematic_fails(self):
        text = self.TEXT.replace("cg      sum     0       1p", "xleaf sum bunip_rect_res")
        with self.assertRaises(coupling.CouplingError):
            coupling.copies(text, "bunip_rect", "on1", "sum", 5e-15)


class KnownShifts(unittest.TestCase):

    def test_arithmetic(self):
        figures = coupling.shifts(0.25, 0.20, 0.65)
        self.assertAlmostEqual(figures["drawn_shift_pct"], 0.05)
        self.assertAlmostEqual(figures["added_shift_pct"], 0.40)
        self.assertAlmostEqual(figures["margin_pct"], 0.35)

    def test_simulated_divider(self):
        # 2 fF drawn, 5 fF planted on top of it
        with tempfile.TemporaryDirectory() as folder:
            figures = coupling.measure(Path(folder), CASES / "empty_header.spice",
                                       (CASES / "coupling_cell.spice").read_text(), STEP_BODY)
        drawn, planted = divider(2e-15) - divider(0), divider(7e-15) - divider(2e-15)
        self.assertAlmostEqual(figures["drawn_coupling_af"], 2000, delta=0.01)
        self.assertAlmostEqual(figures["drawn_shift_pct"], drawn, delta=1e-3 * drawn)
        self.assertAlmostEqual(figures["added_shift_pct"], planted, delta=1e-3 * planted)
        self.assertAlmostEqual(figures["margin_pct"], planted - drawn, delta=2e-3 * planted)

    def test_run_without_figure_fails(self):
        body = STEP_BODY.replace("print dc_error_pct", "echo \"rect: measurement failed, no figures\"")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(coupling.CouplingError):
                coupling.run_case(Path(folder), "drawn", CASES / "empty_header.spice",
                                  (CASES / "coupling_cell.spice").read_text(), body)


class Command(unittest.TestCase):

    def test_outside_signoff_fails(self):
        import subprocess
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "coupling.py")],
                              capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", done.stderr)


if __name__ == "__main__":
    unittest.main()
