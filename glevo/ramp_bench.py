"""Static ramp of the whole converter in two passes, a coarse staircase and fine windows where its code moved."""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glevo import MeasureError, offset_bench, post

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
CLOCK_DELAY = 1e-9
EDGE = 100e-12
START = 0.92
FINE = post.LSB / 16
COARSE = 4
COARSE_LEVELS = 61
TOP = COARSE * (COARSE_LEVELS - 1)
# En is high from the operating point on, and the first level of a pass is held for this many
# sampling edges, which flush the latches, the encoder's flops and the boost capacitor.
FLUSH_EDGES = 6
COMPARATORS = 15
PREAMP_TOLERANCE = 1e-6
LEVEL_TOLERANCE = 1e-6
# Fine levels converted below each window after the jump into it. The jump kicks every ladder tap
# by about 2% of its size, and the taps take about 1.5 periods to recover, so with one level a
# transition could read one fine step high. Three levels give the window the taps of a slow ramp.
SETTLE = 3
BITS = ("d3", "d2", "d1", "d0")
SAVED = ("clk",) + BITS + ("vsrc", "en")


@dataclass
class Setting:
    folder: str
    header: str
    netlist: str
    vdd: float
    dvdd: float
    seed: str


def setting_from_environment():
    """The offset benches' setting, with the digital supply and the sample's seed."""
    common = offset_bench.setting_from_environment()
    text = os.environ.get("SIGNOFF_DVDD")
    if not text:
        raise MeasureError("SIGNOFF_DVDD not set")
    try:
        dvdd = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_DVDD={text!r} is not a number") from error
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise MeasureError(f"SIGNOFF_SEED={seed!r} is not a seed")
    return Setting(folder=common.folder, header=common.header, netlist=common.netlist, vdd=common.vdd, dvdd=dvdd,
                   seed=seed)


# levels are counted in fine steps from START

def volts(index):
    return START + index * FINE


def pass_periods(count):
    return FLUSH_EDGES + count + post.LATENCY


def staircase(indices):
    """PWL points holding START over the flushing conversions, then one level a conversion."""
    points = [f"0 {START:.7f}"]
    previous = START
    for number, index in enumerate(indices):
        level = volts(index)
        if abs(level - previous) > 1e-9:
            # each new level starts at the falling clk edge, in the middle of its track phase
            change = CLOCK_DELAY + (FLUSH_EDGES + number - 1) * PERIOD + PERIOD / 2
            points.append(f"{change * 1e9:.4f}n {previous:.7f} {(change + EDGE) * 1e9:.4f}n {level:.7f}")
            previous = level
    return points


def preamp_nodes():
    return [f"xadc.xcomparator{k}.{side}" for k in range(1, COMPARATORS + 1) for side in ("pre_p", "pre_n")]


def encoder_text():
    path = ROOT / "build" / "ramp" / "glevo_encoder_cosim.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error}); run make build") from error
    return text.replace("$ROOT", str(ROOT))


