#!/usr/bin/env python3
# ============================================================================
# model.py                  block parameters and model trip check
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import stab

ROOT          = Path(__file__).resolve().parent.parent
BENCHES       = ROOT / "benches"
SPICE         = ROOT / "spice"
MODEL_SOURCES = [ROOT / "model" / "bunip_model_sweep.sv", ROOT / "model" / "bunip_model.sv",
                 ROOT / "rtl" / "bunip_ctrl.sv"]

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# rectifier amplitudes and their averaging windows in the rect deck
RECT_WINDOWS = {100: (200e-6, 450e-6), 200: (550e-6, 800e-6), 300: (900e-6, 1150e-6), 400: (1250e-6, 1500e-6)}

# filter fit band and the largest error of the fit in it
FIT_BAND_HZ   = (100.0, 50e3)
FIT_TOLERANCE = 0.02

# the osc run's cycles from this share of the largest amplitude feed the envelope fit
ENVELOPE_FROM = 0.5


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def spice_number(word):
    """A SPICE number with an optional scale suffix and unit letters (50.4k, 0.8m, 1meg, 12.6nF)."""
    found = re.fullmatch(rf"({NUMBER})([a-z]*)", word.strip().lower())
    if found is None:
        raise ModelError(f"{word!r} is not a number")
    value, tail = float(found[1]), found[2]
    for suffix in SUFFIXES:
        if tail.startswith(suffix):
            return value * SUFFIXES[suffix]
    return value


def source_pwl(text, name):
    """(time, value) pairs of the PWL of one source line, by the source's name."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            found = re.search(r"pwl\s*\(([^)]*)\)", line, re.I)
            if found is None:
                raise ModelError(f"source {name} has no pwl")
            numbers = [spice_number(word) for word in found[1].replace(",", " ").split()]
            if len(numbers) < 4 or len(numbers) % 2:
                raise ModelError(f"the pwl of {name} does not hold time and value pairs")
            pairs = list(zip(numbers[::2], numbers[1::2]))
            if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
                raise ModelError(f"the pwl times of {name} do not rise")
            return pairs
    raise ModelError(f"no source {name}")


def element_value(text, subckt, name):
    """The value of one two-terminal element inside a subcircuit."""
    body = stab.subckt_text(text, subckt)
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            if len(words) < 4:
                raise ModelError(f"{name} in {subckt} has no value")
            return spice_number(words[3])
    raise ModelError(f"no element {name} in {subckt}")


def edge_reading(control, name):
    """How a control block's meas of name reads an edge: (rising, count, delay)."""
    for line in control.splitlines():
        words = line.lower().split()
        if len(words) > 3 and words[0] == "meas" and words[2] == name.lower():
            settings = dict(word.split("=", 1) for word in words[3:] if "=" in word)
            if ("rise" in settings) == ("fall" in settings):
                raise ModelError(f"meas {name} reads neither one rise nor one fall")
            rising = "rise" in settings
            count = int(settings["rise" if rising else "fall"])
            return rising, count, spice_number(settings.get("td", "0"))
    raise ModelError(f"no meas {name} in the control block")


def tran_stop(control):
    for line in control.splitlines():
        words = line.lower().split()
        if words and words[0] == "tran":
            if len(words) < 3:
                raise ModelError("the tran line has no stop time")
            return spice_number(words[2])
    raise ModelError("no tran line in the control block")


def control_block(text):
    found = re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)
    if found is None:
        raise ModelError("no control block")
    return found.group(0)


def bench_body(path):
    """A bench deck without its title, models, cell files, supply parameter, options and .end.

    Its other includes are given absolute paths, so the body runs from any
    folder with the header and netlist that signoff hands over.
    """
    lines = path.read_text().splitlines()[1:]
    kept = []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head in (".lib", ".options", ".option", ".end"):
            continue
        if head == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue
        if head == ".include":
            target = (path.parent / words[1].strip("\"'")).resolve()
            if target.parent == SPICE.resolve():
                continue
            line = f'.include "{target}"'
        kept.append(line)
    return "\n".join(kept) + "\n"


