# ============================================================================
# test_gates_to_spice.py    tests of the logic netlister
# ============================================================================

import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gates_to_spice  # noqa: E402

KIT = "\n".join([
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y",
    ".ends",
    ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q",
    ".ends",
])


def module(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]},
                     "$abc$12$n5": {"bits": [5], "hide_name": 1}, "count": {"bits": [6, 7]}},
        "cells": cells,
    }}}


class Netlister(unittest.TestCase):

    def convert(self, cells):
        return gates_to_spice.convert(module(cells), "top", gates_to_spice.kit_ports(KIT), ["a", "b", "y", "VDD", "VSS"])

    def test_pins_follow_kit_order(self):
        text = self.convert({"g1": {"type": "sky130_fd_sc_hd__nand2_1",
                                    "connections": {"Y": [4], "B": [3], "A": [2]}}})
        self.assertIn("xu0 a b VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1", text)
        self.assertTrue(text.startswith(".subckt top a b y VDD VSS"))

    def test_subcircuit_name(self):
        text = gates_to_spice.convert(module({}), "top", gates_to_spice.kit_ports(KIT),
                                      ["a", "b", "y", "VDD", "VSS"], "top_gates")
        self.assertTrue(text.startswith(".subckt top_gates a b y VDD VSS"))
        self.assertTrue(text.rstrip().endswith(".ends top_gates"))

    def test_swapped_inputs_stay_swapped(self):
        text = self.convert({"g1": {"type": "sky130_fd_sc_hd__nand2_1",
                                    "connections": {"A": [3], "B": [2], "Y": [4]}}})
        self.assertIn("xu0 b a VSS VSS VDD VDD y", text)

    def test_bus_bits_and_constants(self):
        text = self.convert({"f": {"type": "sky130_fd_sc_hd__dfrtp_1",
                                   "connections": {"CLK": [2], "D": [7], "RESET_B": ["1"], "Q": [6]}}})
        self.assertIn("xu0 a count_1 VDD VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1", text)

    def test_unknown_cell_fails(self):
        with self.assertRaises(ValueError):
            self.convert({"g": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}})

    def test_open_pin_fails(self):
        with self.assertRaises(ValueError):
            self.convert({"g": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "Y": [4]}}})

    def test_undefined_constant_fails(self):
        with self.assertRaises(ValueError):
            self.convert({"g": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": ["x"], "B": [3], "Y": [4]}}})

    def test_garbled_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = Path(folder) / "bad.json"
            bad.write_text("{ not json")
            kit = Path(folder) / "kit.spice"
            kit.write_text(KIT)
            with self.assertRaises(json.JSONDecodeError):
                gates_to_spice.main([str(bad), str(kit), str(Path(folder) / "out.spice"), "--top", "top",
                                     "--ports", "a b y VDD VSS"])

    def test_wrong_port_list_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.json"
            good.write_text(json.dumps(module({})))
            kit = Path(folder) / "kit.spice"
            kit.write_text(KIT)
            with self.assertRaises(SystemExit):
                gates_to_spice.main([str(good), str(kit), str(Path(folder) / "out.spice"), "--top", "top",
                                     "--ports", "a y VDD VSS"])


if __name__ == "__main__":
    unittest.main()
