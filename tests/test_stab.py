# ============================================================================
# test_stab.py              tests of the loop-gain measurement
# ============================================================================

import cmath
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stab  # noqa: E402

CASES = ROOT / "tests" / "cases"


def known_gain(frequency, dc=400.0, first=1e3, second=200e3):
    s = 2j * math.pi * frequency
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def known_margin(**poles):
    """Margin of the known loop by bisection on |T| = 1."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_gain(middle, **poles)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(known_gain(low, **poles))), low


class KnownLoop(unittest.TestCase):

    def test_simulated_margin(self):
        # Tian's injections on a loop of known return ratio, through ngspice
        expected, crossover = known_margin()
        with tempfile.TemporaryDirectory() as folder:
            [(point, margin, found)] = stab.measure("known_amp", "rf", 0, False, CASES / "stab_loop_bench.spice",
                                                    CASES / "empty_header.spice",
                                                    (CASES / "stab_loop_cells.spice").read_text(),
                                                    Path(folder) / "run")
        self.assertEqual(point, {})
        self.assertAlmostEqual(margin, expected, delta=0.5)
        self.assertAlmostEqual(found / crossover, 1, delta=0.02)

    def test_cut_at_driving_terminal(self):
        # the same loop cut where ro drives the output node
        expected, _ = known_margin()
        with tempfile.TemporaryDirectory() as folder:
            [(_, margin, _)] = stab.measure("known_amp", "ro", 1, True, CASES / "stab_loop_bench.spice",
                                            CASES / "empty_header.spice",
                                            (CASES / "stab_loop_cells.spice").read_text(), Path(folder) / "run")
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_flat_parent_cut(self):
        # the same loop cut at the output of the amplifier's former instance
        expected, _ = known_margin()
        with tempfile.TemporaryDirectory() as folder:
            [(_, margin, _)] = stab.measure("known_top", "xa", 1, True, CASES / "stab_flat_bench.spice",
                                            CASES / "empty_header.spice",
                                            (CASES / "stab_flat_cells.spice").read_text(), Path(folder) / "run",
                                            (CASES / "stab_flat_schematic.spice").read_text())
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_cut_the_wrong_way_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(stab.StabError):
                stab.measure("known_amp", "ro", 1, False, CASES / "stab_loop_bench.spice",
                             CASES / "empty_header.spice",
                             (CASES / "stab_loop_cells.spice").read_text(), Path(folder) / "run")

    def sweep(self, points):
        with tempfile.TemporaryDirectory() as folder:
            return stab.measure("known_amp", "rf", 0, False, CASES / "stab_loop_bench.spice",
                                CASES / "empty_header.spice", (CASES / "stab_loop_cells.spice").read_text(),
                                Path(folder) / "run", points=points)

    def test_operating_points(self):
        # one deck runs each point with its own parameters, in the order given
        once, _ = known_margin()
        twice, _ = known_margin(dc=800)
        results = self.sweep([{"gain": 1}, {"gain": 2}])
        self.assertEqual([point for point, _, _ in results], [{"gain": 1}, {"gain": 2}])
        self.assertAlmostEqual(results[0][1], once, delta=0.5)
        self.assertAlmostEqual(results[1][1], twice, delta=0.5)
        self.assertGreater(results[0][1] - results[1][1], 5)

    def test_least_point_in_either_order(self):
        for points in ([{"gain": 1}, {"gain": 2}], [{"gain": 2}, {"gain": 1}]):
            point, margin, _ = stab.least(self.sweep(points))
            self.assertEqual(point, {"gain": 2})
            self.assertAlmostEqual(margin, known_margin(dc=800)[0], delta=0.5)

    def test_point_that_never_closes_fails(self):
        # gain 0.001 leaves |T| at 0.4, so that point has no margin to read
        with self.assertRaises(stab.StabError):
            self.sweep([{"gain": 1}, {"gain": 0.001}])

    def test_margin_of_sampled_gain(self):
        frequencies = [10 * 1.05 ** k for k in range(400)]
        expected, crossover = known_margin(second=100e3)
        margin, found = stab.phase_margin(frequencies, [known_gain(f, second=100e3) for f in frequencies])
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertAlmostEqual(found / crossover, 1, delta=0.01)

    def test_double_gain_moves_margin(self):
        frequencies = [10 * 1.05 ** k for k in range(400)]
        once, _ = stab.phase_margin(frequencies, [known_gain(f) for f in frequencies])
        twice, _ = stab.phase_margin(frequencies, [known_gain(f, dc=800) for f in frequencies])
        self.assertGreater(once - twice, 5)

    def test_wrong_sign_fails(self):
        frequencies = [10 * 1.05 ** k for k in range(400)]
        with self.assertRaises(stab.StabError):
            stab.phase_margin(frequencies, [-known_gain(f) for f in frequencies])

    def test_open_loop_fails(self):
        frequencies = [10 * 1.05 ** k for k in range(100)]
        with self.assertRaises(stab.StabError):
            stab.phase_margin(frequencies, [0.5 + 0j] * len(frequencies))

    def test_no_crossover_fails(self):
        frequencies = [10 * 1.05 ** k for k in range(20)]
        with self.assertRaises(stab.StabError):
            stab.phase_margin(frequencies, [known_gain(f) for f in frequencies])


class Least(unittest.TestCase):

    def test_least_margin_in_both_orders(self):
        low, high = ({"lc_vb": 0.0}, 44.9, 233e3), ({"lc_vb": 0.4}, 47.5, 240e3)
        self.assertIs(stab.least([low, high]), low)
        self.assertIs(stab.least([high, low]), low)

    def test_no_result_fails(self):
        with self.assertRaises(stab.StabError):
            stab.least([])

    def test_deck_sets_each_point(self):
        names = {"driver": "v(a)", "load": "v(b)", "current": "i(v.x.vtian)"}
        text = stab.deck("h.spice", "n.spice", "c.spice", names, [{"lc_vb": -0.4, "det_hi": 1}, {"lc_vb": 0.02, "det_hi": 0}])
        first, second = text.index("alterparam lc_vb=-0.4"), text.index("alterparam lc_vb=0.02")
        self.assertLess(first, text.index("wrdata voltage_0.txt"))
        self.assertLess(text.index("wrdata current_0.txt"), second)
        self.assertLess(second, text.index("wrdata voltage_1.txt"))
        self.assertIn("alterparam det_hi=0", text[second:])
        self.assertEqual(text.count("reset"), 4)


class Probe(unittest.TestCase):

    TEXT = ".subckt top a b\nx1 a mid sub\nr1 mid b 1k\n.ends top\n.subckt sub p q\nm1 q p 0 0 nmos w=1\n.ends sub\n"

    def test_cut_names_the_right_net(self):
        text, driver, load = stab.insert_probe(self.TEXT, "top", "r1", 0)
        self.assertEqual((driver, load), ("mid", "mid_cut"))
        self.assertIn("r1 mid_cut b 1k", text)
        self.assertIn("vtian mid_cut mid dc 0 ac {tian_v}", text)

    def test_driving_cut_swaps_sides(self):
        text, driver, load = stab.insert_probe(self.TEXT, "top", "x1", 1, drives=True)
        self.assertEqual((driver, load), ("mid_cut", "mid"))
        self.assertIn("vtian mid mid_cut dc 0 ac {tian_v}", text)
        self.assertIn("itian 0 mid dc 0 ac {tian_i}", text)

    def test_other_subckt_untouched(self):
        text, _, _ = stab.insert_probe(self.TEXT, "sub", "m1", 1)
        self.assertIn("x1 a mid sub", text)
        self.assertIn("m1 q p_cut 0 0 nmos w=1", text)

    def test_missing_instance_fails(self):
        with self.assertRaises(stab.StabError):
            stab.insert_probe(self.TEXT, "top", "r9", 0)

    def test_parameter_is_no_terminal(self):
        with self.assertRaises(stab.StabError):
            stab.insert_probe(self.TEXT, "sub", "m1", 4)

    def test_parent_taken_alone(self):
        # a parent file's includes of its leaves stay behind
        text = ".include leaf.spice\n" + self.TEXT
        block = stab.subckt_text(text, "top")
        self.assertEqual(block, ".subckt top a b\nx1 a mid sub\nr1 mid b 1k\n.ends top\n")
        self.assertEqual(stab.subckt_text(text, "SUB"), ".subckt sub p q\nm1 q p 0 0 nmos w=1\n.ends sub\n")

    def test_missing_parent_fails(self):
        with self.assertRaises(stab.StabError):
            stab.subckt_text(self.TEXT, "to")

    def test_listed_parent_not_added_twice(self):
        parents = {"top": ".include leaf.spice\n" + self.TEXT}
        self.assertEqual(stab.missing_parents(self.TEXT, parents), "")
        self.assertEqual(stab.missing_parents(".subckt sub p q\n.ends sub\n", parents),
                         ".subckt top a b\nx1 a mid sub\nr1 mid b 1k\n.ends top\n")


class FlatProbe(unittest.TestCase):

    # xa's strip joins xa_q through the extractor's net_7, and xb's strip
    # its own net through net_9; the capacitor on net_7 belongs to xa
    FLAT = (".subckt top a b\n"
            "X0 xa_q mid xa_p 0 nfet w=1 l=1\n"
            "X1 mid net_7 0 res l=25\n"
            "X2 net_7 xa_q 0 res l=25\n"
            "X3 mid net_9 0 res l=25\n"
            "X4 net_9 xb_r 0 res l=25\n"
            "Cw0 mid xa_q 1e-18\n"
            "Cw1 mid b 2e-18\n"
            "Cw2 mid net_7 3e-18\n"
            "Cw3 net_9 xa_q 4e-18\n"
            "r1 mid b 1k\n"
            ".ends top\n")
    NAMES = ({"xa", "xb"}, {"a", "b", "mid"})

    def test_instance_side_takes_the_cut(self):
        text, driver, load = stab.insert_flat_probe(self.FLAT, "top", "xa", "mid", self.NAMES, drives=True)
        self.assertEqual((driver, load), ("mid_cut", "mid"))
        for line in ("X0 xa_q mid_cut xa_p 0 nfet w=1 l=1", "X1 mid_cut net_7 0 res l=25",
                     "Cw0 mid_cut xa_q 1e-18", "Cw2 mid_cut net_7 3e-18"):
            self.assertIn(line, text)
        for line in ("X3 mid net_9 0 res l=25", "Cw1 mid b 2e-18", "r1 mid b 1k"):
            self.assertIn(line, text)
        self.assertIn("vtian mid mid_cut dc 0 ac {tian_v}\nitian 0 mid dc 0 ac {tian_i}\n.ends top", text)

    def test_names_of_the_schematic(self):
        self.assertEqual(stab.instance_net(Probe.TEXT, "top", "x1", 1), "mid")
        self.assertIsNone(stab.instance_net(self.FLAT, "top", "xa", 1))
        self.assertEqual(stab.schematic_names(Probe.TEXT, "top"), ({"x1"}, {"a", "b", "mid"}))

    def test_no_instance_element_fails(self):
        with self.assertRaises(stab.StabError):
            stab.insert_flat_probe(self.FLAT, "top", "xc", "mid", self.NAMES)

    def test_net_without_other_side_fails(self):
        with self.assertRaises(stab.StabError):
            stab.insert_flat_probe(self.FLAT, "top", "xa", "xa_p", self.NAMES)


class Sweep(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_pairs(self):
        frequencies, columns = stab.read_sweep(self.write("1 2 3 4 5\n10 6 7 8 9\n"))
        self.assertEqual(frequencies, [1, 10])
        self.assertEqual(columns[1], [4 + 5j, 8 + 9j])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            stab.read_sweep("/nonexistent/voltage.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(stab.StabError):
            stab.read_sweep(self.write("1 2 3\n10 nonsense 7\n"))

    def test_short_row_fails(self):
        with self.assertRaises(stab.StabError):
            stab.read_sweep(self.write("1 2 3 4 5\n10 6 7 8\n"))

    def test_empty_file_fails(self):
        with self.assertRaises(stab.StabError):
            stab.read_sweep(self.write("\n"))


if __name__ == "__main__":
    unittest.main()
