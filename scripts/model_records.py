#!/usr/bin/env python3
# ============================================================================
# model_records.py          target sweep and level records on the model
# ============================================================================

import argparse
import sys
import tempfile
import textwrap
from pathlib import Path

import model
from records import list_table

ROOT = Path(__file__).resolve().parent.parent

# target sweep: start-up hold, Rp down to Q 13, back to Q 40
RP_HIGH, RP_LOW = 50.4e3, 16.4e3
SWEEP_S = (10e-3, 510e-3, 1010e-3)

LEVELS_V = (0.2, 0.25, 0.3, 0.35, 0.4)

EDGE_NAMES = {("det", 1): "det rises (trip)", ("det", 0): "det falls (release)",
              ("out_on", 1): "out_on rises", ("out_on", 0): "out_on falls"}

UNITS = {
    "i_osc_a": ("I_OSC", 1e6, "uA"), "g_osc": ("g_osc", 1, ""), "rp_chip_ohm": ("chip load on LC", 1e-3, "kohm"),
    "c_tank_f": ("tank capacitance", 1e9, "nF"), "f_tank_hz": ("tank frequency", 1e-3, "kHz"),
    "e_rect_100": ("rectifier error, 100 mV", 100, "%"), "e_rect_200": ("rectifier error, 200 mV", 100, "%"),
    "e_rect_300": ("rectifier error, 300 mV", 100, "%"), "e_rect_400": ("rectifier error, 400 mV", 100, "%"),
    "f_pole1_hz": ("first filter pole", 1e-3, "kHz"), "f_pole2_hz": ("second filter pole", 1e-3, "kHz"),
    "k_trip": ("trip tap ratio", 1, ""), "k_release": ("release tap ratio", 1, ""),
    "e_repl_trip_v": ("replica error, trip tap", 1e3, "mV"),
    "e_repl_release_v": ("replica error, release tap", 1e3, "mV"),
    "v_comp_offset": ("comparator offset", 1e3, "mV"), "f_clk_hz": ("logic clock", 1e-3, "kHz"),
    "i_off_a": ("loop current, off", 1e3, "mA"), "i_on_a": ("loop current, on", 1e3, "mA"),
    "v_lev": ("LEV pin over VB", 1e3, "mV"),
}


def target_sweep(parameters, folder):
    """(edge name, event) of every det and out_on edge while Rp falls and rises."""
    drive = [(0.0, RP_HIGH, -1.0, parameters["v_lev"]), (SWEEP_S[0], RP_HIGH, -1.0, parameters["v_lev"]),
             (SWEEP_S[1], RP_LOW, -1.0, parameters["v_lev"]), (SWEEP_S[2], RP_HIGH, -1.0, parameters["v_lev"])]
    events = model.run_model(folder, parameters, drive, "target")
    edges = [(EDGE_NAMES[event["signal"], event["level"]], event) for event in events if event["time"] > SWEEP_S[0]]
    if [name for name, _ in edges if name.startswith("out_on")] != [EDGE_NAMES["out_on", 1], EDGE_NAMES["out_on", 0]]:
        raise model.ModelError("the target sweep does not turn the output on once and off once")
    return edges


def level_sweep(parameters, folder, circuit, control):
    """(LEV, trip amplitude, release amplitude) on the trip deck's sweep scaled to each level."""
    rows = []
    for level in LEVELS_V:
        scale = level / parameters["v_lev"]
        drive = [(time, rp, amplitude * scale, level)
                 for time, rp, amplitude, _ in model.trip_drive(circuit, control, RP_HIGH, level)]
        events = model.run_model(folder, parameters | {"v_lev": level}, drive, f"level_{round(level * 1e3)}")
        readings = model.model_trip(events, control)
        rows.append((level, readings["trip_v"], readings["release_v"]))
    return rows


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 78) + [""]


def heading(title, mark):
    return [title, mark * len(title), ""]


