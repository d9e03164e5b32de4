#!/usr/bin/env python3
# ============================================================================
# mismatch.py               trip sigma and its upper bound
# ============================================================================

import argparse
import math
import re
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from records import list_table

FIGURE = "trip_mv"
CONFIDENCE = 0.95
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Chi-square quantile
# ----------------------------------------------------------------------------

def lower_gamma_ratio(a, x):
    """Regularised lower incomplete gamma P(a, x)."""
    if x <= 0:
        return 0.0
    log_front = a * math.log(x) - x - math.lgamma(a)

    # series
    if x < a + 1:
        term = total = 1.0 / a
        for k in range(1, 1000):
            term *= x / (a + k)
            total += term
            if abs(term) < abs(total) * 1e-16:
                break
        return total * math.exp(log_front)

    # continued fraction for Q, by Lentz's method
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for k in range(1, 1000):
        step = -k * (k - a)
        b += 2
        d = step * d + b
        d = tiny if abs(d) < tiny else d
        c = b + step / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        change = d * c
        fraction *= change
        if abs(change - 1) < 1e-16:
            break
    return 1.0 - math.exp(log_front) * fraction


def chi2_cdf(x, dof):
    return lower_gamma_ratio(dof / 2, x / 2)


def chi2_quantile(probability, dof):
    """x with chi2_cdf(x, dof) = probability, by bisection."""
    if not 0 < probability < 1 or dof <= 0:
        raise ValueError("the quantile needs 0 < p < 1 and a positive dof")
    low, high = 0.0, max(1.0, 2.0 * dof)
    while chi2_cdf(high, dof) < probability:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if chi2_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound(sigma, count, confidence=CONFIDENCE):
    """One-sided upper confidence bound of the true sigma."""
    dof = count - 1
    return math.sqrt(dof * sigma ** 2 / chi2_quantile(1 - confidence, dof))


# ----------------------------------------------------------------------------
# Reading signoff's sample runs
# ----------------------------------------------------------------------------

@dataclass
class Sample:
    folder: str
    seed: int = None
    value: float = None
    fault: str = ""


@dataclass
class Run:
    command: str
    corner: str
    count: int
    samples: list = field(default_factory=list)

    @property
    def values(self):
        return [sample.value for sample in self.samples if sample.value is not None]

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.value is None]


def option(words, name):
    if name not in words or words.index(name) + 1 >= len(words):
        raise InputError(f"the command gives no {name}: {' '.join(words)}")
    return words[words.index(name) + 1]


def read_text(path):
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise InputError(f"{path} is not text")


def read_sample(folder):
    sample = Sample(folder.name)

    # seed as signoff set it
    deck = folder / "run.sp"
    if deck.is_file():
        seeds = re.findall(r"(?im)^\.option\s+seed=(\d+)\b", read_text(deck))
        if len(seeds) != 1:
            raise InputError(f"{deck} holds {len(seeds)} seed options, not one")
        sample.seed = int(seeds[0])

    # figure as the bench printed it
    log = folder / "run.log"
    if not log.is_file():
        sample.fault = "no run log"
        return sample
    printed = re.findall(rf"(?m)^{FIGURE}\s*=\s*(\S+)\s*$", read_text(log))
    if not printed:
        sample.fault = f"no {FIGURE} printed"
        return sample
    if len(set(printed)) > 1:
        raise InputError(f"{log} prints {FIGURE} {len(printed)} times with different values")
    if printed[0].lower() in ("nan", "-nan", "inf", "-inf"):
        sample.fault = f"{FIGURE} is {printed[0]}"
        return sample
    if not NUMBER.fullmatch(printed[0]):
        raise InputError(f"{log}: {FIGURE} = {printed[0]} is not a number")
    sample.value = float(printed[0])
    return sample


def read_run(folder, command):
    words = shlex.split(command)
    corner = option(words, "--corner")
    count = int(option(words, "--samples"))
    bench = words[3] if len(words) > 3 else ""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise InputError(f"{runs} is missing")
    if not (Path(folder) / "spec" / "values.csv").is_file():
        raise InputError(f"{Path(folder) / 'spec' / 'values.csv'} is missing, so signoff did not finish")

    # Every expected sample is listed, found or not, so that none drops out.
    run = Run(command, corner, count)
    found = {}
    for path in runs.glob(f"{corner}_sample_*"):
        index = path.name.rsplit("_", 1)[1]
        if not index.isdigit():
            raise InputError(f"{path} is not a sample folder")
        found[int(index)] = path
    unexpected = sorted(set(found) - set(range(1, count + 1)))
    if unexpected:
        raise InputError(f"{runs} holds samples {unexpected} beyond the {count} asked for")
    for index in range(1, count + 1):
        if index in found:
            run.samples.append(read_sample(found[index]))
        else:
            run.samples.append(Sample(f"{corner}_sample_{index}", fault="never run"))
    return run


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def summary(run):
    values = run.values
    if len(values) < 2:
        return None
    sigma = statistics.stdev(values)
    dof = len(values) - 1
    return {"mean": statistics.fmean(values), "sigma": sigma, "dof": dof,
            "quantile": chi2_quantile(1 - CONFIDENCE, dof), "bound": sigma_bound(sigma, len(values))}


