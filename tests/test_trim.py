# ============================================================================
# test_trim.py              tests of the trim search
# ============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402

# the divider's ideal law, 62 units of 183 - code, at 300 mV
LAW = {code: 0.3 * 62 / (183 - code) for code in range(64)}


def sweep_log(taps):
    return "".join(f"tap {code} {value:.6g}\n" for code, value in taps.items())


class Deck(unittest.TestCase):

    def test_code_replaced(self):
        body = "* title\n.param trim_code=38\n.param trip_only=0\n.param ramp=5m\n"
        self.assertIn(".param trim_code=22\n", trim.with_code(body, 22))
        self.assertIn(".param trip_only=1\n", trim.with_code(body, 22))
        self.assertNotIn("trim_code=38", trim.with_code(body, 22))

    def test_code_missing_or_twice_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.with_code(".param trip_only=0\n.param ramp=5m\n", 22)
        with self.assertRaises(trim.TrimError):
            trim.with_code(".param trim_code=38\n.param trim_code=1\n.param trip_only=0\n", 22)
        with self.assertRaises(trim.TrimError):
            trim.with_code(".param trim_code=38\n", 22)

    def test_sweep_read(self):
        taps = trim.read_taps("Circuit: x\n" + sweep_log(LAW) + "Note: done\n")
        self.assertEqual(len(taps), 64)
        self.assertAlmostEqual(taps[38], 0.3 * 62 / 145, places=6)

    def test_short_repeated_or_garbled_sweep_fails(self):
        lines = sweep_log(LAW).splitlines(keepends=True)
        for text in ("".join(lines[:-1]), "".join(lines) + lines[5], "".join(lines).replace("tap 9 ", "tap 9 x"),
                     "".join(lines).replace("tap 9 ", "tap 9\ntap 900 ")):
            with self.assertRaises(trim.TrimError):
                trim.read_taps(text)


class Search(unittest.TestCase):

    def test_nearest_code(self):
        # 0.9 of the reset code's tap is 145 / 0.9 = 161.1 units, code 22
        self.assertEqual(trim.nearest_code(LAW, 0.9), 22)
        self.assertEqual(trim.nearest_code(LAW, 1.0), 38)
        self.assertEqual(trim.nearest_code(LAW, 1.2), 62)

    def test_correction_moves_against_the_error(self):
        # a reading 1% high asks for a lower tap, so a lower code
        self.assertLess(trim.next_code(LAW, 22, 0.01), 22)
        self.assertGreater(trim.next_code(LAW, 22, -0.01), 22)
        self.assertEqual(trim.next_code(LAW, 22, 0.0), 22)

    def test_search_on_the_law(self):
        # the switching Rp follows the tap: 33.2 kohm at the reset code
        ramps = []

        def measure(code):
            ramps.append(code)
            return 33.2 * LAW[code] / LAW[38]

        code, value, count = trim.search(measure, LAW, 33.2)
        self.assertEqual(code, 22)
        self.assertAlmostEqual(value / (0.9 * 33.2), 1, delta=0.004)
        self.assertEqual(count, 1)
        self.assertEqual(ramps, [22])

    def test_search_corrects_an_offset(self):
        # a switching Rp 1.5% above the law takes a second ramp at a lower code
        def measure(code):
            return 1.015 * 33.2 * LAW[code] / LAW[38]

        code, value, count = trim.search(measure, LAW, 33.2)
        self.assertLess(code, 22)
        self.assertAlmostEqual(value / (0.9 * 33.2), 1, delta=0.004)
        self.assertEqual(count, 2)

    def test_search_is_bounded(self):
        # a reading that never settles stops after the allowed ramps
        readings = iter([40.0, 20.0, 40.0, 20.0, 40.0])
        code, value, count = trim.search(lambda code: next(readings), LAW, 33.2)
        self.assertLessEqual(count, trim.MOST_RAMPS)


if __name__ == "__main__":
    unittest.main()