def deck_text(setting, label, indices):
    periods = pass_periods(len(indices))
    saves = [f"v({name})" for name in SAVED + tuple(preamp_nodes())]
    lines = [f"Glevo static ramp, {label} pass of {len(indices)} levels"]
    if setting.seed:
        lines.append(f".option seed={setting.seed}")
    lines.append(f".include {setting.header}")
    if setting.seed:
        lines.append(".param mc_mm_switch=1")
    lines += [
        f".include {setting.netlist}",
        f".include {ROOT / 'cells' / 'glevo_adc.spice'}",
        ".include encoder.spice",
        f".include {ROOT / 'benches' / 'harness.sp'}",
        f".param vdd={setting.vdd:g}",
        f".param dvdd={setting.dvdd:g}",
        "",
        f".param period={PERIOD * 1e9:g}n",
        f".param stop={(CLOCK_DELAY + periods * PERIOD) * 1e9:g}n",
        "ven en 0 {dvdd}",
        "vsource vsrc 0 pwl(",
    ]
    lines += [f"+ {point}" for point in staircase(indices)]
    lines += ["+ )", ""]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [
        ".tran 50p {stop}",
        "",
        ".control",
        "set num_threads=1",
        # XSPICE lowers trtol from 7 to 1 in a deck with a bridge, which doubles the timepoints
        "set xtrtol=7",
        "set filetype=binary",
        "run",
        "write wave.raw " + " ".join(saves),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# one pass

@dataclass
class Pass:
    label: str
    indices: list
    codes: np.ndarray
    preamps: np.ndarray
    cpu: float


def read_pass(label, vectors, indices, vdd):
    """Codes of a pass's levels, after checking that en is high throughout and vsrc is the planned staircase."""
    missing = [name for name in SAVED + tuple(preamp_nodes()) if name not in vectors]
    if missing:
        raise MeasureError(f"{label} pass: the record lacks {', '.join(missing[:4])}")
    wave = {"time": vectors["time"]}
    wave.update({f"v({name})": vectors[name] for name in SAVED})

    # The staircase is sampled from an awake operating point, so en is high from time zero.
    if not np.all(wave["v(en)"] > vdd / 2):
        raise MeasureError(f"{label} pass: en is not high from the operating point on")
    edges = post.clock_edges(wave, vdd)
    needed = pass_periods(len(indices))
    if len(edges) < needed:
        raise MeasureError(f"{label} pass: {len(edges)} rising clk edges, {needed} are needed")
    samples = edges[FLUSH_EDGES:FLUSH_EDGES + len(indices)]
    levels = post.value_at(wave, "v(vsrc)", samples)
    planned = volts(np.asarray(indices))
    wrong = np.nonzero(np.abs(levels - planned) > LEVEL_TOLERANCE)[0]
    if len(wrong):
        raise MeasureError(f"{label} pass: conversion {wrong[0]} samples {levels[wrong[0]]:.6f} V "
                           f"where {planned[wrong[0]]:.6f} V was planned")
    codes = post.codes_at(wave, edges[FLUSH_EDGES + post.LATENCY:needed], vdd)
    preamps = np.array([vectors[name][0] for name in preamp_nodes()])
    return codes, preamps


def check_same_start(first, other):
    """Refuse a pass whose preamps did not start where the coarse pass's did, so its mismatch may differ."""
    difference = np.abs(other.preamps - first.preamps)
    worst = int(np.argmax(difference))
    if difference[worst] > PREAMP_TOLERANCE:
        raise MeasureError(
            f"the {other.label} pass starts with {preamp_nodes()[worst]} {1e6 * difference[worst]:.3f} uV away "
            f"from the {first.label} pass's, so the passes do not share their operating point and mismatch")


def run_pass(setting, label, indices, simulate):
    folder = os.path.join(setting.folder, label)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "encoder.spice"), "w") as handle:
        handle.write(encoder_text())
    vectors, fallback, cpu = simulate(folder, deck_text(setting, label, indices), pass_periods(len(indices)))
    if fallback:
        raise MeasureError(f"{label} pass: the operating point fell back to a transient one "
                           f"('{post.FALLBACK_TEXT}' in {folder}/run.log)")
    codes, preamps = read_pass(label, vectors, indices, setting.vdd)
    return Pass(label, list(indices), codes, preamps, cpu)


# windows

def changed_intervals(coarse_codes):
    codes = np.asarray(coarse_codes)
    return [int(j) for j in np.nonzero(codes[1:] != codes[:-1])[0]]


def merge(intervals):
    """Runs of adjacent coarse intervals, as (first, last), so a sparkle widens its window."""
    windows = []
    for interval in sorted(set(intervals)):
        if windows and interval <= windows[-1][1] + 1:
            windows[-1] = (windows[-1][0], max(windows[-1][1], interval))
        else:
            windows.append((interval, interval))
    return windows


def window_indices(window):
    """Fine levels of a window: SETTLE levels below it, its lower coarse level and every level above up to the next coarse one."""
    first, last = window
    low = COARSE * first - SETTLE if first > 0 else 0
    return list(range(low, COARSE * last + COARSE))


def pass_indices(windows):
    return [index for window in windows for index in window_indices(window)]


def record(coarse_codes, reads):
    """Code of every level of the 1/16 LSB staircase, from the fine reads where a window visited it.

    Levels no window visited lie in coarse intervals whose ends read alike, and take that code.
    """
    codes = np.empty(TOP + 1, dtype=int)
    for index in range(TOP + 1):
        if index in reads:
            codes[index] = reads[index]
            continue
        interval = index // COARSE
        if index % COARSE and coarse_codes[interval] != coarse_codes[interval + 1]:
            raise MeasureError(f"level {volts(index):.6f} V lies in a coarse interval whose code changed "
                               f"but no window visited it")
        codes[index] = coarse_codes[interval]
    return codes


def low_edges(windows, coarse_codes, reads):
    """Windows whose lowest level reads another code than the level one fine step below it."""
    codes = record(coarse_codes, reads)
    return [window for window in windows if window[0] > 0
            and codes[window_indices(window)[0]] != codes[window_indices(window)[0] - 1]]