def cell_parents(netlist):
    """The own subcircuit of each parent that netlist lacks, without its file's includes of the leaves.

    A listed parent comes in the netlist already, and a second copy would
    redefine it.
    """
    try:
        parents = {name: (ROOT / path).read_text() for name, path in stab.PARENTS.items()}
        return stab.missing_parents(netlist, parents)
    except stab.StabError as error:
        raise ModelError(str(error)) from None


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

LOG_FAULTS = [
    (re.compile(r"(?im)^\s*(error|fatal)\b.*$"), "an error"),
    (re.compile(r"(?im)^.*\bfailed!.*$"), "a failed measure"),
    (re.compile(r"(?im)^.*redefinition.*$"), "a redefined cell"),
    (re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted).*$"), "an aborted run"),
    (re.compile(r"(?im)^.*(no such vector|not available or has zero length).*$"), "a missing vector"),
]


def check_log(text, source):
    for pattern, what in LOG_FAULTS:
        found = pattern.search(text)
        if found:
            raise ModelError(f"{source} holds {what}: {found.group(0).strip()[:120]}")


def read_values(text, names, source):
    """{name: value} of the 'name = number' lines of an ngspice log; every name must be there.

    A meas echoes its result and a print repeats it with more digits, so the
    last line of a name counts.
    """
    check_log(text, source)
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found and found[1].lower() in names:
            name = found[1].lower()
            try:
                values[name] = float(found[2])
            except ValueError:
                raise ModelError(f"{source} prints {name} as {found[2]!r}") from None
            if not math.isfinite(values[name]):
                raise ModelError(f"{source} prints {name} as {found[2]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source} prints no {', '.join(missing)}")
    return values


def read_columns(path, count):
    """Rows of an ngspice wrdata file of real vectors, each a scale and a value."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}: unreadable line {line[:60]!r}") from None
        if len(numbers) != 2 * count:
            raise ModelError(f"{path}: a line has {len(numbers)} numbers, not {2 * count}")
        rows.append(numbers)
    if len(rows) < 2:
        raise ModelError(f"{path} holds too few rows")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def run_deck(folder, name, text):
    """Run one deck in its own folder under folder; returns its log."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode}; see {work / 'run.log'}")
    check_log(log, work / "run.log")
    return log


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def rect_parameters(values):
    """Rectifier error at each amplitude, tap ratios, replica errors and LEV from the rect deck."""
    parameters = {}
    for amplitude in RECT_WINDOWS:
        mean, ideal = values[f"rect_{amplitude}"], values[f"abs_{amplitude}"]
        if ideal <= 0:
            raise ModelError(f"the tank's mean at {amplitude} mV is {ideal}")
        parameters[f"e_rect_{amplitude}"] = mean / ideal - 1
    for tap in ("trip", "release"):
        level = values[f"lev_{tap}"]
        if level <= 0:
            raise ModelError(f"LEV sits {level} V over VB with the {tap} tap")
        parameters[f"k_{tap}"] = values[f"tap_{tap}"] / level
        parameters[f"e_repl_{tap}_v"] = values[f"repl_{tap}"]
    parameters["v_lev"] = values["lev_trip"]
    return parameters


def two_poles(frequencies, responses):
    """Both real poles (Hz, lower first) of H = 1 / ((1 + s/p1)(1 + s/p2)) fitted to an AC sweep.

    1/H = 1 + a s + b s^2, so the imaginary part of 1/H gives a and its real
    part gives b, each by least squares over the fit band.
    """
    band = [(2 * math.pi * f, 1 / h) for f, h in zip(frequencies, responses)
            if FIT_BAND_HZ[0] <= f <= FIT_BAND_HZ[1] and h != 0]
    if len(band) < 4:
        raise ModelError("the AC sweep has too few points in the fit band")
    a = sum(w * inverse.imag for w, inverse in band) / sum(w * w for w, _ in band)
    b = sum(w * w * (1 - inverse.real) for w, inverse in band) / sum(w ** 4 for w, _ in band)
    if a <= 0 or b <= 0 or a * a <= 4 * b:
        raise ModelError(f"the filter does not fit two real poles (a = {a:.4g} s, b = {b:.4g} s2)")
    root = math.sqrt(a * a - 4 * b)
    slow, fast = (a + root) / 2, (a - root) / 2
    if fast * 2 * math.pi * FIT_BAND_HZ[1] < 0.1:
        raise ModelError(f"the second pole lies far above the fit band (tau {fast:.3g} s)")
    worst = max(abs(abs(inverse) / abs(1 + 1j * w * a - w * w * b) - 1) for w, inverse in band)
    if worst > FIT_TOLERANCE:
        raise ModelError(f"two poles miss the filter's response by {100 * worst:.2g}% in the fit band")
    return 1 / (2 * math.pi * slow), 1 / (2 * math.pi * fast)


