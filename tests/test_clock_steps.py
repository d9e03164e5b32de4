# ============================================================================
# test_clock_steps.py       tests of the counter-step count
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import clock_steps  # noqa: E402

VDD = 1.8


def waveform(values, period=25e-6, levels=(0.0, VDD)):
    """Rows of a clock whose counter takes each value just after a rising edge."""
    low, high = levels
    rows = []
    for index, value in enumerate(values):
        rise = 200e-6 + index * period
        bits = [high if value >> bit & 1 else low for bit in range(clock_steps.BITS)]
        rows.append([rise, high] + bits)
        rows.append([rise + period / 2, high] + bits)
        rows.append([rise + period / 2 + 1e-9, low] + bits)
    return rows


def write(folder, name, rows):
    path = Path(folder) / name
    path.write_text("\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    return path


class CounterSteps(unittest.TestCase):

    def test_straight_count(self):
        counts = clock_steps.counts_at_falls(waveform(range(1, 13)), VDD, 160e-6)
        self.assertEqual([count for _, count in counts], list(range(1, 13)))
        self.assertEqual(clock_steps.wrong_steps(counts), 0)

    def test_sample_time_is_the_falling_edge(self):
        counts = clock_steps.counts_at_falls(waveform([5, 6]), VDD, 160e-6)
        self.assertAlmostEqual(counts[0][0], 200e-6 + 12.5e-6 + 1e-9, delta=1e-12)

    def test_skip_and_repeat_are_wrong(self):
        counts = [(0, value) for value in (1, 2, 4, 5, 5, 6)]
        self.assertEqual(clock_steps.wrong_steps(counts), 2)

    def test_count_down_is_wrong(self):
        counts = [(0, value) for value in (6, 5, 4)]
        self.assertEqual(clock_steps.wrong_steps(counts), 2)

    def test_wrap_is_right(self):
        counts = [(0, value) for value in (126, 127, 0, 1)]
        self.assertEqual(clock_steps.wrong_steps(counts), 0)

    def test_bit_order(self):
        counts = clock_steps.counts_at_falls(waveform([1, 64]), VDD, 160e-6)
        self.assertEqual([count for _, count in counts], [1, 64])

    def test_threshold_is_half_supply(self):
        rows = waveform([3], levels=(0.8, 1.0))
        rows = [[row[0], VDD if row[1] > 0.9 else 0.0] + row[2:] for row in rows]
        counts = clock_steps.counts_at_falls(rows, VDD, 160e-6)
        self.assertEqual(counts[0][1], 3)

    def test_edges_before_start_are_left_out(self):
        counts = clock_steps.counts_at_falls(waveform([0, 0, 0, 1, 2]), VDD, 270e-6)
        self.assertEqual([count for _, count in counts], [1, 2])

    def test_main_passes_wrong_direct_and_right_bridged(self):
        with tempfile.TemporaryDirectory() as folder:
            direct = write(folder, "direct.txt", waveform([1, 2, 7, 3] + list(range(4, 12))))
            bridged = write(folder, "bridged.txt", waveform(range(1, 13)))
            clock_steps.main([str(direct), str(bridged)])
            with self.assertRaises(SystemExit):
                clock_steps.main([str(bridged), str(direct)])

    def test_right_direct_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            right = write(folder, "right.txt", waveform(range(1, 13)))
            with self.assertRaises(SystemExit):
                clock_steps.main([str(right), str(right)])

    def test_too_few_steps_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            short = write(folder, "short.txt", waveform(range(1, 5)))
            with self.assertRaises(SystemExit):
                clock_steps.main([str(short), str(short)])

    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            clock_steps.main(["/nonexistent/direct.txt", "/nonexistent/bridged.txt"])

    def test_garbled_rows_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text("1e-9 0.0 0.0\n")
            with self.assertRaises(clock_steps.InputError):
                clock_steps.read_rows(garbled)
            garbled.write_text("1e-9 x 0 0 0 0 0 0 0\n")
            with self.assertRaises(clock_steps.InputError):
                clock_steps.read_rows(garbled)
            garbled.write_text("")
            with self.assertRaises(clock_steps.InputError):
                clock_steps.read_rows(garbled)


if __name__ == "__main__":
    unittest.main()
