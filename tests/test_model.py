# ============================================================================
# test_model.py             tests of the model bench's measurements
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TRIP_CONTROL = model.control_block((ROOT / "benches" / "trip.sp").read_text())

# parameters of a plain channel with no block errors
PLAIN = {
    "i_osc_a": 10e-6, "g_osc": 1.0, "rp_chip_ohm": 1e6, "c_tank_f": 6.3e-9, "f_tank_hz": 20e3,
    "e_rect_100": 0.0, "e_rect_200": 0.0, "e_rect_300": 0.0, "e_rect_400": 0.0,
    "f_pole1_hz": 2e3, "f_pole2_hz": 6.5e3, "k_trip": 0.43, "k_release": 0.51,
    "e_repl_trip_v": 0.0, "e_repl_release_v": 0.0, "v_comp_offset": 0.0,
    "f_clk_hz": 40e3, "i_off_a": 0.4e-3, "i_on_a": 2e-3, "v_lev": 0.3,
}


def two_pole_sweep(first, second):
    frequencies = [10 * 1.1 ** k for k in range(100)]
    responses = [1 / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, responses


def tank_wave(steady=0.3, start=0.05, tau=0.6e-3, frequency=20e3, stop=2.5e-3, step=0.5e-6, lift=0.0):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [(steady - (steady - start) * math.exp(-t / tau)) * math.sin(2 * math.pi * frequency * t) + lift
              for t in times]
    return times, values


def ripple_gain(parameters):
    return abs(1 / ((1 + 2j * parameters["f_tank_hz"] / parameters["f_pole1_hz"])
                    * (1 + 2j * parameters["f_tank_hz"] / parameters["f_pole2_hz"])))


class Numbers(unittest.TestCase):

    def test_suffixes(self):
        self.assertEqual(model.spice_number("50.4k"), 50.4e3)
        self.assertAlmostEqual(model.spice_number("0.8m"), 0.8e-3)
        self.assertAlmostEqual(model.spice_number("10M"), 10e-3)
        self.assertAlmostEqual(model.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(model.spice_number("12.6nF"), 12.6e-9)
        self.assertEqual(model.spice_number("2.5e-3"), 2.5e-3)

    def test_garbled_number_fails(self):
        with self.assertRaises(model.ModelError):
            model.spice_number("k50")


class TripDeck(unittest.TestCase):

    def test_envelope_from_trip_circuit(self):
        pairs = model.source_pwl((ROOT / "benches" / "trip_circuit.spice").read_text(), "venv")
        self.assertEqual(pairs[0], (0.0, 0.26))
        self.assertAlmostEqual(pairs[2][0], 0.9e-3)
        self.assertAlmostEqual(pairs[2][1], 0.208)
        self.assertEqual(len(pairs), 6)

    def test_missing_envelope_fails(self):
        with self.assertRaises(model.ModelError):
            model.source_pwl((CASES / "trip_circuit_no_envelope.spice").read_text(), "venv")

    def test_odd_pwl_fails(self):
        with self.assertRaises(model.ModelError):
            model.source_pwl("venv env 0 pwl(0 0.26 0.8m)\n", "venv")

    def test_edges_as_the_deck_reads_them(self):
        rising, count, delay = model.edge_reading(TRIP_CONTROL, "t_trip")
        self.assertEqual((rising, count), (True, 1))
        self.assertAlmostEqual(delay, 0.9e-3)
        rising, count, delay = model.edge_reading(TRIP_CONTROL, "t_release")
        self.assertEqual((rising, count), (False, 1))
        self.assertAlmostEqual(delay, 3.0e-3)
        self.assertAlmostEqual(model.tran_stop(TRIP_CONTROL), 5.4e-3)

    def test_missing_edge_meas_fails(self):
        with self.assertRaises(model.ModelError):
            model.edge_reading(TRIP_CONTROL, "t_settle")

    def test_drive_reaches_stop(self):
        rows = model.trip_drive("venv env 0 pwl(0 0.26 1m 0.2)\n", "tran 0.1u 2m 0 0.5u\n", 50.4e3, 0.299)
        self.assertEqual(rows[-1], (2e-3, 50.4e3, 0.2, 0.299))
        self.assertEqual(len(rows), 3)

    def test_body_drops_models_and_cells(self):
        body = model.bench_body(ROOT / "benches" / "trip.sp")
        self.assertNotIn(".lib", body)
        self.assertNotIn("bunip_rect.spice", body)
        self.assertNotIn(".param vdd", body)
        self.assertIn(f'.include "{ROOT / "benches" / "trip_circuit.spice"}"', body)
        self.assertIn("meas tran t_trip", body)


    def test_listed_parent_comes_once(self):
        # the drawn bunip_rect comes in the netlist, so no schematic copy is added
        listed = ".subckt bunip_rect VDD VSS LC VB TAP RECT REPL IBRECT\n.ends bunip_rect\n"
        self.assertEqual(model.cell_parents(listed), "")
        parent = model.cell_parents(".subckt bunip_bias a b\n.ends bunip_bias\n")
        self.assertTrue(parent.startswith(".subckt bunip_rect "))
        self.assertNotIn(".include", parent)


class NgspiceOutput(unittest.TestCase):

    NAMES = ["trip_ratio", "release_ratio", "trip_mv"]

    def test_known_values(self):
        values = model.read_values((CASES / "trip_run.txt").read_text(), self.NAMES, "trip_run")
        self.assertAlmostEqual(values["trip_ratio"], 0.66869742911, places=10)
        self.assertAlmostEqual(values["trip_mv"], 199.9412, places=4)

    def test_print_counts_over_meas(self):
        text = "a_trip              =  1.999412e-01\na_trip = 1.9994123456e-01\n"
        self.assertEqual(model.read_values(text, ["a_trip"], "text")["a_trip"], 0.19994123456)

    def test_failed_meas_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_values((CASES / "trip_failed.txt").read_text(), ["trip_mv"], "trip_failed")

    def test_redefined_cell_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_values((CASES / "trip_redefined.txt").read_text(), self.NAMES, "trip_redefined")

    def test_missing_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_values((CASES / "trip_run.txt").read_text(), [*self.NAMES, "clk_khz"], "trip_run")

    def test_garbled_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_values("trip_mv = 1.99.9\n", ["trip_mv"], "text")
        with self.assertRaises(model.ModelError):
            model.read_values("trip_mv = nan\n", ["trip_mv"], "text")

    def test_garbled_sweep_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_columns(CASES / "tank_garbled.txt", 1)


class Blocks(unittest.TestCase):

    VALUES = {
        "rect_100": 0.0640, "abs_100": 0.0636, "rect_200": 0.1274, "abs_200": 0.1272,
        "rect_300": 0.1908, "abs_300": 0.1910, "rect_400": 0.5092, "abs_400": 0.2546,
        "tap_trip": 0.1280, "repl_trip": 3e-5, "lev_trip": 0.2990,
        "tap_release": 0.1514, "repl_release": -2e-5, "lev_release": 0.2989,
    }

    def test_rectifier_and_taps(self):
        parameters = model.rect_parameters(self.VALUES)
        self.assertAlmostEqual(parameters["e_rect_100"], 0.0640 / 0.0636 - 1, places=12)
        self.assertLess(parameters["e_rect_300"], 0)
        self.assertAlmostEqual(parameters["e_rect_400"], 1.0, places=12)
        self.assertAlmostEqual(parameters["k_trip"], 0.1280 / 0.2990, places=12)
        self.assertAlmostEqual(parameters["k_release"], 0.1514 / 0.2989, places=12)
        self.assertEqual(parameters["e_repl_release_v"], -2e-5)
        self.assertEqual(parameters["v_lev"], 0.2990)

    def test_no_level_fails(self):
        with self.assertRaises(model.ModelError):
            model.rect_parameters(self.VALUES | {"lev_trip": 0.0})

    def test_two_poles(self):
        first, second = model.two_poles(*two_pole_sweep(1.96e3, 6.25e3))
        self.assertAlmostEqual(first / 1.96e3, 1, delta=0.002)
        self.assertAlmostEqual(second / 6.25e3, 1, delta=0.002)

    def test_poles_come_lower_first(self):
        self.assertEqual(model.two_poles(*two_pole_sweep(6.25e3, 1.96e3)),
                         model.two_poles(*two_pole_sweep(1.96e3, 6.25e3)))

    def test_one_pole_fails(self):
        frequencies = [10 * 1.1 ** k for k in range(100)]
        with self.assertRaises(model.ModelError):
            model.two_poles(frequencies, [1 / (1 + 1j * f / 2e3) for f in frequencies])

    def test_envelope(self):
        times, values = tank_wave()
        steady, tau = model.envelope(model.cycle_amplitudes(times, values))
        self.assertAlmostEqual(steady / 0.3, 1, delta=0.003)
        self.assertAlmostEqual(tau / 0.6e-3, 1, delta=0.02)

    def test_cycle_amplitude_is_half_the_swing(self):
        # a lifted wave has unequal peaks, taken in both orders
        times, values = tank_wave(steady=0.2, start=0.2, lift=0.05)
        amplitudes = [amplitude for _, amplitude in model.cycle_amplitudes(times, values)]
        self.assertAlmostEqual(min(amplitudes), 0.2, delta=0.001)
        self.assertAlmostEqual(max(amplitudes), 0.2, delta=0.001)
        times, values = tank_wave(steady=0.2, start=0.2, lift=-0.05)
        amplitudes = [amplitude for _, amplitude in model.cycle_amplitudes(times, values)]
        self.assertAlmostEqual(min(amplitudes), 0.2, delta=0.001)

    def test_flat_tank_fails(self):
        times, values = tank_wave(start=0.3, steady=0.3)
        with self.assertRaises(model.ModelError):
            model.envelope(model.cycle_amplitudes(times, values))

    def test_tank_frequency(self):
        times, values = tank_wave(frequency=20.05e3)
        self.assertAlmostEqual(model.tank_frequency(times, values) / 20.05e3, 1, delta=0.001)


class ModelOutput(unittest.TestCase):

    def test_events(self):
        events = model.read_events((CASES / "events.txt").read_text(), "events")
        self.assertEqual(len(events), 10)
        self.assertEqual(events[4]["signal"], "det")
        self.assertEqual(events[4]["level"], 1)
        self.assertAlmostEqual(events[4]["amp_v"], 0.199388)

    def test_first_edge_after_delay(self):
        # an earlier rise before the delay, then two later rises at falling amplitude
        events = model.read_events((CASES / "events.txt").read_text(), "events")
        self.assertAlmostEqual(model.edge(events, "det", True, 1, 0.9e-3)["amp_v"], 0.199388)
        self.assertAlmostEqual(model.edge(events, "det", True, 2, 0.9e-3)["amp_v"], 0.192)
        self.assertAlmostEqual(model.edge(events, "det", False, 1, 3.0e-3)["amp_v"], 0.241028)
        self.assertAlmostEqual(model.edge(events, "out_on", True)["time"], 3.2125e-3)

    def test_trip_and_release_as_the_deck_reads(self):
        events = model.read_events((CASES / "events.txt").read_text(), "events")
        readings = model.model_trip(events, TRIP_CONTROL)
        self.assertAlmostEqual(readings["trip_v"], 0.199388)
        self.assertAlmostEqual(readings["release_v"], 0.241028)

    def test_missing_edge_fails(self):
        events = model.read_events((CASES / "events.txt").read_text(), "events")
        with self.assertRaises(model.ModelError):
            model.edge(events, "det", True, 1, 5e-3)

    def test_cut_run_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_events((CASES / "events_cut.txt").read_text(), "events_cut")

    def test_garbled_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_events((CASES / "events_garbled.txt").read_text(), "events_garbled")

    def test_parameters_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "parameters.txt"
            model.write_parameters(path, PLAIN)
            self.assertEqual(model.read_parameters(path), PLAIN)
            path.write_text(path.read_text().replace("k_trip", "k_trap"))
            with self.assertRaises(model.ModelError):
                model.read_parameters(path)


class ModelRuns(unittest.TestCase):
    """The model in Icarus on a slow forced sweep, against its own equations."""

    def trip(self, **changes):
        parameters = PLAIN | changes
        drive = [(0, 50.4e3, 0.26, 0.3), (1e-3, 50.4e3, 0.26, 0.3), (41e-3, 50.4e3, 0.18, 0.3)]
        with tempfile.TemporaryDirectory() as folder:
            events = model.run_model(Path(folder), parameters, drive)
        return model.edge(events, "det", True, 1, 1e-3)["amp_v"]

    def expected(self, threshold, **changes):
        parameters = PLAIN | changes
        return threshold / (2 / math.pi - 4 / (3 * math.pi) * ripple_gain(parameters))

    def test_trip_on_the_trough(self):
        self.assertAlmostEqual(self.trip() / self.expected(0.43 * 0.3), 1, delta=0.002)

    def test_offset_raises_trip(self):
        self.assertAlmostEqual(self.trip(v_comp_offset=5e-3) / self.expected(0.43 * 0.3 + 5e-3), 1, delta=0.002)
        self.assertAlmostEqual(self.trip(e_repl_trip_v=-5e-3) / self.expected(0.43 * 0.3 - 5e-3), 1, delta=0.002)

    def test_rectifier_error_lowers_trip(self):
        errors = {f"e_rect_{amplitude}": 0.02 for amplitude in (100, 200, 300, 400)}
        found = self.trip(**errors)
        expected = 0.43 * 0.3 / (1.02 * 2 / math.pi - 4 / (3 * math.pi) * ripple_gain(PLAIN))
        self.assertAlmostEqual(found / expected, 1, delta=0.002)

    def test_tank_settles_to_its_resistance(self):
        # Rp falls slowly with the envelope running, so det rises where
        # g (2/pi) I Rp_eff meets the trip amplitude.
        drive = [(0, 50.4e3, -1, 0.3), (5e-3, 50.4e3, -1, 0.3), (205e-3, 16.4e3, -1, 0.3)]
        with tempfile.TemporaryDirectory() as folder:
            events = model.run_model(Path(folder), PLAIN, drive)
        rp = model.edge(events, "det", True, 1, 5e-3)["rp_ohm"]
        rp_eff = self.expected(0.43 * 0.3) / ((2 / math.pi) * 10e-6)
        self.assertAlmostEqual(rp * 1e6 / (rp + 1e6) / rp_eff, 1, delta=0.005)


if __name__ == "__main__":
    unittest.main()
