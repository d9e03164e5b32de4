#!/usr/bin/env python3
# ============================================================================
# stab.py                   loop gain and phase margin by Tian's method
# ============================================================================
"""Phase margin of each feedback loop of the channel.

Each loop is cut at one device terminal in a copy of the netlist that
signoff hands over, never in spice/. A series voltage probe and a shunt
current probe go in at the cut, and two AC runs give the return ratio by
Middlebrook's double injection, which equals Tian's result.
"""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Operating points of the rectifier loops: LC - VB over +-0.4 V with LC at
# VB, where the sign comparator changes over, and each tap forced (det_hi 0
# the trip tap, 1 the release tap). The bench circuit takes both as
# parameters.
LC_VB = (-0.4, -0.2, -0.1, -0.05, -0.02, 0.0, 0.02, 0.05, 0.1, 0.2, 0.4)
RECT_POINTS = tuple({"lc_vb": lc, "det_hi": det} for det in (0, 1) for lc in LC_VB)

# loop: (subcircuit, instance, terminal index, whether that terminal drives
# the net, bench circuit, operating points or None for the bench's own)
LOOPS = {
    "inverter": ("bunip_rect", "xia", 4, True, "benches/stab_rect.spice", RECT_POINTS),
    "follower": ("bunip_rect", "xfa", 4, True, "benches/stab_rect.spice", RECT_POINTS),
    "replica":  ("bunip_rect", "xfr", 4, True, "benches/stab_rect.spice", RECT_POINTS),
    "vb":       ("bunip_bias", "xinvb", 1, False, "benches/stab_vb.spice", None),
}

# Parents that the loops cut through, and their schematics. A parent that
# signoff hands over (bunip_rect, drawn and listed) is used as it comes. One
# that it does not is taken from its file, without the file's includes of
# its leaves, which signoff hands over instead.
PARENTS = {"bunip_rect": "spice/bunip_rect.spice"}

SWEEP = "ac dec 40 10 1g"


class StabError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist probe
# ----------------------------------------------------------------------------

def insert_probe(text, subckt, instance, terminal, drives=False):
    """Cut the net on one terminal of an instance inside a subcircuit.

    The instance's own side of the cut gets a new name, <net>_cut, and the
    rest of the net keeps the old one. The instance's side is the loop's
    driving side where drives is true, else its loaded side. Returns the new
    text and the driving and loaded net names.
    """
    lines = text.split("\n")
    inside, found = False, None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif head == ".ends":
            if inside and found is not None:
                break
            inside = False
        elif inside and head == instance.lower():
            if found is not None:
                raise StabError(f"{instance} appears twice in {subckt}")
            found = number
    if found is None:
        raise StabError(f"no instance {instance} in subcircuit {subckt}")

    words = lines[found].split()
    # The last word that is no parameter is the model, subcircuit or value.
    terminals = [index for index, word in enumerate(words) if "=" not in word][1:-1]
    if not 0 <= terminal < len(terminals):
        raise StabError(f"{instance} has no terminal {terminal}")
    net = words[terminals[terminal]]
    words[terminals[terminal]] = f"{net}_cut"
    driver, load = (f"{net}_cut", net) if drives else (net, f"{net}_cut")
    lines[found] = " ".join(words)
    lines[found + 1:found + 1] = [
        f"vtian {load} {driver} dc 0 ac {{tian_v}}",
        f"itian 0 {load} dc 0 ac {{tian_i}}",
    ]
    return "\n".join(lines), driver, load


def element_nodes(words):
    """Nodes of one element line's words: an X line's before its model, an R or C line's two."""
    head = words[0][0].lower()
    if head == "x":
        return [index for index, word in enumerate(words) if "=" not in word][1:-1]
    if head in "rc":
        return [1, 2]
    return []