def crossings(times, values):
    """Times where values rise through zero, interpolated linearly."""
    found = []
    for k in range(1, len(values)):
        if values[k - 1] < 0 <= values[k]:
            share = -values[k - 1] / (values[k] - values[k - 1])
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def cycle_amplitudes(times, values):
    """(time, half the peak-to-peak) of each whole cycle between rising zero crossings."""
    edges = crossings(times, values)
    cycles, k = [], 0
    for start, stop in zip(edges, edges[1:]):
        while k < len(times) and times[k] < start:
            k += 1
        inside = []
        while k < len(times) and times[k] <= stop:
            inside.append(values[k])
            k += 1
        if inside:
            cycles.append(((start + stop) / 2, (max(inside) - min(inside)) / 2))
    return cycles


def envelope(cycles):
    """(steady amplitude, time constant) of A(t) = A_ss - (A_ss - A_0) exp(-t/tau).

    Over one period T each cycle's amplitude follows the last one as
    A_next = r A + (1 - r) A_ss with r = exp(-T/tau), which a line through
    the pairs of consecutive cycles gives.
    """
    largest = max((amplitude for _, amplitude in cycles), default=0)
    kept = [(t, a) for t, a in cycles if a >= ENVELOPE_FROM * largest]
    pairs = list(zip(kept, kept[1:]))
    if len(pairs) < 5:
        raise ModelError(f"the tank gives {len(pairs) + 1} usable cycles, too few for its envelope")
    x = [first[1] for first, _ in pairs]
    y = [second[1] for _, second in pairs]
    period = (kept[-1][0] - kept[0][0]) / (len(kept) - 1)
    x_mean, y_mean = sum(x) / len(x), sum(y) / len(y)
    spread = sum((u - x_mean) ** 2 for u in x)
    if spread == 0:
        raise ModelError("the tank amplitude does not move, so its envelope cannot be fitted")
    ratio = sum((u - x_mean) * (v - y_mean) for u, v in zip(x, y)) / spread
    if not 0 < ratio < 1:
        raise ModelError(f"the tank envelope does not settle (cycle ratio {ratio:.4g})")
    steady = (y_mean - ratio * x_mean) / (1 - ratio)
    return steady, -period / math.log(ratio)


def tank_frequency(times, values):
    edges = crossings(times, values)
    if len(edges) < 3:
        raise ModelError("the tank crosses zero too few times for a frequency")
    half = len(edges) // 2
    return (len(edges) - 1 - half) / (edges[-1] - edges[half])


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

MODEL_PARAMETERS = ["i_osc_a", "g_osc", "rp_chip_ohm", "c_tank_f", "f_tank_hz",
                    "e_rect_100", "e_rect_200", "e_rect_300", "e_rect_400", "f_pole1_hz", "f_pole2_hz",
                    "k_trip", "k_release", "e_repl_trip_v", "e_repl_release_v", "v_comp_offset",
                    "f_clk_hz", "i_off_a", "i_on_a", "v_lev"]

EVENT_SIGNALS = ("det", "out_on")
EVENT_FIELDS  = ("time", "amp_v", "rp_ohm", "v_lev", "level_v", "trough_v", "threshold_v")


def write_parameters(path, parameters):
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    path.write_text("".join(f"{name} {parameters[name]:.12e}\n" for name in MODEL_PARAMETERS))


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in MODEL_PARAMETERS:
            raise ModelError(f"{path}: unreadable line {line[:60]!r}")
        parameters[words[0]] = float(words[1])
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{path} gives no {', '.join(missing)}")
    return parameters


