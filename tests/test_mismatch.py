# ============================================================================
# test_mismatch.py          tests of the trip sigma record
# ============================================================================

import contextlib
import io
import shutil
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch"
COMMAND = "signoff sim signoff/bunip.toml trip --corner tt --samples {count} --schematic"


def write_run(name, logs, values_csv=True):
    """A signoff --out folder with one trip sample a log text."""
    folder = CASES / name
    shutil.rmtree(folder, ignore_errors=True)
    runs = folder / "spec" / "trip"
    runs.mkdir(parents=True)
    if values_csv:
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for seed, log in enumerate(logs, 1):
        sample = runs / f"tt_sample_{seed}"
        sample.mkdir()
        (sample / "run.sp").write_text(f"* trip at tt\n.option seed={seed} reltol=1e-4\n")
        if log is not None:
            (sample / "run.log").write_text(log)
    return folder


def figure(value):
    return f"a_trip              =  {value / 1000:e}\ntrip_mv = {value:.10e}\n"


def run_script(folder, count):
    output = CASES / "record.rst"
    output.unlink(missing_ok=True)
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        status = mismatch.main([str(output), "--run", str(folder), COMMAND.format(count=count)])
    return status, output.read_text() if output.exists() else None


class Quantile(unittest.TestCase):

    def test_lower_tail_29(self):
        self.assertAlmostEqual(mismatch.chi2_quantile(0.05, 29), 17.708, delta=0.001)

    def test_upper_tail_29(self):
        # continued-fraction branch of the incomplete gamma
        self.assertAlmostEqual(mismatch.chi2_quantile(0.95, 29), 42.557, delta=0.001)

    def test_one_degree(self):
        self.assertAlmostEqual(mismatch.chi2_quantile(0.05, 1), 0.0039321, delta=1e-6)

    def test_bound_of_30_samples(self):
        self.assertAlmostEqual(mismatch.sigma_bound(1.62, 30), 2.073, delta=0.001)
        self.assertAlmostEqual(mismatch.sigma_bound(1.0, 30), 1.2797, delta=0.0001)

    def test_bound_narrows_with_samples(self):
        self.assertLess(mismatch.sigma_bound(1.0, 100), mismatch.sigma_bound(1.0, 30))


class Record(unittest.TestCase):

    def tearDown(self):
        shutil.rmtree(CASES, ignore_errors=True)

    def test_known_sigma(self):
        # 197, 199, 201, 203: mean 200, sigma sqrt(20 / 3) = 2.582 (2.236 with n)
        folder = write_run("known", [figure(value) for value in (203, 197, 201, 199)])
        status, text = run_script(folder, 4)
        self.assertEqual(status, 0)
        self.assertIn("200.000", text)
        self.assertIn("2.582", text)
        self.assertNotIn("2.236", text)
        self.assertIn("1 to 4", text)

    def test_failed_sample_is_counted(self):
        logs = [figure(200), "Error: measure t_trip failed\n", figure(202), None]
        status, text = run_script(write_run("failed", logs), 4)
        self.assertEqual(status, 1)
        self.assertIn("no trip_mv printed", text)
        self.assertIn("no run log", text)
        self.assertIn("1.414", text)

    def test_sample_never_run(self):
        status, text = run_script(write_run("short", [figure(200), figure(201)]), 3)
        self.assertEqual(status, 1)
        self.assertIn("never run", text)

    def test_missing_folder_fails(self):
        status, text = run_script(CASES / "absent", 30)
        self.assertEqual(status, 2)
        self.assertIsNone(text)

    def test_unfinished_run_fails(self):
        folder = write_run("unfinished", [figure(200), figure(201)], values_csv=False)
        self.assertEqual(run_script(folder, 2)[0], 2)

    def test_garbled_figure_fails(self):
        folder = write_run("garbled", [figure(200), "trip_mv = 1.99e+0x2\n"])
        self.assertEqual(run_script(folder, 2)[0], 2)

    def test_garbled_seed_fails(self):
        folder = write_run("seedless", [figure(200), figure(201)])
        (folder / "spec" / "trip" / "tt_sample_2" / "run.sp").write_text("* trip at tt\n")
        self.assertEqual(run_script(folder, 2)[0], 2)


if __name__ == "__main__":
    unittest.main()
