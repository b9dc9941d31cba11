#!/usr/bin/env python3
"""Write the staircase source of the ramp bench, benches/ramp_source.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glevo.post import RAMP_LEAD_EDGES as LEAD_EDGES  # noqa: E402

PERIOD = 4e-9
CLOCK_DELAY = 1e-9
EDGE = 100e-12
START = 0.92
STEP = 0.0375 / 16
STEPS = 240


def main():
    points = [(0.0, START)]
    for index in range(1, STEPS):
        # each new level starts at the falling clk edge, in the middle of its track phase
        change = CLOCK_DELAY + (LEAD_EDGES + index - 1) * PERIOD + PERIOD / 2
        points += [(change, START + (index - 1) * STEP), (change + EDGE, START + index * STEP)]
    lines = ["* Ramp staircase, written by scripts/write_ramp_source.py",
             f"* {STEPS} levels from {START} V in steps of {STEP * 1e3:.5f} mV, one a conversion from sampling edge {LEAD_EDGES}",
             "vsource vsrc 0 pwl("]
    lines += [f"+ {time * 1e9:.4f}n {volts:.7f}" for time, volts in points]
    lines.append("+ )")
    Path(__file__).resolve().parent.parent.joinpath("benches", "ramp_source.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