def read_events(text, source):
    """Edges that the sweep bench prints, each a dict; the run must reach its end line."""
    events, ended = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if ended:
            raise ModelError(f"{source}: a line after the end")
        if words[0] == "end" and len(words) == 2:
            ended = True
            continue
        if words[0] not in EVENT_SIGNALS or len(words) != 2 + len(EVENT_FIELDS) or words[1] not in ("0", "1"):
            raise ModelError(f"{source}: unreadable line {line[:80]!r}")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise ModelError(f"{source}: unreadable line {line[:80]!r}") from None
        event = {"signal": words[0], "level": int(words[1]), **dict(zip(EVENT_FIELDS, numbers))}
        if not all(map(math.isfinite, numbers)):
            raise ModelError(f"{source}: a value is not a number in {line[:80]!r}")
        events.append(event)
    if not ended:
        raise ModelError(f"{source} has no end line, so the run stopped early")
    return events


def edge(events, signal, rising, count=1, after=0.0):
    """The count-th rising or falling edge of a signal after a time."""
    seen = 0
    for event in events:
        if event["signal"] == signal and event["time"] > after and event["level"] == int(rising):
            seen += 1
            if seen == count:
                return event
    raise ModelError(f"{signal} has no {'rising' if rising else 'falling'} edge {count} after {after * 1e3:.4g} ms")


def run_model(folder, parameters, drive, name="model"):
    """Compile and run the sweep bench on one drive table of (time, rp, forced amplitude, LEV) rows."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    write_parameters(work / "parameters.txt", parameters)
    (work / "drive.txt").write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in drive))
    built = subprocess.run(["iverilog", "-g2012", "-o", "sweep.vvp", *map(str, MODEL_SOURCES)],
                           cwd=work, capture_output=True, text=True)
    (work / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise ModelError(f"iverilog failed; see {work / 'iverilog.log'}")
    done = subprocess.run(["vvp", "-n", "sweep.vvp", "+parameters=parameters.txt", "+drive=drive.txt"],
                          cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"vvp failed; see {work / 'vvp.log'}")
    return read_events(done.stdout, work / "vvp.log")


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

SUPPLIES = """\
vdd     vdd     0       pwl(0 0 100u {vdd})
iref    vdd     iref    pwl(0 0 100u 10u)
rref    vdd     iref    10meg
"""

# Main rectifier at four amplitudes, stepped at zero crossings, while the
# replica runs from the taps with det forced low, then high from 800 us.
RECT_DECK = SUPPLIES + """\
vlev    levs    vb      pwl(0 0 100u 0.3)
rlev    levs    lev     1k

venv    env     0       pwl(0 0.1 450u 0.1 450.001u 0.2 800u 0.2 800.001u 0.3 1150u 0.3 1150.001u 0.4)
rene    env     0       1meg
bsig    sig     vb      v = v(env) * sin(2 * pi * 20k * time)
rsig    sig     lc      1k
clc     lc      0       5p

vdet    dets    0       pwl(0 0 800u 0 800.001u {vdd})
rdet    dets    det     2k
cdet    det     0       40f

xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb      0       20p
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xtaps   vdd 0 lev vb det tap bunip_taps
xfilter 0 rect filt bunip_filter
xcomp   vdd 0 filt repl compdet ibcomp bunip_comp
ccomp   compdet 0       40f

.control
set num_threads=1
save v(rect) v(vb) v(lc) v(repl) v(tap) v(lev)
tran 50n 1.5m 0 50n uic
let tend = time[length(time) - 1]
let rect_vb = v(rect) - v(vb)
let abs_lc = abs(v(lc) - v(vb))
let tap_vb = v(tap) - v(vb)
let repl_tap = v(repl) - v(tap)
let lev_vb = v(lev) - v(vb)
{measures}
print tend {names}
.endc
.end
"""

COMP_DECK = SUPPLIES + """\
xbias   vdd 0 iref vb vb ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb      0       20p

