"""Figures of the whole-circuit benches from wave.txt and run.log in $SIGNOFF_DIR."""

import math
import os
import sys

import numpy as np

from glevo import MeasureError

LATENCY = 2
BITS = ("v(d3)", "v(d2)", "v(d1)", "v(d0)")
LSB = 0.0375
VREFN = 0.9
SNDR_CODES = 64
SNDR_CONVERSIONS = 72
SIGNAL_BIN = 31
WAKE_CODE = 7
WAKE_LIMIT = 100e-9
# the wake-up budget gives the ladder 25 ns to come within 1 LSB
LADDER_SETTLE = 25e-9
TAPS = 15
FALLBACK_TEXT = "Transient op started"


# reading

def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} has no header line")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks column(s) {', '.join(missing)}; it has {' '.join(header)}")

    rows = []
    for number, line in enumerate(body.splitlines(), start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} row(s) of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}


def read_wave(path, columns):
    """Columns of a transient's wrdata file, whose time must increase."""
    if "time" not in columns:
        raise MeasureError(f"a wave read from {path} needs its time column")
    wave = read_table(path, columns)
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return wave


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD={text!r} is not a number") from error
    if not 0.5 < value < 3.0:
        raise MeasureError(f"SIGNOFF_VDD={value} V is not a supply of this kit")
    return value


# edges and codes

def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(wave, name, times):
    return np.interp(times, wave["time"], wave[name])


def codes_at(wave, times, vdd):
    code = np.zeros(len(times), dtype=int)
    for name in BITS:
        code = 2 * code + (value_at(wave, name, times) > vdd / 2).astype(int)
    return code


def clock_edges(wave, vdd):
    edges = crossings(wave["time"], wave["v(clk)"], vdd / 2)
    if len(edges) == 0:
        raise MeasureError("v(clk) never rises through vdd/2")
    return edges