def seed_text(run):
    seeds = sorted(sample.seed for sample in run.samples if sample.seed is not None)
    if not seeds:
        return "none recorded"
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(map(str, seeds))



def netlist_text(run):
    return "schematic" if "--schematic" in run.command.split() else "rectifier extracted"


def record(runs):
    lines = [
        ".. Written by scripts/mismatch.py from the runs of make mismatch; edit the script, not this file.",
        "",
        "Trip offset mismatch record",
        "===========================",
        "",
        "The trip amplitude of the channel moves with the mismatch of the two rectifiers,",
        "their amplifiers and the comparator. The trip bench reads it at the tank as",
        f"{FIGURE} (mV), and the specification limits its sigma at typical to 2 mV.",
        "The sign-off row takes 30 fixed-seed samples, whose own spread is large, so",
        "the longer runs below give the sigma with more samples and its upper bound.",
        "",
        "1. Runs",
        "-------",
        "",
        "Each sample is one seed of the PDK's mismatch models, set by signoff as",
        "``.option seed=N`` in the sample's deck. A run with ``--schematic`` simulates",
        "every block from its schematic, and one without it takes the rectifier's drawn",
        "leaves extracted. The runs that made the figures are listed below.",
        "",
    ]
    lines += list_table(["Corner", "Command", "Netlist", "Samples", "Seeds"],
                        [[run.corner, f"``{run.command}``", netlist_text(run), run.count, seed_text(run)]
                         for run in runs], [10, 50, 14, 10, 16])

    lines += [
        "2. Results",
        "----------",
        "",
        "Sigma is the sample standard deviation (n - 1). The bound is the one-sided",
        f"{CONFIDENCE:.0%} upper confidence bound of the true sigma,",
        "sqrt((n - 1) s^2 / q), where q is the 5% quantile of the chi-square",
        "distribution with n - 1 degrees of freedom. The results are given below.",
        "",
    ]
    rows = []
    for run in runs:
        found = summary(run)
        figures = [f"{found[key]:.3f}" for key in ("mean", "sigma", "quantile", "bound")] if found else ["no figure"] * 4
        rows.append([run.corner, len(run.values), len(run.failed), *figures])
    lines += list_table(["Corner", "Samples with a figure", "Samples failed", "Mean (mV)", "Sigma (mV)",
                         "q", "Bound (mV)"], rows)

    failed = [(run, sample) for run in runs for sample in run.failed]
    if failed:
        lines += ["The samples below failed or printed no figure, and are left out of the",
                  "statistics above.", ""]
        lines += list_table(["Corner", "Sample", "Seed", "Fault"],
                            [[run.corner, sample.folder, sample.seed or "", sample.fault] for run, sample in failed])
    else:
        lines += ["Every sample printed its figure.", ""]

    lines += ["3. Samples", "----------", ""]
    for number, run in enumerate(runs, 1):
        title = f"3.{number}. {run.corner}, {run.count} samples"
        lines += [title, "~" * len(title), "",
                  f"The trip amplitude of each sample at {run.corner} is listed below as seed: mV.", "",
                  "::", ""]
        cells = [f"{sample.seed if sample.seed is not None else '?':>4}: "
                 + (f"{sample.value:8.3f}" if sample.value is not None else f"{'failed':>8}") for sample in run.samples]
        for start in range(0, len(cells), 6):
            lines.append("   " + "   ".join(cells[start:start + 6]))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip sigma record from signoff's mismatch samples.")
    parser.add_argument("output", help="the reStructuredText record to write")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "COMMAND"),
                        help="signoff's --out folder and the command that filled it")
    args = parser.parse_args(argv)
    try:
        runs = [read_run(folder, command) for folder, command in args.run]
    except (InputError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(record(runs))

    for run in runs:
        found = summary(run)
        if found:
            print(f"{run.corner}: {len(run.values)} of {run.count} samples, mean {found['mean']:.3f} mV, "
                  f"sigma {found['sigma']:.3f} mV, bound {found['bound']:.3f} mV")
        else:
            print(f"{run.corner}: {len(run.values)} of {run.count} samples, no sigma")
    failed = sum(len(run.failed) for run in runs)
    if failed:
        print(f"mismatch: {failed} samples failed or printed no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