* replica stand-in at the trip tap, filter stand-in ramping down through it
vinn    inns    vb      0.13
rinn    inns    inn     1k
vinp    inps    vb      pwl(0 0.135 300u 0.135 1.3m 0.125)
rinp    inps    inp     100k
xcomp   vdd 0 inp inn det ibcomp bunip_comp
cdet    det     0       40f

.control
set num_threads=1
save v(inp) v(inn) v(det)
tran 0.1u 1.3m 0 0.5u uic
let tend = time[length(time) - 1]
let difference = v(inp) - v(inn)
meas tran t_det when v(det)=0.9 rise=1 td=300u
meas tran offset find difference at=t_det
print tend offset
.endc
.end
"""

FILTER_DECK = """\
vin     ins     0       dc 1.1 ac 1
rin     ins     in      1k
xfilter 0 in out bunip_filter

.control
set num_threads=1
set wr_singlescale
ac dec 40 10 100k
let response = v(out) / v(in)
wrdata filter.txt response
.endc
.end
"""

# Oscillator from rest at Q 40 with the rectifier, filter and guard as
# loads and the top level's pin wiring. DET is held low, as it is once the
# tank runs.
OSC_DECK = SUPPLIES + """\
.include "{fixture}"
vtap    taps    vb      127m
rtap    taps    tap     100k

xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xosc    vdd 0 lc fb vb 0 iosc ibosc bunip_osc
xtank   lc fb vb 0 bench_tank
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xfilter 0 rect filt bunip_filter
xguard  vdd 0 lc vb ibguard fault bunip_guard
cw_lc   lc      0       100f
cw_fb   fb      0       60f
cw_vb   vb      0       150f

.control
set num_threads=1
set wr_singlescale
save v(lc) v(vb) v(iosc)
tran 0.1u 2.5m 0 0.5u uic
let tend = time[length(time) - 1]
let tank = v(lc) - v(vb)
meas tran tail_v avg v(iosc) from=2m to=2.5m
wrdata tank.txt tank
print tend tail_v
.endc
.end
"""

# The chip's own load on LC is read from the conductance at LC with the
# driver pair balanced, DET low and no tank, because the oscillator's
# operating point cannot be probed between blocks.
LOAD_DECK = """\
vdd     vdd     0       {{vdd}}
iref    vdd     iref    10u
rref    vdd     iref    10meg
vtap    taps    vb      127m
rtap    taps    tap     100k

vlc     lcs     vb      dc 50m ac 1
rlc     lcs     lc      1k

xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
xosc    vdd 0 lc fb vb 0 iosc ibosc bunip_osc
xrect   vdd 0 lc vb tap rect repl ibrect bunip_rect
xfilter 0 rect filt bunip_filter
xguard  vdd 0 lc vb ibguard fault bunip_guard
cw_lc   lc      0       100f
cw_fb   fb      0       60f
cw_vb   vb      0       150f

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let admittance = (v(lcs) - v(lc)) / 1k / (v(lc) - v(vb))
let conductance = real(admittance)
print conductance
.endc
.end
"""

# I_OSC from the bias block alone, its tail held where the oscillator holds it
IOSC_DECK = SUPPLIES + """\
xbias   vdd 0 iref vb iosc ibosc ibrect ibcomp ibclk ibout ibguard ibref ibcmon bunip_bias
cvb     vb      0       20p
rvb     vb      0       1meg
viosc   iosc    0       {tail}