def insert_flat_probe(text, subckt, instance, net, names, drives=False):
    """Cut a net of a flattened subcircuit between one former instance and the rest.

    An extracted cell is one flat subcircuit whose inner nets keep their
    instance's name as a prefix (xia_yb). names holds the parent's own
    instance and net names; any other net is the extractor's, such as a
    node between the strips of one drawn resistor. An element on net belongs
    to the instance where another of its nodes has the instance's prefix, or
    leads there through the extractor's nets and devices (not capacitors).
    That side takes the cut, as in insert_probe, and the probe goes at the
    end of the subcircuit.
    """
    instances, nets = names
    prefixes = tuple(name.lower() + "_" for name in instances)
    own_prefix = instance.lower() + "_"

    def anonymous(node):
        return node not in nets and not node.startswith(prefixes) and node != "0"

    lines = text.split("\n")
    start, end = subckt_span(lines, subckt)
    elements = []
    for number in range(start + 1, end):
        words = lines[number].split()
        nodes = element_nodes(words) if words else []
        if nodes:
            elements.append((number, words, nodes, [words[index].lower() for index in nodes]))

    # extractor's nets to the devices on them
    devices = {}
    for number, words, _, names_of in elements:
        if words[0][0].lower() != "c":
            for node in names_of:
                if anonymous(node):
                    devices.setdefault(node, []).append(names_of)

    def leads_to_instance(start):
        seen, todo = {start}, [start]
        while todo:
            for names_of in devices.get(todo.pop(), []):
                if any(node.startswith(own_prefix) for node in names_of):
                    return True
                for node in names_of:
                    if anonymous(node) and node not in seen:
                        seen.add(node)
                        todo.append(node)
        return False

    sides = {True: 0, False: 0}
    for number, words, nodes, names_of in elements:
        if net.lower() not in names_of:
            continue
        others = [node for node in names_of if node != net.lower()]
        own = any(node.startswith(own_prefix) for node in others) \
            or any(leads_to_instance(node) for node in others if anonymous(node))
        sides[own] += 1
        if own:
            for index, node in zip(nodes, names_of):
                if node == net.lower():
                    words[index] = f"{net}_cut"
            lines[number] = " ".join(words)
    if not sides[True] or not sides[False]:
        raise StabError(f"no element of {instance} and the rest both lie on {net} in {subckt}")
    driver, load = (f"{net}_cut", net) if drives else (net, f"{net}_cut")
    lines[end:end] = [
        f"vtian {load} {driver} dc 0 ac {{tian_v}}",
        f"itian 0 {load} dc 0 ac {{tian_i}}",
    ]
    return "\n".join(lines), driver, load


def subckt_span(lines, subckt):
    """Line numbers of one subcircuit's .subckt and its .ends."""
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            start = number
        elif head == ".ends" and start is not None:
            return start, number
    raise StabError(f"the netlist has no subcircuit {subckt}")


