#!/usr/bin/env python3
# ============================================================================
# flow.py                   stock-flow run and its slack and violations
# ============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "bunip_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATE = {"early": 0.95, "late": 1.05}

SECTION = re.compile(r"corner (\S+) (\S+)")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
PATH_CORNER = re.compile(r"Corner: (\S+)")
PATH_TYPE = re.compile(r"Path Type: (\S+)")
DERATE_LINE = re.compile(r"set_timing_derate -(early|late) (\d+\.\d+)")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def parse_slack(text):
    """Worst slack of each corner and check, from the corner slack report."""
    sections = {}
    current = None
    for line in text.splitlines():
        header = SECTION.fullmatch(line.strip())
        if header:
            corner, check = header.groups()
            if check not in CHECKS:
                raise FlowError(f"unknown check in {line!r}")
            if (corner, check) in sections:
                raise FlowError(f"section {line!r} appears twice")
            current = sections[(corner, check)] = []
            continue

        slack = SLACK.fullmatch(line)
        path_corner = PATH_CORNER.fullmatch(line.strip())
        path_type = PATH_TYPE.fullmatch(line.strip())
        if (slack or path_corner or path_type) and current is None:
            raise FlowError(f"report line outside a section: {line!r}")
        if slack:
            current.append(float(slack.group(1)))
        elif path_corner and path_corner.group(1) != corner:
            raise FlowError(f"a path of corner {path_corner.group(1)} under corner {corner}")
        elif path_type and path_type.group(1) != CHECKS[check]:
            raise FlowError(f"a {path_type.group(1)} path under the {check} check of {corner}")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at corner {corner}")
            worst[(corner, check)] = min(values)
    return worst


def parse_derate(text):
    """The derate factors that the final constraints hold."""
    factors = {}
    for line in text.splitlines():
        match = DERATE_LINE.fullmatch(line.strip())
        if match:
            factors[match.group(1)] = float(match.group(2))
    if factors != DERATE:
        raise FlowError(f"final constraints derate {factors}, not {DERATE}")
    return factors


def parse_route_metrics(text):
    """Routing and antenna violations from the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics lack a count for {key}")
        total += value
    return total


def parse_drc_count(text):
    """Marker count of the kit's KLayout deck on the final GDS."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise FlowError(f"DRC count unreadable: {text!r}")
    return int(words[0])


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}") from error


def figures(work):
    """Every figure of the flow bench, from the reports under one work folder."""
    variant = f"{PLATFORM}/{DESIGN}/base"
    reports = Path(work) / "reports" / variant
    logs = Path(work) / "logs" / variant
    results = Path(work) / "results" / variant

    parse_derate(read(results / "6_final.sdc"))
    worst = parse_slack(read(reports / "6_corner_slack.rpt"))
    violations = (parse_route_metrics(read(logs / "5_2_route.json"))
                  + parse_drc_count(read(reports / "6_drc_count.rpt")))

    values = {"violations": violations}
    for corner in CORNERS:
        for check in CHECKS:
            values[f"{check}_slack_{corner}_ns"] = worst[(corner, check)]
    return values


def run_flow(work):
    """Run the flow script, its output kept in a log beside the reports.

    The flow prints many lines of the form "name = value", which must not
    reach the bench's own figures.
    """
    Path(work).mkdir(parents=True, exist_ok=True)
    log = Path(work) / "flow.log"
    with open(log, "w") as stream:
        run = subprocess.run(["sh", "flow/run.sh", str(work)], stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"flow/run.sh stopped with status {run.returncode}, see {log}:\n{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock flow of bunip_ctrl and its figures.")
    parser.add_argument("--work", default=os.path.join(os.environ.get("SIGNOFF_DIR", "build"), "flow"),
                        help="work folder of the flow")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)

    try:
        if not args.reports_only:
            run_flow(args.work)
        values = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