.control
set num_threads=1
tran 0.1u 300u 0 1u uic
let tend = time[length(time) - 1]
meas tran tail_i avg i(viosc) from=200u to=300u
print tend tail_i
.endc
.end
"""


def rect_measures():
    lines, names = [], []
    for amplitude, (start, stop) in RECT_WINDOWS.items():
        for name, vector in ((f"rect_{amplitude}", "rect_vb"), (f"abs_{amplitude}", "abs_lc")):
            lines.append(f"meas tran {name} avg {vector} from={start:.6g} to={stop:.6g}")
            names.append(name)
    for tap, amplitude in (("trip", 200), ("release", 300)):
        start, stop = RECT_WINDOWS[amplitude]
        for name, vector in ((f"tap_{tap}", "tap_vb"), (f"repl_{tap}", "repl_tap"), (f"lev_{tap}", "lev_vb")):
            lines.append(f"meas tran {name} avg {vector} from={start:.6g} to={stop:.6g}")
            names.append(name)
    return "\n".join(lines), names


class Bench:

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = header, netlist, folder
        self.parents = cell_parents(Path(netlist).read_text())

    def deck(self, title, body):
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"', self.parents, body])

    def run(self, name, title, body, names, stop=None):
        log = run_deck(self.folder, name, self.deck(title, body))
        values = read_values(log, [*names, *(["tend"] if stop else [])], self.folder / name / "run.log")
        if stop and values["tend"] < stop * 0.9999:
            raise ModelError(f"the {name} run stopped at {values['tend']:.6g} s, short of {stop:.6g} s")
        return values

    def rect(self):
        measures, names = rect_measures()
        body = RECT_DECK.replace("{measures}", measures).replace("{names}", " ".join(names))
        return rect_parameters(self.run("rect", "* rectifier error, replica and taps", body, names, 1.5e-3))

    def comp(self):
        values = self.run("comp", "* comparator offset on a slow ramp", COMP_DECK, ["offset"], 1.3e-3)
        return {"v_comp_offset": values["offset"]}

    def filter(self):
        run_deck(self.folder, "filter", self.deck("* filter response", FILTER_DECK))
        try:
            frequencies, (responses,) = stab.read_sweep(self.folder / "filter" / "filter.txt")
        except stab.StabError as error:
            raise ModelError(str(error)) from None
        first, second = two_poles(frequencies, responses)
        return {"f_pole1_hz": first, "f_pole2_hz": second}

    def osc(self, tank):
        body = OSC_DECK.replace("{fixture}", str(BENCHES / "fixture.spice"))
        values = self.run("osc", "* oscillator from rest at Q 40", body, ["tail_v"], 2.5e-3)
        times, (tank_v,) = read_columns(self.folder / "osc" / "tank.txt", 1)
        amplitude, tau = envelope(cycle_amplitudes(times, tank_v))
        frequency = tank_frequency(times, tank_v)

        body = LOAD_DECK.format(frequency=f"{frequency:.6g}")
        load = self.run("load", "* chip load on LC", body, ["conductance"])["conductance"]
        if load <= 0:
            raise ModelError(f"the chip's conductance at LC is {load:.4g} S, not a load")

        body = IOSC_DECK.replace("{tail}", f"{values['tail_v']:.6g}")
        current = -self.run("iosc", "* oscillator tail current", body, ["tail_i"], 300e-6)["tail_i"]
        if current <= 0:
            raise ModelError(f"the oscillator tail sinks {current:.4g} A")

        rp_chip = 1 / load
        rp_eff = tank["rp"] * rp_chip / (tank["rp"] + rp_chip)
        return {"i_osc_a": current, "rp_chip_ohm": rp_chip, "c_tank_f": tank["c"], "f_tank_hz": frequency,
                "g_osc": amplitude / ((2 / math.pi) * current * rp_eff)}, {"amp_v": amplitude, "tau_s": tau}

    def clk(self):
        values = self.run("clk", "* clock oscillator", bench_body(BENCHES / "clk.sp"), ["clk_khz"])
        return {"f_clk_hz": 1e3 * values["clk_khz"]}

    def out(self):
        values = self.run("out", "* output levels at OUT = 1.0 V", bench_body(BENCHES / "out.sp"),
                          ["i_off_ma", "i_on_ma"])
        return {"i_off_a": 1e-3 * values["i_off_ma"], "i_on_a": 1e-3 * values["i_on_ma"]}

    def trip(self):
        values = self.run("trip", "* transistor trip", bench_body(BENCHES / "trip.sp"),
                          ["trip_ratio", "release_ratio", "trip_mv"])
        level = 1e-3 * values["trip_mv"] / values["trip_ratio"]
        return {"trip_v": 1e-3 * values["trip_mv"], "release_v": values["release_ratio"] * level, "v_lev": level}


def bench_tank():
    """Parallel resistance and series capacitance of the bench tank at Q 40."""
    text = (BENCHES / "fixture.spice").read_text()
    first, second = element_value(text, "bench_tank", "c1"), element_value(text, "bench_tank", "c2")
    return {"rp": element_value(text, "bench_tank", "rp"), "c": first * second / (first + second)}


def trip_drive(circuit, control, rp_ohm, v_lev):
    """Drive rows for the model from the trip circuit's envelope source, to the deck's stop time."""
    pairs = source_pwl(circuit, "venv")
    stop = tran_stop(control)
    if stop > pairs[-1][0]:
        pairs.append((stop, pairs[-1][1]))
    return [(time, rp_ohm, amplitude, v_lev) for time, amplitude in pairs if time <= stop]


def model_trip(events, control):
    """Trip and release amplitudes of the model, read at det as the trip deck reads them."""
    readings = {}
    for key, name in (("trip_v", "t_trip"), ("release_v", "t_release")):
        rising, count, delay = edge_reading(control, name)
        readings[key] = edge(events, "det", rising, count, delay)["amp_v"]
    return readings


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"model.py: {missing} is not set; run it as a signoff command bench")
    try:
        bench = Bench(header, netlist, folder)
        tank = bench_tank()
        parameters = {}
        parameters.update(bench.filter())
        parameters.update(bench.comp())
        parameters.update(bench.clk())
        parameters.update(bench.out())
        parameters.update(bench.rect())
        osc_parameters, osc_figures = bench.osc(tank)
        parameters.update(osc_parameters)
        write_parameters(folder / "parameters.txt", parameters)

        control = control_block((BENCHES / "trip.sp").read_text())
        circuit = (BENCHES / "trip_circuit.spice").read_text()
        events = run_model(folder, parameters, trip_drive(circuit, control, tank["rp"], parameters["v_lev"]))
        modelled = model_trip(events, control)
        transistors = bench.trip()
    except (ModelError, OSError) as error:
        sys.exit(f"model.py: {error}")

    figures = [
        ("trip_error_pct", 100 * (modelled["trip_v"] / transistors["trip_v"] - 1)),
        ("release_error_pct", 100 * (modelled["release_v"] / transistors["release_v"] - 1)),
        ("trip_model_mv", 1e3 * modelled["trip_v"]),
        ("trip_transistors_mv", 1e3 * transistors["trip_v"]),
        ("release_model_mv", 1e3 * modelled["release_v"]),
        ("release_transistors_mv", 1e3 * transistors["release_v"]),
        ("lev_pin_mv", 1e3 * parameters["v_lev"]),
        ("lev_trip_bench_mv", 1e3 * transistors["v_lev"]),
        ("k_trip", parameters["k_trip"]),
        ("k_release", parameters["k_release"]),
        ("e_repl_trip_mv", 1e3 * parameters["e_repl_trip_v"]),
        ("e_repl_release_mv", 1e3 * parameters["e_repl_release_v"]),
        *((f"e_rect_{amplitude}_pct", 100 * parameters[f"e_rect_{amplitude}"]) for amplitude in RECT_WINDOWS),
        ("comp_offset_mv", 1e3 * parameters["v_comp_offset"]),
        ("f_pole1_khz", 1e-3 * parameters["f_pole1_hz"]),
        ("f_pole2_khz", 1e-3 * parameters["f_pole2_hz"]),
        ("osc_amp_mv", 1e3 * osc_figures["amp_v"]),
        ("osc_tau_us", 1e6 * osc_figures["tau_s"]),
        ("f_tank_khz", 1e-3 * parameters["f_tank_hz"]),
        ("i_osc_ua", 1e6 * parameters["i_osc_a"]),
        ("g_osc", parameters["g_osc"]),
        ("rp_chip_kohm", 1e-3 * parameters["rp_chip_ohm"]),
        ("f_clk_khz", 1e-3 * parameters["f_clk_hz"]),
        ("i_off_ma", 1e3 * parameters["i_off_a"]),
        ("i_on_ma", 1e3 * parameters["i_on_a"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
