#!/usr/bin/env python3
# ============================================================================
# coupling.py               ON1 to SUM coupling against a planted 5 fF
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import model
import stab

ROOT = Path(__file__).resolve().parent.parent

CELL      = "bunip_rect"
AGGRESSOR = "on1"
VICTIM    = "sum"
ADDED_F   = 5e-15
AMPLITUDE = "100m"
DECK      = ROOT / "benches" / "rect.sp"

# the rect deck's source and loads, which are not drawn
BLOCKS = [ROOT / "spice" / name for name in ("bunip_bias.spice", "bunip_filter.spice", "bunip_comp.spice")]


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def cell_span(lines, cell):
    """Line numbers of one subcircuit's .subckt and .ends."""
    try:
        return stab.subckt_span(lines, cell)
    except stab.StabError as error:
        raise CouplingError(str(error)) from None


def check_flat(lines, start, end, cell):
    """An extracted cell is flat: every instance in it is a kit device."""
    for line in lines[start + 1:end]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x" and not words[-1].lower().startswith("sky130_"):
            raise CouplingError(f"{cell} instantiates {words[-1]}, so the netlist holds its schematic, "
                                "not its extraction")


def is_coupling(words, first, second):
    return words[0][0].lower() == "c" and len(words) >= 4 \
        and sorted(word.lower() for word in words[1:3]) == sorted((first, second))


def copies(text, cell, first, second, farads):
    """The netlist as drawn, without the cell's capacitors between two nets, and with farads added.

    Returns the three texts and the capacitance taken out.
    """
    lines = text.split("\n")
    start, end = cell_span(lines, cell)
    check_flat(lines, start, end, cell)
    kept, removed = [], 0.0
    for number, line in enumerate(lines):
        words = line.split()
        if start < number < end and words and is_coupling(words, first, second):
            try:
                removed += model.spice_number(words[3])
            except model.ModelError as error:
                raise CouplingError(f"{words[0]}: {error}") from None
            continue
        kept.append(line)
    added = lines[:end] + [f"cplanted {first} {second} {farads:.6g}"] + lines[end:]
    return text, "\n".join(kept), "\n".join(added), removed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def rect_body():
    """The rect deck at AMPLITUDE, without its own models, cells and supply."""
    return model.bench_body(DECK) + f".param amp_pk={AMPLITUDE}\n"


def run_case(folder, name, header, netlist, body, blocks=()):
    """dc_error_pct of one deck on one netlist copy."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(netlist)
    lines = [f"* coupling case {name}", f'.include "{header}"', '.include "cells.spice"',
             *(f'.include "{path}"' for path in blocks), body, ".end"]
    (work / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0:
        raise CouplingError(f"ngspice exited with {done.returncode}; see {work / 'run.log'}")
    try:
        return model.read_values(log, ["dc_error_pct"], work / "run.log")["dc_error_pct"]
    except model.ModelError as error:
        raise CouplingError(str(error)) from None


def shifts(drawn, without, added):
    """Shifts of the DC error (%) from the drawn coupling and from the planted one, and the margin."""
    drawn_shift = drawn - without
    added_shift = added - drawn
    return {"drawn_shift_pct": drawn_shift, "added_shift_pct": added_shift,
            "margin_pct": abs(added_shift) - abs(drawn_shift)}


def measure(folder, header, text, body, blocks=()):
    drawn, without, added, removed = copies(text, CELL, AGGRESSOR, VICTIM, ADDED_F)
    errors = [run_case(folder, name, header, netlist, body, blocks)
              for name, netlist in (("drawn", drawn), ("without", without), ("added", added))]
    return {"drawn_coupling_af": removed * 1e18, **shifts(*errors)}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"coupling.py: {missing} is not set; run it as a signoff command bench")
    try:
        figures = measure(folder, header, netlist.read_text(), rect_body(), BLOCKS)
    except (CouplingError, model.ModelError, OSError) as error:
        sys.exit(f"coupling.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
