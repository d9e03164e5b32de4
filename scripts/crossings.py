#!/usr/bin/env python3
# ============================================================================
# crossings.py              record of the crossing-corner runs
# ============================================================================

import argparse
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from records import list_table

ROOT = Path(__file__).resolve().parent.parent
FIGURES = re.compile(r"(\w+)=(\S+)")
LIMITS = re.compile(r"\(((?:at least|at most)[^)]*)\)")
LOG_POINTER = re.compile(r"; see \S+")


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path, seen=()):
    """Corners and rows of a configuration and of every file it includes."""
    path = ROOT / path
    if path in seen:
        raise InputError(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, (*seen, path))
        corners += more_corners
        rows += more_rows
    return corners, rows


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@dataclass
class RowResult:
    name: str
    status: str
    text: str

    @property
    def limits(self):
        found = LIMITS.search(self.text)
        return found[1] if found else ""

    @property
    def missed(self):
        return self.status.startswith("missed") or self.status == "not measured"


@dataclass
class Run:
    log: Path
    command: str = ""
    config: str = ""
    bench: str = ""
    corner: str = ""
    figures: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    finished: bool = False
    status: int = None

    @property
    def outcome(self):
        if self.status is None:
            return "did not finish"
        if self.faults or not self.finished:
            return "failed"
        if not self.figures:
            return "no figure"
        if any(row.missed for row in self.rows):
            return "missed"
        return "met"


def read_log(path):
    run = Run(Path(path))
    if not run.log.is_file():
        run.faults.append("no log, so the run never started")
        return run
    try:
        lines = run.log.read_text().splitlines()
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")
    words = shlex.split(lines[0]) if lines else []
    if words[:2] != ["signoff", "sim"] or "--corner" not in words or len(words) < 4:
        raise InputError(f"{path} does not start with its signoff sim command")
    run.command, run.config, run.bench = lines[0], words[2], words[3]
    run.corner = words[words.index("--corner") + 1]

    point = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}(?: [^:]*)?: (.*)$")
    for line in lines[1:]:
        if found := re.fullmatch(r"exit status (\d+)", line):
            run.status = int(found[1])
        elif line.startswith("Not a sign-off."):
            run.finished = True
        elif found := re.match(r"^row (\S+), ([^:]+): (.*)$", line):
            name, status, text = found.groups()
            run.rows.append(RowResult(name, status, LOG_POINTER.sub("", text)))
        elif found := point.match(line):
            parts = found[1].split(", ")
            if all(FIGURES.fullmatch(part) for part in parts):
                run.figures |= dict(FIGURES.fullmatch(part).groups() for part in parts)
            else:
                run.faults.append(LOG_POINTER.sub("", found[1]))
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            run.faults.append(line)
    if run.status not in (None, 0) and not run.faults and not run.rows:
        run.faults.append(f"signoff exited with status {run.status} and printed no row")
    return run


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


def spec_limits(spec):
    words = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return ", ".join(word for word in words if word)


def result_rows(run, specs):
    """One line a figure and row, and one for a row that got no figure."""
    by_figure = {}
    for spec in specs:
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench == run.bench:
            by_figure.setdefault(figure, []).append(spec)
    printed = {row.name: row for row in run.rows}
    lines, shown = [], set()
    for figure, value in run.figures.items():
        rows = [spec for spec in by_figure.get(figure, []) if spec["name"] in printed]
        if not rows:
            lines.append([run.bench, figure, value, "", "", "", "no row"])
        for spec in rows:
            result = printed[spec["name"]]
            shown.add(spec["name"])
            binds = " (binds at tt alone)" if spec.get("corners") == ["tt"] else ""
            lines.append([run.bench, figure, value, spec.get("unit", ""), result.limits,
                          spec["name"] + binds, result.status])
    for result in run.rows:
        if result.name not in shown:
            spec = next((spec for spec in specs if spec["name"] == result.name), {})
            lines.append([run.bench, spec.get("figure", "").partition(".")[2], "no figure", spec.get("unit", ""),
                          result.limits or spec_limits(spec), result.name, f"{result.status}: {result.text}"])
    for fault in run.faults:
        lines.append([run.bench, "", "no figure", "", "", "", f"{run.outcome}: {fault}"])
    if run.outcome == "did not finish":
        lines.append([run.bench, "", "no figure", "", "", "", "did not finish: the log ends without an exit status"])
    return lines


