#!/usr/bin/env python3
"""Kit-cell SPICE netlist from a Yosys JSON netlist"""

import json
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def cell_ports(spice_text):
    """Port order of each .subckt in the kit's SPICE."""
    ports = {}
    for line in spice_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def port_nets(module):
    """Net name of every bit that a port carries, buses as name_index."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}_{index + port.get('offset', 0)}"
    return names


def port_list(module):
    listed = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            listed.append(name)
        else:
            offset = port.get("offset", 0)
            listed += [f"{name}_{index + offset}" for index in reversed(range(len(bits)))]
    return listed


def convert(netlist, spice_text, top):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    ports = cell_ports(spice_text)
    nets = port_nets(module)
    lines = [f"* {top}: written by tools/netlist_spice.py from the Yosys netlist",
             f".subckt {top} vdd vss {' '.join(port_list(module))}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise ValueError(f"pin {pin} of cell {name} ({kind}) is not connected")
            if len(bits) != 1 or isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of cell {name} is tied to a constant {bits}")
            nodes.append(nets.get(bits[0], f"n{bits[0]}"))
        lines.append(f"xc{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: netlist_spice.py NETLIST.json CELLS.spice TOP")
    with open(argv[1]) as stream:
        netlist = json.load(stream)
    with open(argv[2]) as stream:
        spice_text = stream.read()
    sys.stdout.write(convert(netlist, spice_text, argv[3]))


if __name__ == "__main__":
    main(sys.argv)
