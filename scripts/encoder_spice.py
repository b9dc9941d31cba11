#!/usr/bin/env python3
"""Write the synthesised encoder as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys
from pathlib import Path


def kit_ports(library):
    ports = {}
    for line in Path(library).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module, supply, ground):
    names = {"0": ground, "1": supply}
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}{index + offset}"
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                clean = re.sub(r"\W", "_", name.lstrip("\\$"))
                names[bit] = f"n_{clean}" if len(net["bits"]) == 1 else f"n_{clean}_{index}"
    return names


def write(netlist, library, top):
    module = json.loads(Path(netlist).read_text())["modules"][top]
    ports = kit_ports(library)
    names = net_names(module, "dvdd", "dvss")
    supplies = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}

    pins = []
    for name, port in module["ports"].items():
        bits = [names[bit] for bit in port["bits"]]
        pins += bits if port["direction"] == "input" else bits[::-1]

    lines = [f"* {top} in sky130_fd_sc_hd cells, written by scripts/encoder_spice.py from the yosys netlist",
             f".subckt {top} {' '.join(pins)} dvdd dvss"]
    for count, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"encoder_spice: {kind} is not in {library}")
        nodes = []
        for pin in ports[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"encoder_spice: {kind} pin {pin} has {len(bits)} bits")
                nodes.append(names[bits[0]])
            else:
                sys.exit(f"encoder_spice: {kind} pin {pin} is not connected")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys JSON netlist")
    parser.add_argument("library", help="the kit's cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", default="glevo_encoder")
    arguments = parser.parse_args()
    Path(arguments.output).write_text(write(arguments.netlist, arguments.library, arguments.top))


if __name__ == "__main__":
    main()
