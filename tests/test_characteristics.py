# ============================================================================
# test_characteristics.py   datasheet table from a sign-off run
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import characteristics  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Summary(unittest.TestCase):

    def test_least_typical_greatest(self):
        values = characteristics.read_values(CASES / "characteristics_values.csv")
        self.assertEqual(characteristics.summary(values["amplitude"]), (290.5, 300.0, 310.25))

    def test_order_does_not_matter(self):
        forward = [("tt vout=0.5", 0.41), ("tt vout=1.5", 0.39)]
        self.assertEqual(characteristics.summary(forward), (0.39, None, 0.41))
        self.assertEqual(characteristics.summary(forward[::-1]), (0.39, None, 0.41))

    def test_swept_tt_is_no_typical(self):
        values = characteristics.read_values(CASES / "characteristics_values.csv")
        self.assertIsNone(characteristics.summary(values["loop_off"])[1])


class Table(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "values.csv"
        path.write_text(text)
        return path

    def test_table_holds_rows_and_sources(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "table.rst"
            status = characteristics.main([str(output), "--label", "a test run", "--run",
                                           str(CASES / "characteristics.toml"),
                                           str(CASES / "characteristics_values.csv")])
            self.assertEqual(status, 0)
            text = output.read_text()
        self.assertIn("     - 270 to 330", text)
        self.assertIn("     - at most 0.44", text)
        self.assertIn("     - 290.5\n     - 300\n     - 310.2", text)
        self.assertIn("     - schematic", text)
        self.assertIn("a test run", text)

    def test_garbled_value_fails(self):
        path = self.write("row,where,value,unit,netlist\namplitude,tt,abc,mV,schematic\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values(path)

    def test_nan_fails(self):
        path = self.write("row,where,value,unit,netlist\namplitude,tt,nan,mV,schematic\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values(path)

    def test_wrong_header_fails(self):
        path = self.write("name,corner,figure\namplitude,tt,300\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values(path)

    def test_missing_file_fails(self):
        status = characteristics.main(["/tmp/none.rst", "--label", "x", "--run",
                                       str(CASES / "characteristics.toml"), "/nonexistent/values.csv"])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
