#!/usr/bin/env python3
# ============================================================================
# gates_to_spice.py     Yosys JSON gate netlist to kit-cell SPICE
# ============================================================================
"""Write a synthesised module as a SPICE subcircuit of sky130_fd_sc_hd cells.

The instance pins follow the port order of each cell's .subckt line in the
kit's SPICE, and the cells' supply pins go to the subcircuit's VDD and VSS.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(spice_text):
    """{cell name: [ports]} from the .subckt lines of a kit netlist."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    """{bit number: net name}, preferring port names, then short public names."""
    names = {}
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]))
    for name, entry in ranked:
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = name if len(bits) == 1 else f"{name}_{index}"
                label = re.sub(r"\W+", "_", label).strip("_")
                names[bit] = label if label[:1].isalpha() else f"n{label}"
    return names


def convert(netlist, top, ports_of, port_order, name=None):
    module = netlist["modules"][top]
    names = net_names(module)
    constants = {"0": "VSS", "1": "VDD"}

    def net(bit):
        if isinstance(bit, str):
            if bit not in constants:
                raise ValueError(f"undriven constant {bit!r} in {top}")
            return constants[bit]
        return names[bit]

    # A bus port stands for its bits, least significant first. A port bit that
    # an earlier port already carries (an output assigned from a register
    # that also drives another output) gets its own name and a 0 V source.
    ports, joins, taken = [], [], {}
    for port in port_order:
        entry = module["ports"].get(port)
        if entry is None:
            ports.append(port)
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            label = port if len(bits) == 1 else f"{port}_{index}"
            if bit in taken:
                joins.append(f"v{label} {taken[bit]} {label} 0")
            else:
                taken[bit] = net(bit)
                if taken[bit] != label:
                    raise ValueError(f"port bit {label} is named {taken[bit]} in the netlist")
            ports.append(label)

    name = name or top
    lines = [f".subckt {name} {' '.join(ports)}", *joins]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports_of:
            raise ValueError(f"cell {kind} of instance {instance} is not in the kit netlist")
        pins = []
        for port in ports_of[kind]:
            if port in SUPPLY:
                pins.append(SUPPLY[port])
            elif port in cell["connections"]:
                bits = cell["connections"][port]
                if len(bits) != 1:
                    raise ValueError(f"{instance}.{port} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise ValueError(f"{instance}.{port} of {kind} is not connected")
        lines.append(f"xu{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit port order, VDD and VSS included")
    parser.add_argument("--name", help="subcircuit name, by default the module's")
    args = parser.parse_args(argv)

    netlist = json.loads(args.json.read_text())
    if args.top not in netlist.get("modules", {}):
        sys.exit(f"gates_to_spice: no module {args.top} in {args.json}")
    ports_of = kit_ports(args.kit_spice.read_text())
    order = args.ports.split()
    module_ports = set(netlist["modules"][args.top]["ports"])
    if set(order) - {"VDD", "VSS"} != module_ports:
        sys.exit(f"gates_to_spice: --ports {order} do not match the module's ports {sorted(module_ports)}")
    try:
        text = convert(netlist, args.top, ports_of, order, args.name)
    except ValueError as error:
        sys.exit(f"gates_to_spice: {error}")
    header = ("* ============================================================================\n"
              f"* {args.output.name:<20} generated by scripts/gates_to_spice.py\n"
              "* ============================================================================\n")
    args.output.write_text(header + text)


if __name__ == "__main__":
    main()
