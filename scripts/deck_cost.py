#!/usr/bin/env python3
"""CPU of one ngspice deck, split into its phases by ngspice's own rusage report."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from glevo import MeasureError  # noqa: E402

PHASES = {
    "loading": "Netlist loading time",
    "expansion": "Subckt and Param expansion time",
    "parsing": "Netlist parsing time",
    "analysis": "Total analysis time (seconds)",
    "transient": "Transient analysis time",
}
COLUMNS = ("cpu", "loading", "expansion", "parsing", "operating_point", "transient")


def phases(text):
    """Seconds of each phase from a log that ends with ngspice's 'rusage all' report."""
    found = {}
    for name, label in PHASES.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{len(values)} lines of '{label}' in the report, not one")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise MeasureError(f"'{label}' reads {values[0]!r}") from error
    found["operating_point"] = found.pop("analysis") - found["transient"]
    if found["operating_point"] < 0:
        raise MeasureError("the transient took longer than the whole analysis")
    return found


def with_report(deck):
    """The deck with 'rusage all' after its last analysis."""
    lines = deck.splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise MeasureError(f"the deck has {len(ends)} .endc lines, not one")
    return "\n".join(lines[:ends[0]] + ["rusage all"] + lines[ends[0]:]) + "\n"


def run_once(folder):
    with open(os.path.join(folder, "cost.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(os.path.join(folder, "cost.log"), errors="replace") as log:
        text = log.read()
    if os.waitstatus_to_exitcode(status) != 0:
        raise MeasureError(f"ngspice failed in {folder}")
    result = phases(text)
    result["cpu"] = usage.ru_utime + usage.ru_stime
    return result


def prepare(deck_path, folder):
    """A copy of the deck in an emptied folder, with the report added."""
    try:
        with open(deck_path) as handle:
            deck = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {deck_path}: {error}") from error
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(with_report(deck))


def measure(decks, folder, repeats):
    """Each phase's seconds of every deck, the decks taken in turn so that the load falls on all alike."""
    folders = [os.path.join(folder, str(number)) for number in range(len(decks))]
    for deck, place in zip(decks, folders):
        prepare(deck, place)
    runs = [[] for _ in decks]
    for _ in range(repeats):
        for number, place in enumerate(folders):
            runs[number].append(run_once(place))
    return runs


def bench_deck(corner_folder, folder, samples, seed=1, scale=3.0):
    """One deck of the offset benches' scaled runs, as this code writes it, on the header and
    netlist that signoff left in a corner's folder of an offset bench."""
    from glevo import offset_bench

    header = os.path.join(corner_folder, "header.spice")
    netlist = os.path.join(corner_folder, "cells.spice")
    os.makedirs(folder, exist_ok=True)
    setting = offset_bench.with_sized_models(offset_bench.Setting(
        folder=folder, header=os.path.abspath(header), netlist=os.path.abspath(netlist),
        vdd=vdd_of(header), corner=os.path.basename(os.path.normpath(corner_folder))))
    schedule = [(offset_bench.LOW_TAP, offset_bench.THRESHOLD_MV), (offset_bench.LOW_TAP, -offset_bench.THRESHOLD_MV)]
    path = os.path.join(folder, f"bench_{samples}.sp")
    with open(path, "w") as handle:
        handle.write(offset_bench.deck_text(f"Offset deck of {samples} for its cost", setting, seed, scale, schedule,
                                            samples, True))
    return path


def vdd_of(header):
    try:
        with open(header) as handle:
            values = re.findall(r"^\.param vdd=(\S+)$", handle.read(), flags=re.MULTILINE)
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}") from error
    if len(values) != 1:
        raise MeasureError(f"{header} sets vdd {len(values)} times, not once")
    return float(values[0])


def table(label, runs):
    cells = []
    for column in COLUMNS:
        values = [run[column] for run in runs]
        cells.append(f"{statistics.median(values):.2f} ({min(values):.2f} to {max(values):.2f})")
    return f"| {label} | " + " | ".join(cells) + " |"


def main(argv):
    parser = argparse.ArgumentParser(prog="scripts/deck_cost.py",
                                     description="median and range of each phase's CPU seconds of decks")
    parser.add_argument("decks", nargs="*", help="decks as the benches wrote them")
    parser.add_argument("--from-run", metavar="FOLDER",
                        help="also write this code's deck on the header and netlist of an offset bench's corner folder")
    parser.add_argument("--samples", type=int, nargs="+", default=[8], help="comparators in each written deck")
    parser.add_argument("--repeats", type=int, default=5)
    parser.add_argument("--folder", default="deck_cost", help="scratch folder, emptied first")
    arguments = parser.parse_args(argv)
    if "SPICE_USERINIT_DIR" not in os.environ:
        print("deck_cost: set SPICE_USERINIT_DIR to the folder of signoff's .spiceinit", file=sys.stderr)
        return 2
    print("| Deck | " + " | ".join(COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    try:
        decks = list(arguments.decks)
        if arguments.from_run:
            decks += [bench_deck(arguments.from_run, os.path.join(arguments.folder, "written"), samples)
                      for samples in arguments.samples]
        if not decks:
            raise MeasureError("no deck given")
        for deck, runs in zip(decks, measure(decks, arguments.folder, arguments.repeats)):
            print(table(deck, runs))
    except MeasureError as error:
        print(f"deck_cost: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