def record(runs, corners, specs):
    order = list(dict.fromkeys(run.corner for run in runs))
    benches = list(dict.fromkeys(run.bench for run in runs))
    known = {corner["name"]: corner for corner in corners}
    lines = [
        ".. Written by scripts/crossings.py from the runs of make crossings; edit the script, not this file.",
        "",
        "Crossing corner record",
        "======================",
        "",
        "The channel's rows hold at tt, ss_cold and ff_hot, where supply, temperature",
        "and the passives move with the process. The crossings below combine them the",
        "other way, within the ranges that the specification allows, and each block's",
        "shortest bench runs once at each of them. These runs are made by",
        "``make crossings`` outside CI from a configuration of their own, and every",
        "figure is from the schematic netlists.",
        "",
        "1. Crossings",
        "------------",
        "",
        "The crossing corners are listed below.",
        "",
    ]
    lines += list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
                        [[name, known.get(name, {}).get("process", ""), known.get(name, {}).get("vdd", ""),
                          known.get(name, {}).get("temp", ""), known.get(name, {}).get("res", "typical")]
                         for name in order])

    lines += [
        "2. Summary",
        "----------",
        "",
        "Each bench is met when it printed its figures and every row that it ran was",
        "met, and missed when a row was missed or got no figure. A failed run printed",
        "no figures. The outcome of each run is given below.",
        "",
    ]
    outcome = {(run.corner, run.bench): run.outcome for run in runs}
    lines += list_table(["Corner", *benches], [[corner, *(outcome.get((corner, bench), "not run") for bench in benches)]
                                               for corner in order])
    problems = [run for run in runs if run.outcome != "met"]
    if problems:
        lines += ["The runs below missed a row, failed or did not finish.", ""]
        for run in problems:
            missed = [row.name for row in run.rows if row.missed]
            if run.outcome == "did not finish":
                words = "the log ends without an exit status"
            else:
                words = " ".join(f"{fault}." for fault in run.faults)
                words += f" Rows not met: {', '.join(missed)}." * bool(missed)
            words = words.strip()
            lines.append(f"- {run.corner}, {run.bench}: {run.outcome}. {words[:1].upper()}{words[1:]}")
        lines.append("")
    else:
        lines += ["Every run printed its figures and met every row that it ran.", ""]

    lines += [
        "3. Results",
        "----------",
        "",
        "A row that binds at tt alone is run here at the crossing, and its status",
        "shows where the crossing lies against the typical band. Figures without a",
        "row are recorded as printed. Each run had its own output folder.",
        "",
    ]
    for number, corner in enumerate(order, 1):
        title = f"3.{number}. {corner}"
        lines += [title, "~" * len(title), "", f"The figures printed at {corner} are given below.", ""]
        table = [line for run in runs if run.corner == corner for line in result_rows(run, specs)]
        lines += list_table(["Bench", "Figure", "Value", "Unit", "Limit", "Row", "Status"], table,
                            [8, 16, 10, 6, 20, 22, 18])
        lines += [f"The runs at {corner} were made by the commands below.", "", "::", ""]
        lines += [f"   {run.command}" for run in runs if run.corner == corner and run.command]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record of the crossing-corner runs.")
    parser.add_argument("output", help="the reStructuredText record to write")
    parser.add_argument("logs", nargs="+", help="one console log a run, its command on the first line")
    args = parser.parse_args(argv)
    try:
        runs = [read_log(path) for path in args.logs]
        configs = {run.config for run in runs if run.config}
        if len(configs) != 1:
            raise InputError(f"the runs name {len(configs)} configurations, not one")
        corners, specs = load_config(configs.pop())
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(record(runs, corners, specs))

    for run in runs:
        print(f"{run.corner} {run.bench}: {run.outcome}")
    return 1 if any(run.outcome in ("failed", "did not finish") for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
