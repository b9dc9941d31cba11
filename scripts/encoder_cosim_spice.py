#!/usr/bin/env python3
"""Write the ramp bench's encoder: the RTL in d_cosim behind bridges, loaded as the kit cells load."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from encoder_spice import kit_ports  # noqa: E402

INPUTS = ["clk", "en"] + [f"t{k}" for k in range(15, 0, -1)]
OUTPUTS = ["d3", "d2", "d1", "d0"]


def groups(text, kind):
    """Name and body of every top-level `kind ("name") { ... }` group in text."""
    found = {}
    for match in re.finditer(rf'\b{kind}\s*\(\s*"?([\w\[\]]+)"?\s*\)\s*\{{', text):
        depth, index = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, index)
            if brace is None:
                sys.exit(f"encoder_cosim_spice: unbalanced braces after {kind} {match.group(1)}")
            depth += 1 if brace.group() == "{" else -1
            index = brace.end()
        found.setdefault(match.group(1), text[match.end():index - 1])
    return found


def pin_capacitance(liberty, cells):
    """Input pin capacitance in pF of each cell used, from the Liberty file."""
    table = {}
    library = Path(liberty).read_text()
    for cell, body in groups(library, "cell").items():
        if cell not in cells:
            continue
        table[cell] = {}
        for pin, pin_body in groups(body, "pin").items():
            # rise_ and fall_capacitance sit in nested groups; only the pin's own figure counts
            value = re.search(r"(?<![\w])capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
            if value and re.search(r"direction\s*:\s*\"?input", pin_body):
                table[cell][pin] = float(value.group(1))
    missing = sorted(set(cells) - set(table))
    if missing:
        sys.exit(f"encoder_cosim_spice: {', '.join(missing)} not in {liberty}")
    return table


def input_loads(netlist, library, liberty):
    """Capacitance that the kit-cell encoder presents on each of its input ports, in fF."""
    instances = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            instances.append((words[-1], words[1:-1]))
    if not instances:
        sys.exit(f"encoder_cosim_spice: no cell instance in {netlist}")
    ports = kit_ports(library)
    capacitance = pin_capacitance(liberty, {cell for cell, _ in instances})

    loads = defaultdict(float)
    for cell, nodes in instances:
        for pin, node in zip(ports[cell], nodes):
            if node in INPUTS and pin in capacitance[cell]:
                loads[node] += 1e3 * capacitance[cell][pin]
    unloaded = [name for name in INPUTS if loads[name] <= 0]
    if unloaded:
        sys.exit(f"encoder_cosim_spice: no cell input on {', '.join(unloaded)}")
    return loads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the kit-cell encoder, build/encoder/glevo_encoder.spice")
    parser.add_argument("library", help="the kit cells' SPICE library, for pin order")
    parser.add_argument("liberty", help="the Liberty file whose pin capacitance loads each input")
    parser.add_argument("program", help="the compiled RTL (vvp), as the deck will name it")
    parser.add_argument("output")
    options = parser.parse_args()
    loads = input_loads(options.netlist, options.library, options.liberty)

    digital_in = [f"{name}_d" for name in INPUTS]
    digital_out = [f"{name}_d" for name in OUTPUTS]
    lines = [f"* glevo_encoder as RTL in d_cosim, written by scripts/encoder_cosim_spice.py from {options.netlist}",
             f".subckt glevo_encoder clk en {' '.join(f't{k}' for k in range(1, 16))} {' '.join(OUTPUTS)} dvdd dvss",
             "",
             f"* input pin capacitance of the kit cells, from {Path(options.liberty).name}"]
    lines += [f"cpin_{name} {name} dvss {loads[name]:.3f}f" for name in INPUTS]
    lines += ["",
              "* The bridges switch at half of dvdd with 1 ps of delay, since XSPICE's default is 1 ns.",
              f"asense [{' '.join(INPUTS)}] [{' '.join(digital_in)}] glevo_encoder_sense",
              ".model glevo_encoder_sense adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p",
              "",
              f"artl [{' '.join(digital_in)}] [{' '.join(digital_out)}] glevo_encoder_rtl",
              f'.model glevo_encoder_rtl d_cosim simulation="ivlng" sim_args=["{options.program}"]',
              "",
              f"adrive [{' '.join(digital_out)}] [{' '.join(OUTPUTS)}] glevo_encoder_drive",
              ".model glevo_encoder_drive dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p",
              ".ends glevo_encoder"]
    Path(options.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
