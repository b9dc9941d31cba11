#!/usr/bin/env python3
"""Print a corner file for a block deck: transistor, resistor and capacitor corners chosen apart."""

import argparse
import os
import pathlib
import re
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def section(text, name):
    match = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.S | re.M)
    if not match:
        raise SystemExit(f"corner_models: no section {name} in the combined library")
    return match.group(1)


def corner_lines(library, process, res, cap):
    body = section(library.read_text(), process)
    rescap = "typical" if res == "nom" else res, "typical" if cap == "nom" else cap
    replacements = [
        ("parameters_res_nom.spice", f"parameters_res_{res}.spice"),
        ("parameters_cap_nom.spice", f"parameters_cap_{cap}.spice"),
        ("res_typical__cap_typical", f"res_{rescap[0]}__cap_{rescap[1]}"),
    ]
    lines = []
    for line in body.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        for old, new in replacements:
            line = line.replace(old, new)
        if line.startswith(".include "):
            target = library.parent / line.split(None, 1)[1].strip()
            if not target.is_file():
                raise SystemExit(f"corner_models: {target} is missing")
            line = f".include {target}"
        lines.append(line)
    if sum(line.startswith(".include") for line in lines) < 8:
        raise SystemExit(f"corner_models: section {process} looks incomplete")
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("process", choices=PROCESSES)
    parser.add_argument("passives", choices=PASSIVES, help="resistor and capacitor corner")
    parser.add_argument("temp", type=float)
    parser.add_argument("supply", type=float)
    parser.add_argument("--param", action="append", default=[], help="more NAME=VALUE lines")
    args = parser.parse_args(argv)
    lines = corner_lines(library_path(), args.process, args.passives, args.passives)
    lines.append(f".temp {args.temp:g}")
    lines.append(f".param supply={args.supply:g}")
    for entry in args.param:
        name, _, value = entry.partition("=")
        if not name or not value:
            raise SystemExit(f"corner_models: bad parameter {entry!r}")
        lines.append(f".param {name}={value}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
