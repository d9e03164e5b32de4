# ============================================================================
# test_readme.py            README commands in a fresh clone
# ============================================================================

import re
import shlex
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"


def readme_command(target):
    """The indented command line of the README that runs a make target."""
    lines = [line.strip() for line in README.read_text().splitlines()
             if line.startswith("    make ")]
    found = [line for line in lines if shlex.split(line)[:2] == ["make", target]]
    if len(found) != 1:
        raise AssertionError(f"README gives {len(found)} command lines for make {target}")
    return found[0]


class FreshClone(unittest.TestCase):
    """The committed tree, cloned afresh, runs the README's commands."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="bunip-clone-")
        cls.clone = Path(cls.folder.name) / "bunip"
        subprocess.run(["git", "clone", "--quiet", str(ROOT), str(cls.clone)], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_readme(self, target):
        command = readme_command(target)
        run = subprocess.run(shlex.split(command), cwd=self.clone, capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, f"{command} failed:\n{run.stdout[-3000:]}{run.stderr[-3000:]}")
        return run.stdout

    def test_logic(self):
        text = self.run_readme("logic")
        self.assertRegex(text, re.compile(r"^failures = 0$", re.M))
        self.assertRegex(text, re.compile(r"^reset_unknowns = 0$", re.M))

    def test_channel(self):
        text = self.run_readme("channel")
        self.assertRegex(text, re.compile(r"^row switch_typical, met\b", re.M))
        self.assertRegex(text, re.compile(r"^row switch_on_latency, met\b", re.M))
        self.assertRegex(text, re.compile(r"^row switch_off_latency, met\b", re.M))


if __name__ == "__main__":
    unittest.main()