def rereads(coarse_codes, reads):
    notes = []
    for interval, code in enumerate(coarse_codes):
        index = COARSE * interval
        if index in reads and reads[index] != code:
            notes.append(f"re-read at {volts(index):.6f} V: coarse {code}, fine {reads[index]}")
    return notes


def linearity_of(codes):
    """Transitions, DNL and INL of a staircase record at 1/16 LSB."""
    levels = volts(np.arange(len(codes)))
    transitions = post.transition_levels(levels, codes)
    dnl, inl = post.linearity(transitions)
    return transitions, dnl, inl


# bench

def describe(windows):
    return " ".join(f"{volts(window_indices(window)[0]):.4f}-{volts(window_indices(window)[-1]):.4f}"
                    for window in windows)


def ramp(setting, simulate=None):
    """Figures and notes of one sample's ramp, and its record of codes by level."""
    simulate = simulate or offset_bench.simulate
    coarse_indices = [COARSE * j for j in range(COARSE_LEVELS)]
    coarse = run_pass(setting, "coarse", coarse_indices, simulate)
    notes = ["coarse codes: " + " ".join(str(code) for code in coarse.codes)]
    windows = merge(changed_intervals(coarse.codes))
    if not windows:
        raise MeasureError("the coarse pass reads one code over the whole ramp")

    fine = run_pass(setting, "fine", pass_indices(windows), simulate)
    check_same_start(coarse, fine)
    passes = [coarse, fine]
    reads = dict(zip(fine.indices, fine.codes.tolist()))
    notes += rereads(coarse.codes, reads)
    notes.append(f"windows (V): {describe(windows)}")

    # A window whose lowest level already reads another code than the level below it may have a
    # transition below it. It is widened one coarse step down and run again whole in a further
    # deck from the same operating point, whose codes replace the window's.
    while True:
        low = low_edges(windows, coarse.codes, reads)
        if not low:
            break
        widened = [(first - 1, last) for first, last in low]
        extension = run_pass(setting, f"extension{len(passes) - 1}", pass_indices(widened), simulate)
        check_same_start(coarse, extension)
        passes.append(extension)
        notes.append(f"{extension.label}: lowest level read another code than the level below in "
                     f"{describe(low)}, run again as {describe(widened)}")
        for index, code in zip(extension.indices, extension.codes.tolist()):
            if index in reads and reads[index] != code:
                notes.append(f"{extension.label} re-read at {volts(index):.6f} V: {reads[index]}, now {code}")
            reads[index] = code
        windows = merge([interval for first, last in windows for interval in range(first, last + 1)]
                        + [interval for first, last in widened for interval in range(first, last + 1)])

    codes = record(coarse.codes, reads)
    transitions, dnl, inl = linearity_of(codes)
    periods = [pass_periods(len(one.indices)) for one in passes]
    notes.append("periods: " + ", ".join(f"{one.label} {count}" for one, count in zip(passes, periods))
                 + f"; total {sum(periods)}")
    notes.append("ngspice CPU seconds: " + ", ".join(f"{one.label} {one.cpu:.0f}" for one in passes)
                 + f"; total {sum(one.cpu for one in passes):.0f}")
    notes.append("transitions (V): " + " ".join(f"{level:.6f}" for level in transitions))
    missing = [k for k in range(1, 15) if dnl[k - 1] <= -1.0 + 1e-9]
    if missing:
        notes.append(f"missing codes: {' '.join(str(k) for k in missing)}")
    notes.append("dnl by code 1..14: " + " ".join(f"{value:+.3f}" for value in dnl))
    figures = {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl)))}
    return figures, notes, codes, reads


def write_record(path, codes, reads):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level_v", "code", "read"])
        for index, code in enumerate(codes):
            writer.writerow([f"{volts(index):.7f}", int(code), "fine" if index in reads else "coarse"])


def read_record(path):
    """Codes by level of a ramp's record.csv, the whole 1/16 LSB staircase."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(rows) != TOP + 1:
        raise MeasureError(f"{path} holds {len(rows)} levels, {TOP + 1} expected")
    try:
        levels = np.array([float(row["level_v"]) for row in rows])
        codes = np.array([int(row["code"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if np.max(np.abs(levels - volts(np.arange(TOP + 1)))) > LEVEL_TOLERANCE:
        raise MeasureError(f"{path} is not the 1/16 LSB staircase from {START} V")
    return codes


def main(argv):
    if argv:
        print("usage: python3 -m glevo.ramp_bench", file=sys.stderr)
        return 2
    try:
        setting = setting_from_environment()
        figures, notes, codes, reads = ramp(setting)
        write_record(os.path.join(setting.folder, "record.csv"), codes, reads)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"glevo.ramp_bench: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
