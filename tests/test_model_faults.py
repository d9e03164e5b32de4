# ============================================================================
# test_model_faults.py      planted model errors against the switching Rp
# ============================================================================

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402

FAULTS = ROOT / "tests" / "faults"

# Model parameters and transistor figures of one model bench run at tt,
# `signoff sim signoff/bunip.toml model --corner tt` on the tree of this
# landing (rectifier extracted, every other block from its schematic).
PARAMETERS  = ROOT / "tests" / "cases" / "model" / "rp_parameters_tt.txt"
TRANSISTORS = {"rp_on_kohm": 33.221, "rp_off_kohm": 40.119, "on_cycles": 4.2911, "off_cycles": 18.935}

# the model rows' aim
AIM_PCT = 2.0


def readings(patch=None):
    """The model's switching Rp and latencies on the rp bench's drive, on a copy of the sources."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "tree"
        for source in model.MODEL_SOURCES:
            target = copy / source.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
        if patch is not None:
            done = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy,
                                  capture_output=True, text=True)
            if done.returncode != 0:
                raise AssertionError(f"{patch} does not apply: {done.stdout}{done.stderr}")
        parameters = model.read_parameters(PARAMETERS)
        drive, names = model.rp_drive((ROOT / "benches" / "rp.sp").read_text(), 50.4e3, parameters["v_lev"])
        sources = [copy / source.relative_to(ROOT) for source in model.MODEL_SOURCES]
        events = model.run_model(Path(folder), parameters, drive, "model_rp", sources=sources)
        return model.model_rp(events, names)


def errors(found):
    return {name: 100 * (found[name] / TRANSISTORS[name] - 1) for name in TRANSISTORS}


class PlantedModelErrors(unittest.TestCase):

    def test_product_model_agrees_on_the_switching_rp(self):
        found = errors(readings())
        self.assertLess(abs(found["rp_on_kohm"]), AIM_PCT)
        self.assertLess(abs(found["rp_off_kohm"]), AIM_PCT)

    def caught(self, patch):
        """A planted error is caught when the figure misses the aim or cannot be read at all."""
        try:
            found = errors(readings(patch))
        except model.ModelError:
            return True, None
        return max(map(abs, found.values())) > AIM_PCT, found

    def test_gain_low_is_caught(self):
        caught, found = self.caught("07-model-gain-low.patch")
        self.assertTrue(caught, found)

    def test_current_half_tank_triple_is_caught(self):
        caught, found = self.caught("08-model-current-half-tank-triple.patch")
        self.assertTrue(caught, found)

    def test_missing_patch_fails(self):
        with self.assertRaises(AssertionError):
            readings("00-no-such.patch")


if __name__ == "__main__":
    unittest.main()
