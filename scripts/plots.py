#!/usr/bin/env python3
# ============================================================================
# plots.py                  datasheet plots from the plot benches
# ============================================================================

import argparse
import sys
from pathlib import Path

EXTREMES = ["tt", "ss_cold", "ff_hot"]
SUPPLIES = [("tt_1v62", "1.62 V"), ("tt", "1.80 V"), ("tt_1v98", "1.98 V")]
CORNER_LABELS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ff_hot": "ff, 1.98 V, 105 C"}
FOOTER = "make plots, signoff/plots/bunip.toml"


class InputError(Exception):
    pass


def read_table(path, names, rows=None):
    """Columns of a table with one header line of the given names, by name."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != names:
        raise InputError(f"{path}: header is not {' '.join(names)}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise InputError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise InputError(f"{path}:{number}: {len(values)} columns, expected {len(names)}")
        table.append(values)
    if rows is not None and len(table) != rows:
        raise InputError(f"{path}: {len(table)} rows, expected {rows}")
    if not table:
        raise InputError(f"{path}: no rows")
    return {name: [row[index] for row in table] for index, name in enumerate(names)}


def run_file(runs, bench, corner, name):
    """A file that a plot bench wrote in its run folder."""
    return Path(runs) / bench / corner / "spec" / bench / corner / name


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def finish(figure, path, caption):
    figure.text(0.01, 0.01, f"{caption}\n{FOOTER}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=90)


def plot_channel(pyplot, runs, path):
    wave = read_table(run_file(runs, "channel_wave", "tt", "channel_wave.txt"),
                      ["time", "tank", "level", "threshold", "loop_current"])
    time_ms = [t * 1e3 for t in wave["time"]]
    figure, (tank, level, loop) = pyplot.subplots(3, 1, figsize=(7, 6), sharex=True)

    tank.plot(time_ms, [v * 1e3 for v in wave["tank"]], linewidth=0.3, color="C0")
    tank.set_ylabel("LC - VB (mV)")
    level.plot(time_ms, [v * 1e3 for v in wave["level"]], label="filtered level", color="C0")
    level.plot(time_ms, [v * 1e3 for v in wave["threshold"]], label="threshold (replica)", color="C3")
    level.set_ylabel("against VB (mV)")

    # The filter starts far below VB, so the scale leaves out the first 0.5 ms.
    settled = [max(a, b) for t, a, b in zip(wave["time"], wave["level"], wave["threshold"]) if t > 0.5e-3]
    level.set_ylim(0, 1.3e3 * max(settled))
    level.legend(loc="lower center", bbox_to_anchor=(0.35, 0.02), fontsize=8)
    loop.plot(time_ms, [i * 1e3 for i in wave["loop_current"]], color="C2")
    loop.set_ylabel("loop current (mA)")
    loop.set_xlabel("time (ms)")
    for axes in (tank, level, loop):
        axes.grid(True, linewidth=0.3)
        for step in (6, 9):
            axes.axvline(step, color="0.5", linewidth=0.6, linestyle="--")

    tank.set_title("Start-up from rest, Q 13 step at 6 ms, Q 40 step at 9 ms", fontsize=10)
    finish(figure, path, "Bench channel_wave at tt, rectifier extracted, other blocks schematic, "
                         "controller RTL in d_cosim")


def plot_rect(pyplot, runs, path):
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for corner in EXTREMES:
        sweep = read_table(run_file(runs, "rect_sweep", corner, "rect_sweep.txt"),
                           ["amp_mv", "dc_error_pct"], rows=9)
        axes.plot(sweep["amp_mv"], sweep["dc_error_pct"], marker="o", label=CORNER_LABELS[corner])
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.set_xlabel("tank amplitude (mV peak)")
    axes.set_ylabel("DC error (%)")
    axes.set_title("Rectifier DC error against amplitude", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, path, "Bench rect_sweep at tt, ss_cold and ff_hot, rectifier extracted")


def plot_trip(pyplot, runs, path):
    figure, (trip, release) = pyplot.subplots(1, 2, figsize=(8, 4))
    for corner, label in SUPPLIES:
        sweep = read_table(run_file(runs, "trip_temp", corner, "trip_temp.txt"),
                           ["temp_c", "trip_ratio", "release_ratio"], rows=5)
        trip.plot(sweep["temp_c"], sweep["trip_ratio"], marker="o", label=label)
        release.plot(sweep["temp_c"], sweep["release_ratio"], marker="o", label=label)
    for axes, name in ((trip, "trip ratio"), (release, "release ratio")):
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(name)
        axes.set_title(f"{name.capitalize()} against temperature", fontsize=10)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    finish(figure, path, "Bench trip_temp, tt process at 1.62, 1.8 and 1.98 V, rectifier extracted")


def plot_loop(pyplot, runs, path):
    figure, (off, on) = pyplot.subplots(1, 2, figsize=(8, 4))
    for corner in EXTREMES:
        sweep = read_table(run_file(runs, "out_sweep", corner, "out_sweep.txt"),
                           ["vout_v", "i_off_ma", "i_on_ma"], rows=15)
        off.plot(sweep["vout_v"], sweep["i_off_ma"], marker="o", label=CORNER_LABELS[corner])
        on.plot(sweep["vout_v"], sweep["i_on_ma"], marker="o", label=CORNER_LABELS[corner])
    for axes, name in ((off, "off"), (on, "on")):
        axes.set_xlabel("OUT voltage (V)")
        axes.set_ylabel("loop current (mA)")
        axes.set_title(f"Loop current, output {name}", fontsize=10)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    finish(figure, path, "Bench out_sweep at tt, ss_cold and ff_hot, schematic")


PLOTS = [("plot_channel.png", plot_channel), ("plot_rect_error.png", plot_rect),
         ("plot_trip_temperature.png", plot_trip), ("plot_loop_current.png", plot_loop)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the plot benches' runs")
    parser.add_argument("runs", type=Path, help="folder with one BENCH/CORNER run folder a run")
    parser.add_argument("doc", type=Path)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name, plot in PLOTS:
        try:
            plot(pyplot, args.runs, args.doc / name)
        except InputError as error:
            sys.exit(f"plots: {error}")
        pyplot.close("all")
        print(f"plots: wrote {args.doc / name}")


if __name__ == "__main__":
    main()
