#!/usr/bin/env python3
"""Print each bench's process CPU time, ngspice's printed analysis time and wall time from a sign-off run."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# The kernel's count: a plain deck prints it from scripts/ngspice_cpu.py, and a command bench sums
# the rusage of its ngspice children into one total line.
PROCESS = [re.compile(r"^ngspice process CPU ([0-9.eE+-]+) s$"),
           re.compile(r"^ngspice CPU seconds: .*; total ([0-9.eE+-]+)$")]

# ngspice's own figure, which this build takes from a wall clock, so a deck waiting for a core
# counts as busy
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(root):
    """Runs, process CPU seconds, printed analysis seconds and (start, end) times of each bench under root.

    signoff writes a run's folder when the run starts, and its log last, so the file times of a
    folder bound the run. A bench's span runs from its first start to its last end.
    """
    process, analysis, runs, spans = defaultdict(float), defaultdict(float), defaultdict(int), {}
    for folder in sorted(root.glob("*/spec/*/*")):
        if not folder.is_dir():
            continue
        bench = f"{folder.parts[-4]}/{folder.parts[-2]}"
        runs[bench] += 1
        files = [path for path in folder.rglob("*") if path.is_file()]
        for log in (path for path in files if path.suffix == ".log"):
            for line in log.read_text(errors="replace").splitlines():
                line = line.strip()
                if match := ANALYSIS.search(line):
                    analysis[bench] += float(match[1])
                for pattern in PROCESS:
                    if match := pattern.search(line):
                        process[bench] += float(match[1])
        if files:
            times = [path.stat().st_mtime for path in files]
            start, end = spans.get(bench, (min(times), max(times)))
            spans[bench] = (min(start, *times), max(end, *times))
    return process, analysis, runs, spans


def minutes(table, bench, width):
    return f"{table[bench] / 60:{width}.1f}" if bench in table else f"{'n/a':>{width}}"


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    process, analysis, runs, spans = bench_times(root)
    if not runs:
        print(f"no bench runs under {root}")
        return 1
    print(f"{'bench':32} {'runs':>5} {'CPU min':>8} {'printed min':>12} {'wall min':>9}")
    for bench in sorted(runs):
        wall = f"{(spans[bench][1] - spans[bench][0]) / 60:9.1f}" if bench in spans else f"{'n/a':>9}"
        print(f"{bench:32} {runs[bench]:5d} {minutes(process, bench, 8)} {minutes(analysis, bench, 12)} {wall}")
    if spans:
        first = min(start for start, _ in spans.values())
        last = max(end for _, end in spans.values())
        print(f"{'total':32} {sum(runs.values()):5d} {sum(process.values()) / 60:8.1f} "
              f"{sum(analysis.values()) / 60:12.1f} {(last - first) / 60:9.1f}")
    print("CPU: the kernel's user and system time of each ngspice process; printed: ngspice's "
          "'Total analysis time', a wall-clock figure in this build")
    return 0


if __name__ == "__main__":
    sys.exit(main())