def document(parameters, run, edges, levels):
    lines = [".. Written by scripts/model_records.py from a model bench run at tt; edit the script, not this file.", ""]
    lines += heading("Model records", "=")
    lines += paragraph(f"""
        Every figure below comes from the real-number model, model/bunip_model.sv
        with rtl/bunip_ctrl.sv instanced in it, run in Icarus by
        scripts/model_records.py (``make model-records``). No transistor was
        simulated for these records. The model's parameters come from one block
        extraction at tt, the model bench run ``{run['command']}``, whose folder was
        ``{run['folder']}``. In that run the rectifier's leaves were extracted and
        every other block was simulated from its schematic. The same run put the
        model's trip amplitude {run['trip_error_pct']:+.2f}% and its release amplitude
        {run['release_error_pct']:+.2f}% from the transistors' on the trip deck's
        sweep.""")

    lines += heading("1. Parameters", "-")
    lines += paragraph("""
        The parameters of that run are listed below. The chip load on LC is the
        real part of the admittance at LC at the tank frequency, with the driver
        pair balanced and no tank. g_osc then makes the model's Q 40 amplitude
        equal to the level that the oscillator run's envelope settles to.""")
    rows = [(label, f"{parameters[name] * factor:.5g}", unit) for name, (label, factor, unit) in UNITS.items()]
    lines += list_table(["Parameter", "Value", "Unit"], rows, [50, 25, 25])

    lines += heading("2. Target approach and retreat", "-")
    lines += paragraph(f"""
        The tank's parallel resistance is held at {RP_HIGH / 1e3:.1f} kohm for
        {SWEEP_S[0] * 1e3:.0f} ms after reset, falls linearly to {RP_LOW / 1e3:.1f} kohm
        over {(SWEEP_S[1] - SWEEP_S[0]) * 1e3:.0f} ms and rises back over the next
        {(SWEEP_S[2] - SWEEP_S[1]) * 1e3:.0f} ms, with the tank envelope running. The
        edges of det and out_on, with the resistance and amplitude at each, are
        listed below. out_on follows det after the synchroniser and the debounce.""")
    rows = [(name, f"{event['time'] * 1e3:.3f}", f"{event['rp_ohm'] / 1e3:.3f}", f"{event['amp_v'] * 1e3:.2f}")
            for name, event in edges]
    lines += list_table(["Edge", "Time (ms)", "Rp (kohm)", "Amplitude (mV)"], rows, [28, 24, 24, 24])

    lines += heading("3. Ratios against the level reference", "-")
    lines += paragraph("""
        The trip deck's amplitude sweep, scaled to each LEV pin voltage, is forced
        on the model, and trip and release are read at det as the trip deck reads
        them. The tap ratios, replica errors and comparator offset are those
        extracted with LEV at 300 mV, so the table shows how the model's rectifier
        error and ripple move with the level, and nothing else. The ratios are
        listed below.""")
    rows = [(f"{level * 1e3:.0f}", f"{trip * 1e3:.2f}", f"{trip / level:.4f}", f"{release * 1e3:.2f}",
             f"{release / level:.4f}") for level, trip, release in levels]
    lines += list_table(["LEV (mV)", "Trip (mV)", "Trip ratio", "Release (mV)", "Release ratio"], rows,
                        [20, 20, 20, 20, 20])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="model records from one model bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("run", type=Path, help="the model bench's run folder at tt")
    parser.add_argument("command", help="the command that made the run")
    arguments = parser.parse_args()
    try:
        parameters = model.read_parameters(arguments.run / "parameters.txt")
        control = model.control_block((ROOT / "benches" / "trip.sp").read_text())
        circuit = (ROOT / "benches" / "trip_circuit.spice").read_text()
        with tempfile.TemporaryDirectory() as folder:
            edges = target_sweep(parameters, Path(folder))
            levels = level_sweep(parameters, Path(folder), circuit, control)
    except (model.ModelError, OSError) as error:
        sys.exit(f"model_records.py: {error}")
    try:
        agreement = model.read_values((arguments.run / "command.log").read_text(),
                                      ["trip_error_pct", "release_error_pct"], arguments.run / "command.log")
    except (model.ModelError, OSError) as error:
        sys.exit(f"model_records.py: {error}")
    run = {"command": arguments.command, "folder": arguments.run} | agreement
    arguments.output.write_text(document(parameters, run, edges, levels) + "\n")


if __name__ == "__main__":
    main()
