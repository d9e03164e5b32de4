# ============================================================================
# test_plots.py             tests of the plot tables' reader
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

NAMES = ["temp_c", "trip_ratio", "release_ratio"]


class TableReader(unittest.TestCase):

    def read(self, text, rows=None):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text(text)
            return plots.read_table(path, NAMES, rows)

    def test_columns_by_name(self):
        table = self.read("temp_c trip_ratio release_ratio\n-40 0.6685 0.7990\n105 6.69e-01 7.98e-01\n")
        self.assertEqual(table["temp_c"], [-40.0, 105.0])
        self.assertEqual(table["trip_ratio"], [0.6685, 0.669])
        self.assertEqual(table["release_ratio"], [0.799, 0.798])

    def test_swapped_header_fails(self):
        with self.assertRaises(plots.InputError):
            self.read("temp_c release_ratio trip_ratio\n-40 0.79 0.66\n")

    def test_missing_row_fails(self):
        with self.assertRaises(plots.InputError):
            self.read("temp_c trip_ratio release_ratio\n-40 0.6685 0.7990\n", rows=5)

    def test_garbled_row_fails(self):
        with self.assertRaises(plots.InputError):
            self.read("temp_c trip_ratio release_ratio\n-40 nan? 0.7990\n")
        with self.assertRaises(plots.InputError):
            self.read("temp_c trip_ratio release_ratio\n-40 0.6685\n")

    def test_empty_table_fails(self):
        with self.assertRaises(plots.InputError):
            self.read("temp_c trip_ratio release_ratio\n")
        with self.assertRaises(plots.InputError):
            self.read("")

    def test_missing_file_fails(self):
        with self.assertRaises(plots.InputError):
            plots.read_table(Path("/nonexistent/table.txt"), NAMES)

    def test_run_file(self):
        path = plots.run_file("build/plots", "rect_sweep", "ss_cold", "rect_sweep.txt")
        self.assertEqual(path, Path("build/plots/rect_sweep/ss_cold/spec/rect_sweep/ss_cold/rect_sweep.txt"))


if __name__ == "__main__":
    unittest.main()
