#!/usr/bin/env python3
"""Print the ngspice CPU time and the wall time of each bench from the folders of a sign-off run."""

import re
import sys
from collections import defaultdict
from pathlib import Path

# deck benches print ngspice's rusage line; the offset command benches print their own total
PATTERNS = [re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)"),
            re.compile(r"ngspice CPU time ([0-9.eE+-]+) s"),
            re.compile(r"^ngspice CPU seconds: .*; total ([0-9.eE+-]+)$")]


def bench_times(root):
    """Runs, summed ngspice CPU seconds and (start, end) times of each bench under root.

    signoff writes a run's folder when the run starts, and its log last, so the file times of a
    folder bound the run. A bench's span runs from its first start to its last end.
    """
    totals, runs, spans = defaultdict(float), defaultdict(int), {}
    for folder in sorted(root.glob("*/spec/*/*")):
        if not folder.is_dir():
            continue
        bench = f"{folder.parts[-4]}/{folder.parts[-2]}"
        runs[bench] += 1
        files = [path for path in folder.rglob("*") if path.is_file()]
        for log in (path for path in files if path.suffix == ".log"):
            for line in log.read_text(errors="replace").splitlines():
                for pattern in PATTERNS:
                    if match := pattern.search(line):
                        totals[bench] += float(match[1])
        if files:
            times = [path.stat().st_mtime for path in files]
            start, end = spans.get(bench, (min(times), max(times)))
            spans[bench] = (min(start, *times), max(end, *times))
    return totals, runs, spans


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals, runs, spans = bench_times(root)
    if not runs:
        print(f"no bench runs under {root}")
        return
    print(f"{'bench':32} {'runs':>5} {'CPU min':>8} {'wall min':>9}")
    for bench in sorted(runs):
        cpu = f"{totals[bench] / 60:8.1f}" if bench in totals else "     n/a"
        wall = f"{(spans[bench][1] - spans[bench][0]) / 60:9.1f}" if bench in spans else "      n/a"
        print(f"{bench:32} {runs[bench]:5d} {cpu} {wall}")
    if spans:
        first = min(start for start, _ in spans.values())
        last = max(end for _, end in spans.values())
        print(f"{'total':32} {sum(runs.values()):5d} {sum(totals.values()) / 60:8.1f} {(last - first) / 60:9.1f}")


if __name__ == "__main__":
    main()