def time_average(wave, name, start, stop):
    """Time-weighted mean of a column over [start, stop] on non-uniform timepoints."""
    time = wave["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"average over {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave[name])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


# sndr

def sndr_db(codes, signal_bin=SIGNAL_BIN):
    """SNDR of one coherent record, every bin but DC and the signal counted as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    count = len(codes)
    signal_bins = {signal_bin % count, (-signal_bin) % count}
    signal = sum(spectrum[k] for k in signal_bins)
    noise = sum(spectrum[k] for k in range(1, count) if k not in signal_bins)
    if signal <= 0:
        raise MeasureError("no power in the signal bin")
    if noise <= 0:
        raise MeasureError("no noise power at all, so the record cannot be a converter's")
    return 10.0 * math.log10(signal / noise)


def measure_sndr(wave, vdd, with_power):
    edges = clock_edges(wave, vdd)
    if len(edges) < SNDR_CONVERSIONS:
        raise MeasureError(f"{len(edges)} rising clk edges, {SNDR_CONVERSIONS} conversions are needed")
    reads = edges[-SNDR_CODES:]
    figures = {"sndr_db": sndr_db(codes_at(wave, reads, vdd))}
    if with_power:
        first = len(edges) - SNDR_CODES - LATENCY
        start, stop = edges[first], edges[first + SNDR_CODES]
        figures["power_mw"] = 1e3 * time_average(wave, "psupply", start, stop)
    return figures


# ramp

def transition_levels(levels, codes, count=16):
    """Transition levels T(1)..T(count - 1) of a static ramp.

    T(k) lies between the m-th and (m + 1)-th input level in ascending order, where m
    is the number of samples that read a code below k. For a monotonic record this is
    the midpoint of the step where the code first reaches k, and for a noisy or
    non-monotonic one it is the code-density (histogram) transition.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    order = np.sort(levels)
    transitions = []
    for k in range(1, count):
        below = int(np.sum(codes < k))
        if below == 0 or below == len(codes):
            raise MeasureError(
                f"transition to code {k} lies outside the ramp "
                f"({below} of {len(codes)} samples read below {k})")
        transitions.append(0.5 * (order[below - 1] + order[below]))
    return np.array(transitions)


def linearity(transitions):
    """DNL of codes 1..14 and INL of codes 1..15, in LSB, against the line through T1 and T15."""
    count = len(transitions)
    lsb = (transitions[-1] - transitions[0]) / (count - 1)
    if lsb <= 0:
        raise MeasureError("T15 does not lie above T1")
    dnl = np.diff(transitions) / lsb - 1.0
    inl = (transitions - (transitions[0] + lsb * np.arange(count))) / lsb
    return dnl, inl


# wake

def measure_wake(wave, vdd):
    enables = crossings(wave["time"], wave["v(en)"], vdd / 2)
    if len(enables) == 0:
        raise MeasureError("v(en) never rises through vdd/2")
    enable = enables[-1]
    check_discharged(wave, tap_names("xadc."), enable)
    edges = clock_edges(wave, vdd)
    reads = edges[edges > enable]
    if len(reads) == 0:
        raise MeasureError("no code is read after en rises")
    codes = codes_at(wave, reads, vdd)
    good = np.abs(codes - WAKE_CODE) <= 1
    notes = ["codes after en: " + " ".join(str(code) for code in codes)]

    # A converter that never settles reads as the record's span after en, a lower bound. That
    # only fails the limit if the record runs past it, so a shorter record is refused.
    if not good[-1]:
        span = wave["time"][-1] - enable
        if span <= WAKE_LIMIT:
            raise MeasureError(f"the last code read is {codes[-1]}, not within 1 LSB of {WAKE_CODE}, and the "
                               f"record ends {span * 1e9:.1f} ns after en, within the {WAKE_LIMIT * 1e9:g} ns limit")
        notes.append(f"no code within 1 LSB of {WAKE_CODE} by the end of the record (last {codes[-1]}), "
                     f"so wake_ns is the record's span after en, a lower bound")
        return {"wake_ns": 1e9 * span}, notes

    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    return {"wake_ns": 1e9 * (reads[first] - enable)}, notes


# operating point and powerdown

def check_operating_point(log_path):
    try:
        with open(log_path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {log_path}: {error}") from error
    if not text.strip():
        raise MeasureError(f"{log_path} is empty")
    if FALLBACK_TEXT in text:
        raise MeasureError(f"{log_path}: the operating point fell back to a transient one ('{FALLBACK_TEXT}')")


def measure_powerdown(wave, vdd, periods=25, wait=100e-9):
    falls = crossings(wave["time"], wave["v(en)"], vdd / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError("v(en) never falls through vdd/2")
    edges = clock_edges(wave, vdd)
    after = np.nonzero(edges >= falls[-1] + wait)[0]
    if len(after) < periods + 1:
        raise MeasureError(
            f"{len(after)} rising clk edges from {wait * 1e9:g} ns after en falls, {periods + 1} are needed")
    start, stop = edges[after[0]], edges[after[0] + periods]
    return {"iavdd_ua": 1e6 * time_average(wave, "iavdd", start, stop)}


# ladder wake

def tap_names(prefix):
    return [f"v({prefix}r{k})" for k in range(1, TAPS + 1)]


def check_discharged(wave, names, enable):
    """Refuse a record whose ladder was not discharged when en rose, since it would show no wake-up."""
    start = np.array([value_at(wave, name, enable) for name in names])
    if np.max(np.abs(start - VREFN)) > LSB:
        k = int(np.argmax(np.abs(start - VREFN)))
        raise MeasureError(f"tap {k + 1} is at {start[k]:.4f} V when en rises, not within 1 LSB of vrefn, "
                           f"so the ladder was not powered down")


def measure_ladder_wake(wave, vdd, settle=LADDER_SETTLE):
    """Largest tap error against the ideal ladder, settle after en rises from a discharged ladder."""
    rises = crossings(wave["time"], wave["v(en)"], vdd / 2)
    if len(rises) == 0 or wave["v(en)"][-1] < vdd / 2:
        raise MeasureError("v(en) does not rise through vdd/2 and stay high")
    enable = rises[-1]
    read = enable + settle
    if read > wave["time"][-1]:
        raise MeasureError(f"the record ends {(wave['time'][-1] - enable) * 1e9:.2f} ns after en rises, "
                           f"before the tap error is read at {settle * 1e9:g} ns")

    names = tap_names("")
    check_discharged(wave, names, enable)

    ideal = VREFN + LSB * np.arange(1, TAPS + 1)
    error = np.array([value_at(wave, name, read) for name in names]) - ideal
    worst = int(np.argmax(np.abs(error)))
    notes = [f"tap error {settle * 1e9:g} ns after en, mV, taps 1..{TAPS}: "
             + " ".join(f"{1e3 * value:+.2f}" for value in error),
             f"worst tap {worst + 1}"]
    return {"tap_error_mv": 1e3 * float(abs(error[worst]))}, notes


# power-up

def ideal_codes(volts):
    """Codes of an ideal quantiser with its thresholds on the ladder taps."""
    return np.clip(np.floor((np.asarray(volts) - VREFN) / LSB), 0, 15).astype(int)


def measure_powerup(wave, vdd):
    """Conversions from power-up until every code stays within 1 LSB of the ideal one."""
    supplied = crossings(wave["time"], wave["v(avdd)"], 0.9 * vdd)
    if len(supplied) == 0:
        raise MeasureError("v(avdd) never reaches 90% of the supply")
    edges = clock_edges(wave, vdd)
    if len(edges) <= LATENCY + 1:
        raise MeasureError(f"{len(edges)} rising clk edges hold no conversion")

    # The read at edge n + LATENCY carries the sample taken at edge n. The input is read at the
    # clk edge, and the slow sine moves under 0.4 LSB in the sampling delay.
    codes = codes_at(wave, edges[LATENCY:], vdd)
    ideal = ideal_codes(value_at(wave, "v(vsrc)", edges[:-LATENCY]))
    good = np.abs(codes - ideal) <= 1
    if not good[-1]:
        raise MeasureError(f"the last code is {codes[-1]} against {ideal[-1]}, so the converter never settled")
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0

    notes = ["codes: " + " ".join(str(code) for code in codes), "ideal: " + " ".join(str(code) for code in ideal)]
    figures = {"first_good_ns": 1e9 * (edges[first] - supplied[0]), "missed_conversions": float(len(bad)),
               "boost_first_v": float(value_at(wave, "boost", edges[:1])[0])}
    return figures, notes


# command

BENCHES = {
    "sndr": ("v(clk)",) + BITS + ("psupply",),
    "sndr_400": ("v(clk)",) + BITS,
    "wake": ("v(clk)",) + BITS + ("v(en)",) + tuple(tap_names("xadc.")),
    "powerdown": ("v(clk)",) + BITS + ("v(en)", "iavdd"),
    "powerup": ("v(clk)",) + BITS + ("v(en)", "v(vsrc)", "v(avdd)", "boost"),
    "ladder_wake": ("v(en)",) + tuple(tap_names("")),
}

# Each of these starts its record from the operating point, with en high or low, so a transient
# fallback would leave latches and taps in an unknown state that the record could still read.
OPERATING_POINT_BENCHES = ("sndr", "sndr_400", "wake", "powerdown", "ladder_wake")


def measure(bench, folder, vdd):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r}; known: {', '.join(BENCHES)}")
    wave = read_wave(os.path.join(folder, "wave.txt"), ("time",) + BENCHES[bench])
    notes = []
    if bench in OPERATING_POINT_BENCHES:
        check_operating_point(os.path.join(folder, "run.log"))
    if bench == "sndr":
        figures = measure_sndr(wave, vdd, with_power=True)
    elif bench == "sndr_400":
        figures = measure_sndr(wave, vdd, with_power=False)
    elif bench == "wake":
        figures, notes = measure_wake(wave, vdd)
    elif bench == "powerup":
        figures, notes = measure_powerup(wave, vdd)
    elif bench == "ladder_wake":
        figures, notes = measure_ladder_wake(wave, vdd)
    else:
        figures = measure_powerdown(wave, vdd)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures, notes


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m glevo.post BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder is None:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures, notes = measure(argv[0], folder, supply_voltage())
    except MeasureError as error:
        print(f"glevo.post {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
