#!/usr/bin/env python3
"""Print the CPU time that the kernel has counted for the ngspice process that runs this script."""

import os
import sys


def stat_fields(pid, proc="/proc"):
    """Command name and the fields after it of /proc/PID/stat."""
    with open(os.path.join(proc, str(pid), "stat")) as handle:
        text = handle.read()
    if "(" not in text or ")" not in text:
        raise ValueError(f"{proc}/{pid}/stat is not a stat line")
    return text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()


def ngspice_seconds(start, proc="/proc", ticks=None):
    """User and system seconds of the nearest ngspice ancestor of process start."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")

    # The deck's shell line starts sh, and python3 may come through launcher scripts, so we climb
    # the parents until we reach ngspice.
    pid = start
    while pid > 1:
        name, fields = stat_fields(pid, proc)
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise LookupError(f"process {start} has no ngspice ancestor")


def main():
    try:
        seconds = ngspice_seconds(os.getppid())
    except (OSError, ValueError, IndexError, LookupError) as error:
        print(f"ngspice_cpu: error: {error}", file=sys.stderr)
        return 1
    # ngspice's progress line has no newline at its end
    print(f"\nngspice process CPU {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
