# ============================================================================
# test_flow.py              tests of the flow report reader
# ============================================================================

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()

WORST = {("slow", "setup"): 7.25, ("slow", "hold"): 0.31,
         ("fast", "setup"): -0.125, ("fast", "hold"): 0.15}


def sections(text):
    """The report split at its section headers, header lines kept."""
    parts, current = [], []
    for line in text.splitlines(keepends=True):
        if line.startswith("corner ") and current:
            parts.append("".join(current))
            current = []
        current.append(line)
    parts.append("".join(current))
    return parts


def swap_paths(section):
    """The same section with its two paths in the other order."""
    header, rest = section.split("\n", 1)
    first, second = rest.split("\n\n\nStartpoint", 1)
    return header + "\nStartpoint" + second.rstrip("\n") + "\n\n\n" + first + "\n\n\n"


class KnownAnswer(unittest.TestCase):

    def test_worst_slack(self):
        self.assertEqual(flow.parse_slack(SLACK), WORST)

    def test_worst_in_both_orders(self):
        swapped = "".join(swap_paths(section) for section in sections(SLACK))
        self.assertNotEqual(swapped, SLACK)
        self.assertEqual(flow.parse_slack(swapped), WORST)

    def test_sections_in_any_order(self):
        self.assertEqual(flow.parse_slack("".join(reversed(sections(SLACK)))), WORST)

    def test_route_violations(self):
        self.assertEqual(flow.parse_route_metrics((CASES / "flow_route.json").read_text()), 5)

    def test_drc_count(self):
        self.assertEqual(flow.parse_drc_count((CASES / "flow_drc_count.rpt").read_text()), 4)
        self.assertEqual(flow.parse_drc_count("0\n"), 0)

    def test_derate(self):
        self.assertEqual(flow.parse_derate((CASES / "flow_final.sdc").read_text()),
                         {"early": 0.95, "late": 1.05})

    def test_figures_of_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            layout = {"reports": ["flow_corner_slack.rpt", "flow_drc_count.rpt"],
                      "logs": ["flow_route.json"], "results": ["flow_final.sdc"]}
            names = {"flow_corner_slack.rpt": "6_corner_slack.rpt", "flow_drc_count.rpt": "6_drc_count.rpt",
                     "flow_route.json": "5_2_route.json", "flow_final.sdc": "6_final.sdc"}
            for kind, cases in layout.items():
                target = work / kind / "sky130hd" / "bunip_ctrl" / "base"
                target.mkdir(parents=True)
                for case in cases:
                    shutil.copy(CASES / case, target / names[case])
            self.assertEqual(flow.figures(work), {
                "violations": 9,
                "setup_slack_slow_ns": 7.25, "hold_slack_slow_ns": 0.31,
                "setup_slack_fast_ns": -0.125, "hold_slack_fast_ns": 0.15})

            (work / "reports" / "sky130hd" / "bunip_ctrl" / "base" / "6_drc_count.rpt").unlink()
            with self.assertRaises(flow.FlowError):
                flow.figures(work)


class GarbledReport(unittest.TestCase):

    def assertFails(self, parse, text):
        with self.assertRaises(flow.FlowError):
            parse(text)

    def test_missing_corner(self):
        self.assertFails(flow.parse_slack, "".join(sections(SLACK)[:3]))
        self.assertFails(flow.parse_slack, "")

    def test_no_paths(self):
        parts = sections(SLACK)
        parts[1] = "corner slow hold\nNo paths found.\n"
        self.assertFails(flow.parse_slack, "".join(parts))

    def test_swapped_check(self):
        self.assertFails(flow.parse_slack, SLACK.replace("Path Type: min", "Path Type: max", 1))

    def test_wrong_corner(self):
        self.assertFails(flow.parse_slack, SLACK.replace("Corner: fast", "Corner: slow", 1))

    def test_repeated_section(self):
        self.assertFails(flow.parse_slack, SLACK + sections(SLACK)[0])

    def test_slack_outside_a_section(self):
        self.assertFails(flow.parse_slack, "            1.000   slack (MET)\n" + SLACK)

    def test_route_metrics(self):
        self.assertFails(flow.parse_route_metrics, "")
        self.assertFails(flow.parse_route_metrics, '{"detailedroute__route__drc_errors": 0}')
        self.assertFails(flow.parse_route_metrics, '{"detailedroute__route__drc_errors": "0", '
                                                   '"detailedroute__antenna__violating__nets": 0}')
        self.assertFails(flow.parse_route_metrics, "[0, 0]")

    def test_drc_count(self):
        self.assertFails(flow.parse_drc_count, "")
        self.assertFails(flow.parse_drc_count, "DRC not supported on this platform")
        self.assertFails(flow.parse_drc_count, "-1")

    def test_derate(self):
        text = (CASES / "flow_final.sdc").read_text()
        self.assertFails(flow.parse_derate, text.replace("set_timing_derate -late 1.0500\n", ""))
        self.assertFails(flow.parse_derate, text.replace("1.0500", "1.1000"))


if __name__ == "__main__":
    unittest.main()
