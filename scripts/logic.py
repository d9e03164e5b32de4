#!/usr/bin/env python3
# ============================================================================
# logic.py                  logic bench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MODEL = "model/bunip_model.sv"
CONTROLLER = "rtl/bunip_ctrl.sv"

BENCH_SOURCES = [MODEL, CONTROLLER, "benches/logic_tb.sv"]
RESET_SOURCES = [CONTROLLER, "benches/ctrl_reset_tb.sv"]

BENCH_CHECK = re.compile(r"logic_tb: (pass|FAIL)  +\d+\.\d kHz  \S.*")
BENCH_DONE = re.compile(r"logic_tb: done, (\d+) checks, (\d+) failed")
RESET_FIRST = re.compile(r"ctrl_reset_tb: first unknown at \d+\.\d ns")
RESET_DONE = re.compile(r"ctrl_reset_tb: done, (\d+) points, (\d+) unknown")


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transcripts
# ----------------------------------------------------------------------------

def transcript_lines(text, prefix):
    """Non-empty lines of a run, each of which must carry the bench's prefix."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicError(f"{prefix} printed nothing")
    for line in lines:
        if not line.startswith(prefix + ": "):
            raise LogicError(f"unexpected line from {prefix}: {line!r}")
    return lines


def parse_bench(text):
    """Failed checks of the self-checking bench."""
    passed = failed = 0
    done = []
    for line in transcript_lines(text, "logic_tb"):
        check = BENCH_CHECK.fullmatch(line)
        summary = BENCH_DONE.fullmatch(line)
        if check:
            if done:
                raise LogicError(f"check after the summary: {line!r}")
            if check.group(1) == "pass":
                passed += 1
            else:
                failed += 1
        elif summary:
            done.append((int(summary.group(1)), int(summary.group(2))))
        else:
            raise LogicError(f"unparsed line: {line!r}")

    if len(done) != 1:
        raise LogicError(f"logic_tb gave {len(done)} summaries, so it did not finish cleanly")
    checks, failures = done[0]
    if checks == 0:
        raise LogicError("logic_tb ran no check")
    if checks != passed + failed or failures != failed:
        raise LogicError(f"summary of {checks} checks and {failures} failed disagrees with "
                         f"{passed} passed and {failed} failed lines")
    return failures


def parse_reset(text):
    """Unknown output values of the reset test."""
    done = []
    for line in transcript_lines(text, "ctrl_reset_tb"):
        summary = RESET_DONE.fullmatch(line)
        if summary:
            done.append((int(summary.group(1)), int(summary.group(2))))
        elif not RESET_FIRST.fullmatch(line):
            raise LogicError(f"unparsed line: {line!r}")

    if len(done) != 1:
        raise LogicError(f"ctrl_reset_tb gave {len(done)} summaries, so it did not finish cleanly")
    points, unknowns = done[0]
    if points == 0 or unknowns > points:
        raise LogicError(f"ctrl_reset_tb counted {unknowns} unknowns in {points} points")
    return unknowns


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def simulate(root, sources, top, work):
    """Compile and run one testbench, and return what it printed."""
    paths = [Path(root) / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing source {path}")
    # vvp runs inside the work folder, so the image path must not be relative.
    image = Path(work).resolve() / f"{top}.vvp"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                                  + [str(path) for path in paths],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise LogicError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

        run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"tool not found: {error.filename}") from error

    (Path(work) / f"{top}.txt").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp stopped with status {run.returncode} in {top}:\n"
                         f"{run.stdout}{run.stderr}")
    if run.stderr.strip():
        raise LogicError(f"vvp wrote errors in {top}:\n{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench and reset test.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the compiled benches and their transcripts")
    args = parser.parse_args(argv)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(args.root, BENCH_SOURCES, "logic_tb", work)
        print(bench, end="")
        failures = parse_bench(bench)

        reset = simulate(args.root, RESET_SOURCES, "ctrl_reset_tb", work)
        print(reset, end="")
        unknowns = parse_reset(reset)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
