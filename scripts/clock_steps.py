#!/usr/bin/env python3
# ============================================================================
# clock_steps.py            wrong blanking-counter steps in a clock case
# ============================================================================

import argparse
import sys
from pathlib import Path

BITS = 7
MIN_STEPS = 10


class InputError(Exception):
    pass


def read_rows(path):
    """Rows of wrdata with one time column, the clock and the counter bits."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 2 + BITS:
            raise InputError(f"{path}:{number}: {len(row)} columns, expected {2 + BITS}")
        rows.append(row)
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def counts_at_falls(rows, vdd, start):
    """(time, count) at each falling clock edge after start, least significant bit first."""
    threshold = vdd / 2
    counts = []
    for before, after in zip(rows, rows[1:]):
        if after[0] <= start or not before[1] >= threshold > after[1]:
            continue
        count = sum(1 << bit for bit in range(BITS) if after[2 + bit] > threshold)
        counts.append((after[0], count))
    return counts


def wrong_steps(counts):
    """Steps from one falling edge to the next that do not add exactly one."""
    values = [count for _, count in counts]
    return sum(1 for old, new in zip(values, values[1:]) if new != (old + 1) % (1 << BITS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="wrong blanking-counter steps, direct and bridged clock")
    parser.add_argument("direct", type=Path)
    parser.add_argument("bridged", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    # The counter holds for the two edges in which REF_OK passes its
    # synchroniser after the reset release at 152 us.
    parser.add_argument("--start", type=float, default=220e-6,
                        help="first edge after reset release and the reference synchroniser, s")
    args = parser.parse_args(argv)

    wrong = {}
    for label, path in (("direct", args.direct), ("bridged", args.bridged)):
        try:
            counts = counts_at_falls(read_rows(path), args.vdd, args.start)
        except (OSError, InputError) as error:
            sys.exit(f"clock_steps: {error}")
        steps = len(counts) - 1
        if steps < MIN_STEPS:
            sys.exit(f"clock_steps: {path} has {steps} counter steps, at least {MIN_STEPS} needed")
        wrong[label] = wrong_steps(counts)
        print(f"{label:<8} clock: {steps} counter steps, {wrong[label]} wrong")

    if wrong["direct"] == 0:
        sys.exit("clock_steps: the direct clock counted right, so the case no longer shows the limit")
    if wrong["bridged"] != 0:
        sys.exit("clock_steps: the bridged clock counted wrong")


if __name__ == "__main__":
    main()
