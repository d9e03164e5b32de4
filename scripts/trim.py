#!/usr/bin/env python3
# ============================================================================
# trim.py                   trim search of the switching Rp
# ============================================================================

import os
import re
import sys
from pathlib import Path

import model

BENCHES = model.BENCHES

RESET_CODE  = 38
CODES       = 64
TARGET      = 0.90   # target against the untrimmed switching Rp
MOST_RAMPS  = 3      # Rp ramps after the untrimmed one


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def with_code(body, code):
    """The rp bench body at one trim code, run to the end of its trip ramp.

    The bench must set trim_code and trip_only once each.
    """
    for name, value in (("trim_code", code), ("trip_only", 1)):
        line = re.compile(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$")
        if len(line.findall(body)) != 1:
            raise TrimError(f"the rp bench does not set {name} exactly once")
        body = line.sub(f".param {name}={value}", body)
    return body


def sweep_body():
    """The taps bench body with every code's trip tap printed."""
    body = model.bench_body(BENCHES / "taps.sp")
    marker = "* steps and range against the reset code 38"
    if marker not in body:
        raise TrimError("the taps bench has no step section to print the sweep before")
    listing = ("let index = 0\nwhile index lt codes\n  let value = trip[index]\n"
               "  echo \"tap $&index $&value\"\n  let index = index + 1\nend\n")
    return body.replace(marker, listing + marker)


def read_taps(log):
    """{code: trip tap over VB} of the sweep; every code must be there once."""
    taps = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["tap"]:
            continue
        if len(words) != 3:
            raise TrimError(f"unreadable sweep line {line[:60]!r}")
        try:
            code, value = int(float(words[1])), float(words[2])
        except ValueError:
            raise TrimError(f"unreadable sweep line {line[:60]!r}") from None
        if code in taps or not 0 <= code < CODES or value <= 0:
            raise TrimError(f"sweep line {line[:60]!r} repeats a code or is out of range")
        taps[code] = value
    if len(taps) != CODES:
        raise TrimError(f"the sweep gives {len(taps)} codes, not {CODES}")
    return taps


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def nearest_code(taps, ratio):
    """The code whose trip tap, against the reset code's, lies nearest ratio."""
    reset = taps[RESET_CODE]
    return min(taps, key=lambda code: (abs(taps[code] / reset - ratio), code))


def next_code(taps, code, error):
    """One correction: the code that moves the tap by -error from code."""
    wanted = taps[code] * (1 - error)
    return min(taps, key=lambda other: (abs(taps[other] - wanted), other))


def search(measure, taps, untrimmed):
    """(code, switching Rp, ramps run) nearest TARGET x untrimmed.

    The tap sweep predicts the code, and each ramp at a code corrects the
    next guess by its own error, until a code repeats or MOST_RAMPS is spent.
    """
    target = TARGET * untrimmed
    tried = {}
    code = nearest_code(taps, TARGET)
    while code not in tried and len(tried) < MOST_RAMPS:
        tried[code] = measure(code)
        code = next_code(taps, code, tried[code] / target - 1)
    best = min(tried, key=lambda known: (abs(tried[known] / target - 1), known))
    return best, tried[best], len(tried)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"trim.py: {missing} is not set; run it as a signoff command bench")
    try:
        bench = model.Bench(header, netlist, folder)
        # The rp bench keeps its own reltol of 1e-3, as it does under signoff.
        ramp = model.deck_options(BENCHES / "rp.sp") + model.bench_body(BENCHES / "rp.sp")

        def measure(code):
            values = bench.run(f"rp_{code}", f"* switching Rp at trim code {code}", with_code(ramp, code),
                               ["rp_on_kohm"])
            return values["rp_on_kohm"]

        untrimmed = measure(RESET_CODE)
        log = model.run_deck(folder, "sweep", bench.deck("* trip tap at every trim code", sweep_body()))
        taps = read_taps(log)
        code, trimmed, ramps = search(measure, taps, untrimmed)
    except (TrimError, model.ModelError, OSError) as error:
        sys.exit(f"trim.py: {error}")

    target = TARGET * untrimmed
    figures = [
        ("untrimmed_kohm", untrimmed),
        ("target_kohm", target),
        ("trim_code", code),
        ("trimmed_kohm", trimmed),
        ("trim_error_pct", 100 * (trimmed / target - 1)),
        ("simulations", 2 + ramps),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