def schematic_names(text, subckt):
    """Instance names and own nets of one subcircuit of a schematic, lower case."""
    instances, nets = set(), set(subckt_ports(text, subckt))
    for line in subckt_text(text, subckt).splitlines()[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() in "xmrcdq":
            if words[0][0].lower() == "x":
                instances.add(words[0])
            nets.update(words[1:-1])
    return {name.lower() for name in instances}, {net.lower() for net in nets}


def instance_net(text, subckt, instance, terminal):
    """The net on one terminal of an instance in a subcircuit's text, or None without that instance."""
    block = subckt_text(text, subckt)
    for line in block.splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            nodes = [word for word in words if "=" not in word][1:-1]
            if not 0 <= terminal < len(nodes):
                raise StabError(f"{instance} has no terminal {terminal}")
            return nodes[terminal]
    return None


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def return_ratio(v_driver, v_load, i_driver):
    """Return ratio from the two injections at one frequency.

    v_driver and v_load are the voltages beside the series probe in the
    voltage run; i_driver is the current that the shunt probe sends into the
    driving side in the current run (the injected current is 1).
    """
    voltage_ratio = -v_driver / v_load
    i_load = 1 - i_driver
    current_ratio = i_driver / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, gains):
    """(margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise StabError("the sweep has too few points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise StabError("the sweep's frequencies do not rise")
    if abs(gains[0]) <= 1:
        raise StabError(f"the loop gain is {abs(gains[0]):.3g} at {frequencies[0]:g} Hz, so the loop never closes")
    if not -90 < math.degrees(cmath.phase(gains[0])) < 90:
        raise StabError("the low-frequency loop gain is not positive: the loop's sign is wrong")

    phase, unwrapped = math.degrees(cmath.phase(gains[0])), []
    for gain in gains:
        step = math.degrees(cmath.phase(gain)) - phase
        phase += (step + 180) % 360 - 180
        unwrapped.append(phase)

    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossover = math.exp(math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1]))
            angle = unwrapped[index - 1] + share * (unwrapped[index] - unwrapped[index - 1])
            return 180 + angle, crossover
    raise StabError("the loop gain never falls through 1 in the sweep")


def read_sweep(path):
    """An ngspice wrdata file (wr_singlescale) of complex vectors: frequency, then real and imaginary pairs."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise StabError(f"{path}: unreadable line {line[:60]!r}") from None
        if len(numbers) < 3 or len(numbers) % 2 != 1:
            raise StabError(f"{path}: a line has {len(numbers)} numbers, not a frequency and pairs")
        rows.append(numbers)
    if not rows:
        raise StabError(f"{path} holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise StabError(f"{path}: rows differ in length")
    frequencies = [row[0] for row in rows]
    columns = [[complex(row[2 * k + 1], row[2 * k + 2]) for row in rows] for k in range(width // 2)]
    return frequencies, columns


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(header, netlist, circuit, path_of, points=None):
    """An ngspice deck with both injections at each operating point.

    points is a list of parameter settings ({name: value}) of the bench
    circuit, or None for one run as the circuit stands. The data of point k
    lands in voltage_k.txt and current_k.txt.
    """
    lines = [
        "* loop gain by double injection",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{circuit}"',
        ".param tian_v=1 tian_i=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option noinit",
    ]
    for index, point in enumerate(points or [{}]):
        settings = [f"alterparam {name}={value:g}" for name, value in point.items()]
        lines += settings + [
            "alterparam tian_v=1",
            "alterparam tian_i=0",
            "reset",
            SWEEP,
            f"wrdata voltage_{index}.txt {path_of['driver']} {path_of['load']}",
            "alterparam tian_v=0",
            "alterparam tian_i=1",
            "reset",
            SWEEP,
            f"wrdata current_{index}.txt {path_of['current']}",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def least(results):
    """The result of least margin among (point, margin, crossover) results."""
    if not results:
        raise StabError("no operating point gave a result")
    return min(results, key=lambda result: result[1])


def measure(subckt, instance, terminal, drives, circuit, header, netlist_text, work, parent_text=None,
            points=None):
    """(point, margin, crossover) of the loop through one instance terminal at each operating point.

    points is as in deck; without them the one result's point is {}.

    Where the netlist holds subckt flattened, parent_text, its schematic,
    names the net on the terminal, and the cut goes between the instance's
    former elements and the rest of that net.
    """
    if instance_net(netlist_text, subckt, instance, terminal) is None and parent_text is not None:
        net = instance_net(parent_text, subckt, instance, terminal)
        if net is None:
            raise StabError(f"no instance {instance} in the schematic of {subckt}")
        names = schematic_names(parent_text, subckt)
        text, driver, load = insert_flat_probe(netlist_text, subckt, instance, net, names, drives)
    else:
        text, driver, load = insert_probe(netlist_text, subckt, instance, terminal, drives)
    instance_path, nodes = find_instance(circuit, subckt)
    ports = subckt_ports(netlist_text, subckt)
    if len(ports) != len(nodes):
        raise StabError(f"{circuit} connects {len(nodes)} nodes to {subckt}, which has {len(ports)} ports")
    # A port's net is named at the bench's level, an inner net under the instance.
    outside = dict(zip((port.lower() for port in ports), nodes))
    driver_node, load_node = (outside.get(net.lower(), f"{instance_path}.{net}") for net in (driver, load))
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(text)
    names = {
        "driver": f"v({driver_node})",
        "load": f"v({load_node})",
        "current": f"i(v.{instance_path}.vtian)",
    }
    (work / "run.sp").write_text(deck(header, work / "cells.spice", circuit, names, points))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*Timestep too small|.*simulation\(s\) aborted)", done.stdout):
        raise StabError(f"ngspice failed; see {work / 'run.log'}")
    results = []
    for index, point in enumerate(points or [{}]):
        frequencies, (v_driver, v_load) = read_sweep(work / f"voltage_{index}.txt")
        current_frequencies, (i_driver,) = read_sweep(work / f"current_{index}.txt")
        if current_frequencies != frequencies:
            raise StabError("the two sweeps have different frequencies")
        gains = [return_ratio(a, b, c) for a, b, c in zip(v_driver, v_load, i_driver)]
        try:
            margin, crossover = phase_margin(frequencies, gains)
        except StabError as error:
            raise StabError(f"at {point or 'the bench point'}: {error}") from None
        results.append((point, margin, crossover))
    return results


def find_instance(circuit, subckt):
    """Name and nodes of the one instance of subckt in the bench circuit."""
    found = [[word for word in line.split() if "=" not in word] for line in circuit.read_text().splitlines()
             if line[:1].lower() == "x" and [word for word in line.split() if "=" not in word][-1].lower() == subckt.lower()]
    if len(found) != 1:
        raise StabError(f"{circuit} must instantiate {subckt} exactly once, not {len(found)} times")
    return found[0][0].lower(), found[0][1:-1]


def subckt_text(text, subckt):
    """The lines of one subcircuit definition, from .subckt to its .ends."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b[^\n]*", text)
    if found is None:
        raise StabError(f"no subcircuit {subckt} to take")
    return found.group(0) + "\n"


def defines(text, subckt):
    return re.search(rf"(?im)^\.subckt\s+{re.escape(subckt)}\s", text) is not None


def missing_parents(netlist, parents):
    """The own subcircuits of the parents in parents ({name: file text}) that netlist lacks."""
    return "".join(subckt_text(text, name) for name, text in parents.items() if not defines(netlist, name))


def subckt_ports(text, subckt):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word]
    raise StabError(f"the netlist has no subcircuit {subckt}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"stab.py: {missing} is not set; run it as a signoff command bench")
    root = Path.cwd()
    try:
        parents = {name: (root / path).read_text() for name, path in PARENTS.items()}
        netlist += missing_parents(netlist, parents)
    except (OSError, StabError) as error:
        sys.exit(f"stab.py: {error}")
    failed = False
    for name in LOOPS:
        try:
            subckt, instance, terminal, drives, circuit, points = LOOPS[name]
            results = measure(subckt, instance, terminal, drives, root / circuit, header, netlist,
                              folder / name, parents.get(subckt), points)
            point, margin, crossover = least(results)
        except (OSError, StabError) as error:
            print(f"stab.py: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        for each, each_margin, each_crossover in results:
            if each:
                print(f"stab.py: {name} at lc_vb {each['lc_vb']:g} V, det_hi {each['det_hi']:g}: "
                      f"{each_margin:.4g} deg at {each_crossover / 1e3:.4g} kHz", file=sys.stderr)
        print(f"{name}_crossover_khz = {crossover / 1e3:.4g}")
        print(f"{name}_pm_deg = {margin:.4g}")
        if "lc_vb" in point:
            print(f"{name}_worst_lc_vb_mv = {point['lc_vb'] * 1e3:.4g}")
            print(f"{name}_worst_det = {point['det_hi']:g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
