#!/usr/bin/env python3
"""Print the ngspice CPU time of each bench from the logs of a sign-off run."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# deck benches print ngspice's rusage line; the offset command benches print their own total
PATTERNS = [re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
            re.compile(r"ngspice CPU time ([0-9.eE+-]+) s"),
            re.compile(r"^ngspice CPU seconds: .*; total ([0-9.eE+-]+)$")]


def bench_times(root):
    """Runs and summed ngspice CPU seconds of each bench under root."""
    totals, runs = defaultdict(float), defaultdict(int)
    for folder in sorted(root.glob("*/spec/*/*")):
        if not folder.is_dir():
            continue
        bench = f"{folder.parts[-4]}/{folder.parts[-2]}"
        runs[bench] += 1
        for log in folder.rglob("*.log"):
            for line in log.read_text(errors="replace").splitlines():
                for pattern in PATTERNS:
                    if match := pattern.search(line):
                        totals[bench] += float(match[1])
    return totals, runs


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals, runs = bench_times(root)
    if not runs:
        print(f"no bench runs under {root}")
        return
    print(f"{'bench':32} {'runs':>5} {'CPU min':>8}")
    for bench in sorted(runs):
        shown = f"{totals[bench] / 60:8.1f}" if bench in totals else "     n/a"
        print(f"{bench:32} {runs[bench]:5d} {shown}")
    print(f"{'total':32} {sum(runs.values()):5d} {sum(totals.values()) / 60:8.1f}")


if __name__ == "__main__":
    main()
