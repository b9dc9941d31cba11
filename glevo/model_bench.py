"""Model command bench: the model's parameters from block simulations, then its SNDR."""

import math
import os
import queue
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from glevo import MeasureError, model_sim, offset_bench, post, sss

PERIOD = offset_bench.PERIOD
CLOCK_DELAY = 1e-9
EDGE = offset_bench.EDGE
LSB = post.LSB
VREFN = post.VREFN
VREFP = VREFN + 16 * LSB
CENTRE = 1.2
TAPS = [VREFN + LSB * k for k in range(1, 16)]

# The input moves 2.1 ns after each clk rising edge, after the held value has been read and
# before track starts at every corner, so the next track phase settles the whole step. At
# slow_cold latch rises 7 ps after the move starts, and the sampler passes about 1e-3 of the move
# to vhold in hold.
INPUT_MOVE = 2.1e-9
INPUT_RAMP = 50e-12
# held value and preamp outputs are read just ahead of the latch edge
READ_LEAD = 30e-12
# the main switch's gate this far above vhold marks the sampling instant, as in the block bench
CLOSING = 0.4
LEAD_CYCLES = 2

# Transfer levels are the ends of the range and the midpoints between taps. They are first
# climbed in order, each held two periods, for the static transfer. Then they are visited once
# each in mirror pairs about 1.2 V (0.9, 1.5, 0.91875, 1.48125 and so on), so that each is
# reached by a step to the far side as a sine near Nyquist takes them, for the track time.
TRANSFER_LEVELS = [VREFN] + [VREFN + LSB * (k + 0.5) for k in range(16)] + [VREFP]
MIRROR_ORDER = [level for pair in zip(TRANSFER_LEVELS[:9], TRANSFER_LEVELS[::-1][:9]) for level in pair]
TRANSFER_REPEAT = 2
# steps below this leave too small a residual to time
TRACK_STEP = 0.15

# Refining rounds place levels evenly over each comparator's search window, four in the first
# round and three after. The decision sits up to 2 mV off the preamp's zero, so the first window
# spans 4 mV either side of it.
SEARCH_WINDOW = 4e-3
ROUND_LEVELS = [4, 3, 3, 3]
BRACKET_LIMIT = 0.6e-3
# A decision leans on the ones before by up to 0.8 mV at slow_cold, so the highest 0 and the lowest 1
# may cross by this much, and the threshold is then the middle of the band.
CROSSING_LIMIT = 1e-3

# Offset run: the offset benches' pilot ramps at both end taps, on seeds no other bench draws.
# Only the model's drawn offsets use the sigma, and 24 samples read it within about 14%.
OFFSET_SAMPLES = 24
OFFSET_SEED = 9000

# wake-up: en rises just after the third rising clk edge, as the wake bench raises it after an edge
WAKE_ENABLE = CLOCK_DELAY + 2 * PERIOD + 0.25e-9
WAKE_AFTER = 130e-9
WAKE_LEVEL = 1.181

# encoder inputs on each t, a few hd gate inputs
ENCODER_LOAD = "10f"

PARAMETER_NAMES = (
    ["corner", "hold_c0", "hold_c1", "hold_c2", "hold_c3", "tau_ns", "tau_slope_ns_per_v",
     "sample_delay_ns", "track_delay_ns", "decision_ns", "latch_delay_ns"]
    + [f"threshold_{k}" for k in range(1, 16)]
    + ["offset_sigma_v", "wake_ns"])


# converter core

def core_text(path):
    """glevo_adc without its encoder, as glevo_core, with the encoder's inputs as loads on t."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt glevo_adc ")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise MeasureError(f"{path} holds no single glevo_adc subcircuit")

    body, encoders, comparators = [], 0, 0
    for line in lines[starts[0] + 1:ends[-1]]:
        words = line.split()
        if words and words[0].lower() == "xencoder":
            encoders += 1
            continue
        if words and words[-1] == "glevo_comparator":
            comparators += 1
        body.append(" ".join({"dvss": "avss", "dvdd": "avdd"}.get(word, word) for word in words))
    if encoders != 1 or comparators != 15:
        raise MeasureError(f"{path}: {encoders} encoder(s) and {comparators} comparators, expected 1 and 15")

    text = [".subckt glevo_core avdd avss vin vrefp vrefn ibias clk en"] + body
    text += ["* encoder inputs"] + [f"cencoder{k} t{k} avss {ENCODER_LOAD}" for k in range(1, 16)]
    return "\n".join(text + [".ends glevo_core"])


def harness_lines():
    return [
        "* supplies, ladder ends through their package resistance, bias current",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
        "vrefp_source vrefp_pad 0 1.5",
        "rrefp vrefp_pad vrefp 2",
        "vrefn_source vrefn_pad 0 0.9",
        "rrefn vrefn_pad vrefn 2",
        "vbench vbench 0 1.8",
        "ibench vbench ibias 20u",
        "",
        "* clock and input through 50 ohm",
        f"vclock clock_source 0 pulse(0 {{dvdd}} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        "rclock clock_source clk 50",
        "rsource vsrc vin 50",
    ]


def staircase(levels):
    """PWL of one level a cycle, each taken INPUT_MOVE after the clk edge of the cycle before."""
    points = [f"0 {levels[0]:.7f}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            move = CLOCK_DELAY + (cycle - 1) * PERIOD + INPUT_MOVE
            points.append(f"{move:.5e} {levels[cycle - 1]:.7f} {move + INPUT_RAMP:.5e} {levels[cycle]:.7f}")
    return " ".join(points)


def staircase_deck(title, header, netlist, core, levels):
    """Deck of the converter core clocked through levels, one a cycle, up to the clk edge after the last."""
    stop = CLOCK_DELAY + len(levels) * PERIOD + 0.2e-9
    saves = ["v(clk)", "v(xcore.vhold)", "v(xcore.latch)", "v(xcore.xsampler.gate)"]
    saves += [f"v(xcore.t{k})" for k in range(1, 16)]
    saves += [f"v(xcore.xcomparator{k}.{side})" for k in range(1, 16) for side in ("pre_p", "pre_n")]
    lines = [title, f".include {header}", f".include {netlist}", "", core, ""]
    lines += harness_lines()
    lines += ["", "* en held high, input one level a cycle",
              "ven en 0 {dvdd}",
              f"vsource vsrc 0 pwl({staircase(levels + [levels[-1]])})",
              "xcore avdd 0 vin vrefp vrefn ibias clk en glevo_core", ""]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary",
              f"tran 10p {stop:.5e} 0 20p", "write wave.raw", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(title, header, netlist, root, cells):
    """Whole converter from the power-down operating point, woken just after a clk edge."""
    stop = WAKE_ENABLE + WAKE_AFTER
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.path.join(root, 'cells', 'glevo_adc.spice')}",
             f".include {os.path.join(root, 'build', 'encoder', 'glevo_encoder.spice')}",
             f".include {cells}", ""]
    lines += harness_lines()
    lines += ["cload3 d3 0 10f", "cload2 d2 0 10f", "cload1 d1 0 10f", "cload0 d0 0 10f", "",
              "* input at code 7, en low from the operating point",
              f"vsource vsrc 0 {WAKE_LEVEL}",
              f"ven en 0 pwl(0 0 {WAKE_ENABLE:.5e} 0 {WAKE_ENABLE + EDGE:.5e} {{dvdd}})",
              "xadc avdd 0 dvdd 0 vin vrefp vrefn ibias clk en d3 d2 d1 d0 glevo_adc", "",
              ".save v(clk) v(d3) v(d2) v(d1) v(d0) v(en)",
              ".save " + " ".join(f"v(xadc.r{k})" for k in range(1, 16)),
              ".control", "set num_threads=1", "set filetype=binary",
              f"tran 50p {stop:.5e}", "write wave.raw", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# reading the staircase runs

def crossings(time, values, level, rising):
    """Times where values cross level in one direction, by linear interpolation."""
    return post.crossings(np.asarray(time, dtype=float), np.asarray(values, dtype=float), level, rising)


def first_after(times, start, limit=PERIOD):
    """First of times after start and within limit of it."""
    later = times[(times > start) & (times <= start + limit)]
    if len(later) == 0:
        raise MeasureError(f"no edge within {limit * 1e9:g} ns after {start * 1e9:.3f} ns")
    return float(later[0])


def cycle_timing(vectors, cycles, vdd):
    """Clock edges, latch rise, sampling instant and track start of each cycle.

    Track starts where the main switch's gate rises CLOSING above vhold, the mirror of the
    sampling instant, about 0.3 ns after trk and trkb have switched.
    """
    time = vectors["time"]
    threshold = vdd / 2
    clock = crossings(time, vectors["clk"], threshold, True)
    clock_falls = crossings(time, vectors["clk"], threshold, False)
    if len(clock) < cycles + 1:
        raise MeasureError(f"clk rose {len(clock)} times, {cycles + 1} are needed")
    latch = crossings(time, vectors["xcore.latch"], threshold, True)
    gate = vectors["xcore.xsampler.gate"] - vectors["xcore.vhold"]
    closing = crossings(time, gate, CLOSING, False)
    opening = crossings(time, gate, CLOSING, True)

    rows = []
    for cycle in range(cycles):
        edge = clock[cycle]
        try:
            fall = first_after(clock_falls, edge)
            row = {"clock": edge, "clock_fall": fall, "latch": first_after(latch, edge),
                   "instant": first_after(closing, edge), "track": first_after(opening, fall),
                   "next_clock": clock[cycle + 1]}
        except MeasureError:
            # the run-in starts from the operating point, where the sampler may not switch at once
            if cycle >= LEAD_CYCLES:
                raise
            row = {name: math.nan for name in ("clock_fall", "latch", "instant", "track")}
            row.update(clock=edge, next_clock=clock[cycle + 1])
        if cycle >= LEAD_CYCLES and not row["instant"] < row["latch"] < row["track"] < row["next_clock"]:
            raise MeasureError(f"cycle at {edge * 1e9:.2f} ns: instant, latch rise and track start are out of order")
        rows.append(row)
    return rows


def sample_cycles(vectors, rows, vdd):
    """Held value, decisions and preamp outputs of each cycle.

    The held value and preamp outputs are read READ_LEAD ahead of the latch edge, and the
    decision at the next clk edge, while the SR latch holds it.
    """
    time = vectors["time"]
    reads = np.array([row["latch"] for row in rows]) - READ_LEAD
    ends = np.array([row["next_clock"] for row in rows])
    held = np.interp(reads, time, vectors["xcore.vhold"])
    decided = np.zeros((15, len(rows)), dtype=int)
    preamp = np.zeros((15, len(rows)))
    for k in range(1, 16):
        for name in (f"xcore.t{k}", f"xcore.xcomparator{k}.pre_p", f"xcore.xcomparator{k}.pre_n"):
            if name not in vectors:
                raise MeasureError(f"vector {name} missing from the run")
        decided[k - 1] = np.interp(ends, time, vectors[f"xcore.t{k}"]) > vdd / 2
        preamp[k - 1] = (np.interp(reads, time, vectors[f"xcore.xcomparator{k}.pre_p"])
                         - np.interp(reads, time, vectors[f"xcore.xcomparator{k}.pre_n"]))
    return held, decided, preamp


# track-and-hold

def fit_transfer(vtrack, held):
    """Cubic of held against vtrack about 1.2 V, lowest order first; it must rise over the range."""
    x = np.asarray(vtrack, dtype=float) - CENTRE
    y = np.asarray(held, dtype=float) - CENTRE
    if x.shape != y.shape or x.ndim != 1 or len(x) < 6:
        raise MeasureError(f"{x.size} transfer points, at least 6 equal pairs are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a transfer point is not finite")
    coefficients = np.polyfit(x, y, 3)[::-1]
    grid = np.linspace(x.min(), x.max(), 601)
    slope = coefficients[1] + 2 * coefficients[2] * grid + 3 * coefficients[3] * grid ** 2
    if np.min(slope) <= 0:
        worst = grid[np.argmin(slope)] + CENTRE
        raise MeasureError(f"the fitted transfer is not monotonic: slope {np.min(slope):.3g} at {worst:.3f} V")
    residual = y - np.polyval(coefficients[::-1], x)
    return [float(value) for value in coefficients], float(np.max(np.abs(residual)))


def transfer(coefficients, vtrack):
    x = np.asarray(vtrack, dtype=float) - CENTRE
    return CENTRE + np.polyval(np.asarray(coefficients)[::-1], x)


def inverse_transfer(coefficients, held, iterations=30):
    """vtrack that holds held, by Newton steps from the straight line."""
    c0, c1, c2, c3 = coefficients
    target = np.asarray(held, dtype=float) - CENTRE
    x = (target - c0) / c1
    for _ in range(iterations):
        x = x - (c0 + c1 * x + c2 * x ** 2 + c3 * x ** 3 - target) / (c1 + 2 * c2 * x + 3 * c3 * x ** 2)
    return CENTRE + x


def residual_time_constant(window, step, residual):
    """First-order time constant that leaves residual of step after window."""
    if not (window > 0 and step and math.isfinite(step) and math.isfinite(residual)):
        raise MeasureError(f"a step of {step} V over {window} s cannot be timed")
    share = residual / step
    if not 0 < share < 0.5:
        raise MeasureError(f"{share * 100:.3g}% of the step is left at the sampling instant, "
                           "so the track is not a settling one")
    return window / math.log(1 / share)


def time_constant_line(levels, constants):
    """Time constant at 1.2 V and its slope per volt, from a straight line."""
    levels = np.asarray(levels, dtype=float)
    constants = np.asarray(constants, dtype=float)
    if levels.size < 3 or levels.shape != constants.shape or np.ptp(levels) <= 0:
        raise MeasureError("a time-constant line needs three or more levels")
    if np.any(constants <= 0) or not np.all(np.isfinite(constants)):
        raise MeasureError("a track time constant is not positive")
    slope, value = np.polyfit(levels - CENTRE, constants, 1)
    return float(value), float(slope)


# comparators

def decision_bracket(held, decided):
    """Highest held value that decided 0 and lowest that decided 1.

    Near its threshold a comparator's decision also depends a little on the cycles before, so
    the two may cross by up to CROSSING_LIMIT, and the threshold then lies in that band. A
    wider crossing means the decision does not follow the held value.
    """
    held = np.asarray(held, dtype=float)
    decided = np.asarray(decided)
    if held.shape != decided.shape or held.size == 0:
        raise MeasureError("decisions and held values differ in number")
    if not np.all((decided == 0) | (decided == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if not np.any(decided == 0) or not np.any(decided == 1):
        raise MeasureError(f"every decision is {int(decided[0])}, so no threshold lies between them")
    low = float(np.max(held[decided == 0]))
    high = float(np.min(held[decided == 1]))
    if low - high > CROSSING_LIMIT:
        raise MeasureError(f"decisions are not monotonic in the held value: 0 at {low:.5f} V, 1 at {high:.5f} V")
    return low, high


def preamp_crossing(held, differential):
    """Held value where the preamp's differential output passes zero, between the nearest samples either side."""
    held = np.asarray(held, dtype=float)
    differential = np.asarray(differential, dtype=float)
    below = differential < 0
    if not np.any(below) or np.all(below):
        raise MeasureError("the preamp output does not change sign over the samples")
    low = np.argmax(np.where(below, held, -np.inf))
    high = np.argmin(np.where(~below, held, np.inf))
    if held[low] >= held[high]:
        raise MeasureError("the preamp output is not monotonic in the held value")
    return float(held[low] + (held[high] - held[low]) * -differential[low] / (differential[high] - differential[low]))


def decision_delays(time, latch, output, vdd):
    """Delay from each latch rise to every edge of t that follows it within a period."""
    time = np.asarray(time, dtype=float)
    rises = crossings(time, latch, vdd / 2, True)
    edges = np.sort(np.concatenate([crossings(time, output, vdd / 2, True),
                                    crossings(time, output, vdd / 2, False)]))
    delays = []
    for edge in edges:
        before = rises[rises < edge]
        if len(before) == 0:
            continue
        delay = edge - before[-1]
        if delay < PERIOD:
            delays.append(delay)
    return np.array(delays)


# parameter file

def parameter_text(parameters):
    """The model's parameter file: every name once, in the contract's order."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise MeasureError(f"parameters missing: {' '.join(missing) or 'none'}; unknown: {' '.join(unknown) or 'none'}")
    lines = [f"# model parameters from block simulations at {parameters['corner']}, written by glevo.model_bench"]
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if name == "corner":
            if not str(value) or len(str(value).split()) != 1:
                raise MeasureError(f"corner {value!r} is not one word")
            lines.append(f"corner {value}")
            continue
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


# pool

class Pool:
    """Single-threaded ngspice runs on a pool of workers, one folder each."""

    def __init__(self, folder, width, gate=None):
        self.width = width
        self.gate = gate
        self.folders = queue.Queue()
        for worker in range(width):
            self.folders.put(os.path.join(folder, f"worker{worker}"))
        self.executor = ThreadPoolExecutor(max_workers=width)
        self.cpu = {}

    def submit(self, label, job):
        def run():
            folder = self.folders.get()
            try:
                if self.gate is None:
                    result, cpu = job(folder)
                else:
                    with self.gate:
                        result, cpu = job(folder)
            finally:
                self.folders.put(folder)
            self.cpu[label] = cpu
            return result
        return self.executor.submit(run)

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


def pool_plan(tasks, environment=None, cpus=None):
    """GLEVO_WORKERS, fixed, if set, else the CPUs we may use, never more than the runs at hand, behind a gate."""
    width, gate = offset_bench.pool_plan(environment, cpus)
    if gate is None:
        return width, None
    return max(1, min(width, tasks)), gate


# runs

class Bench:
    def __init__(self, setting, root):
        self.setting = setting
        self.root = root
        self.core = core_text(os.path.join(root, "cells", "glevo_adc.spice"))
        self.fallbacks = []

    def title(self, what):
        return f"Glevo model parameters, {what}, {self.setting.corner}"

    def staircase_job(self, label, levels, counted=None):
        """A staircase run, whose cycles from LEAD_CYCLES up to counted take part in the threshold search."""
        def job(folder):
            text = staircase_deck(self.title(label), self.setting.header, self.setting.netlist, self.core, levels)
            vectors, fallback, cpu = offset_bench.simulate(folder, text, len(levels))
            if fallback:
                self.fallbacks.append(label)
            rows = cycle_timing(vectors, len(levels), self.setting.vdd)
            held, decided, preamp = sample_cycles(vectors, rows, self.setting.vdd)
            return {"vectors": vectors, "rows": rows, "levels": np.array(levels), "held": held, "decided": decided,
                    "preamp": preamp, "counted": slice(LEAD_CYCLES, counted)}, cpu
        return job

    def wake_job(self):
        def job(folder):
            if not os.environ.get("PDK_ROOT"):
                raise MeasureError("PDK_ROOT is not set, so the encoder's kit cells cannot be found")
            cells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                                 "sky130_fd_sc_hd.spice")
            encoder = os.path.join(self.root, "build", "encoder", "glevo_encoder.spice")
            for path in (cells, encoder):
                if not os.path.isfile(path):
                    raise MeasureError(f"{path} is missing (make build writes the encoder)")
            text = wake_deck(self.title("wake-up"), self.setting.header, self.setting.netlist, self.root, cells)
            vectors, fallback, cpu = offset_bench.simulate(folder, text, int((WAKE_ENABLE + WAKE_AFTER) / PERIOD))
            if fallback:
                raise MeasureError("the wake deck's power-down operating point fell back to a transient one")
            wave = {("time" if name == "time" else f"v({name})"): values for name, values in vectors.items()}
            figures, notes = post.measure_wake(wave, self.setting.vdd)
            return (figures["wake_ns"], notes), cpu
        return job


def static_levels():
    climb = [level for level in TRANSFER_LEVELS for _ in range(TRANSFER_REPEAT)]
    return [TRANSFER_LEVELS[0]] * LEAD_CYCLES + climb + MIRROR_ORDER


# The mirror steps leave several mV on the held value and on the preamps, so their decisions do
# not follow the held value read before the latch. They take no part in the threshold search.
MIRROR_START = LEAD_CYCLES + TRANSFER_REPEAT * len(TRANSFER_LEVELS)


def measure_track(result, levels):
    """Static transfer from the settled cycles of the climb, and the track time constant of each large mirror step.

    A step runs from the held value of the cycle before to the static transfer at the new
    level, its residual is what the first cycle at that level still lacks, and its window runs
    from track start to that cycle's sampling instant.
    """
    rows, held = result["rows"], result["held"]
    mirror = MIRROR_START
    settled = list(range(LEAD_CYCLES + TRANSFER_REPEAT - 1, mirror, TRANSFER_REPEAT))
    coefficients, residual = fit_transfer([levels[cycle] for cycle in settled], held[settled])

    constants, at = [], []
    for cycle in range(mirror, len(levels)):
        if abs(levels[cycle] - levels[cycle - 1]) < TRACK_STEP:
            continue
        target = float(transfer(coefficients, levels[cycle]))
        window = rows[cycle]["instant"] - rows[cycle - 1]["track"]
        try:
            constants.append(residual_time_constant(window, target - held[cycle - 1], target - held[cycle]))
        except MeasureError as error:
            raise MeasureError(f"track step to {levels[cycle]:.4f} V: {error}") from error
        at.append(levels[cycle])
    tau, slope = time_constant_line(at, constants)
    return coefficients, residual, tau, slope, constants


def comparator_samples(results):
    """Input level, held value, decisions and preamp outputs of every counted cycle."""
    level = np.concatenate([result["levels"][result["counted"]] for result in results])
    held = np.concatenate([result["held"][result["counted"]] for result in results])
    decided = np.concatenate([result["decided"][:, result["counted"]] for result in results], axis=1)
    preamp = np.concatenate([result["preamp"][:, result["counted"]] for result in results], axis=1)
    return level, held, decided, preamp


def threshold_state(level, held, decided, preamp, coefficients):
    """For each comparator its decision bracket in held volts, and in input volts with an estimate.

    The search runs on the input level, which the deck sets exactly, while the threshold is
    read from the held values that the decisions saw. The estimate is the preamp's zero, taken
    back to the input through the static transfer.
    """
    state = []
    for k in range(15):
        try:
            low, high = decision_bracket(held, decided[k])
        except MeasureError as error:
            raise MeasureError(f"comparator {k + 1}: {error}") from error
        level_low = float(np.max(level[decided[k] == 0]))
        level_high = float(np.min(level[decided[k] == 1]))
        if level_high - level_low < BRACKET_LIMIT / 4:
            level_low, level_high = (float(value) for value in inverse_transfer(coefficients, sorted((low, high))))
        level_low, level_high = min(level_low, level_high), max(level_low, level_high)
        try:
            estimate = float(inverse_transfer(coefficients, preamp_crossing(held, preamp[k])))
        except MeasureError:
            estimate = 0.5 * (level_low + level_high)
        state.append((low, high, level_low, level_high, estimate))
    return state


def refine_levels(state, count):
    """Input levels of a round, count of them spread evenly over each unresolved comparator's window.

    The window is the input bracket, or SEARCH_WINDOW either side of the estimate, moved to lie
    inside the bracket, while the bracket is wider than that.
    """
    levels = []
    for low, high, level_low, level_high, estimate in state:
        if high - low <= BRACKET_LIMIT:
            continue
        if level_high - level_low > 2 * SEARCH_WINDOW:
            centre = min(max(estimate, level_low + SEARCH_WINDOW), level_high - SEARCH_WINDOW)
            level_low, level_high = centre - SEARCH_WINDOW, centre + SEARCH_WINDOW
        levels += [level_low + (level_high - level_low) * (number + 1) / (count + 1) for number in range(count)]
    return [levels[0]] * LEAD_CYCLES + levels


def search_thresholds(first, simulate_round, coefficients):
    """Refining rounds after the first run until every comparator is bracketed within BRACKET_LIMIT.

    A comparator whose decisions cross is done, since more levels would not narrow its band.
    """
    results = [first]
    for number, count in enumerate(ROUND_LEVELS, start=1):
        state = threshold_state(*comparator_samples(results), coefficients)
        if all(high - low <= BRACKET_LIMIT for low, high, *_ in state):
            break
        results.append(simulate_round(number, refine_levels(state, count)))
    state = threshold_state(*comparator_samples(results), coefficients)
    wide = [k + 1 for k, (low, high, *_) in enumerate(state) if high - low > BRACKET_LIMIT]
    if wide:
        raise MeasureError(f"comparators {' '.join(map(str, wide))} are not bracketed within "
                           f"{BRACKET_LIMIT * 1e3:g} mV after {len(ROUND_LEVELS)} rounds")
    return state, results


def offset_schedule():
    ramp = [offset_bench.RAMP_START_MV + offset_bench.RAMP_STEP_MV * step for step in range(offset_bench.RAMP_STEPS)]
    return ([(offset_bench.LOW_TAP, overdrive) for overdrive in ramp]
            + [(offset_bench.HIGH_TAP, overdrive) for overdrive in ramp])


def offset_job(runner, deck):
    def job(folder):
        decided, _, _, cpu = runner.run_deck(folder, deck)
        return decided, cpu
    return job


def offset_sigma(decided):
    """Mean and sigma in mV at each end tap from the pilot ramps of every sample."""
    steps = offset_bench.RAMP_STEPS
    taps = {}
    for name, columns in (("low", slice(0, steps)), ("high", slice(steps, 2 * steps))):
        offsets = []
        for sample, row in enumerate(decided[:, columns]):
            try:
                offsets.append(sss.ramp_offset(row, offset_bench.RAMP_START_MV, offset_bench.RAMP_STEP_MV))
            except MeasureError as error:
                raise MeasureError(f"offset sample {sample} at the {name} tap: {error}") from error
        taps[name] = sss.offset_statistics(offsets, offset_bench.RAMP_STEP_MV)
    return taps


def run(setting, root, workers, gate=None):
    bench = Bench(setting, root)
    pool = Pool(setting.folder, workers, gate)
    notes = []
    try:
        levels = static_levels()
        static = pool.submit("static", bench.staircase_job("transfer and coarse thresholds", levels, MIRROR_START))
        wake = pool.submit("wake", bench.wake_job())
        runner = offset_bench.Runner(offset_bench.with_sized_models(setting), OFFSET_SEED, 1)
        decks = offset_bench.plan_decks(runner.seeds, "model_offset", 1, offset_schedule(), OFFSET_SAMPLES,
                                        save_preamp=False)
        offsets = [pool.submit(f"offset{deck.number}", offset_job(runner, deck)) for deck in decks]

        result = static.result()
        coefficients, residual, tau, slope, constants = measure_track(result, levels)
        rows = result["rows"][LEAD_CYCLES:]

        def simulate_round(number, round_levels):
            job = bench.staircase_job(f"threshold round {number}", round_levels)
            return pool.submit(f"round{number}", job).result()

        state, results = search_thresholds(result, simulate_round, coefficients)

        wake_ns, wake_notes = wake.result()
        decided = np.concatenate([future.result() for future in offsets])
        taps = offset_sigma(decided)
    finally:
        pool.close()

    vectors = result["vectors"]
    delays = np.concatenate([decision_delays(vectors["time"], vectors["xcore.latch"], vectors[f"xcore.t{k}"],
                                             setting.vdd) for k in range(1, 16)])
    if len(delays) < 15:
        raise MeasureError(f"only {len(delays)} decisions reached t")

    parameters = {"corner": setting.corner}
    parameters.update({f"hold_c{order}": value for order, value in enumerate(coefficients)})
    parameters.update({
        "tau_ns": tau * 1e9,
        "tau_slope_ns_per_v": slope * 1e9,
        "sample_delay_ns": 1e9 * float(np.median([row["instant"] - row["clock"] for row in rows])),
        "track_delay_ns": 1e9 * float(np.median([row["track"] - row["clock_fall"] for row in rows])),
        "decision_ns": 1e9 * float(np.median(delays)),
        "latch_delay_ns": 1e9 * float(np.median([row["latch"] - row["clock"] for row in rows])),
        "offset_sigma_v": 1e-3 * max(sigma for _, sigma in taps.values()),
        "wake_ns": wake_ns,
    })
    parameters.update({f"threshold_{k + 1}": 0.5 * (low + high) for k, (low, high, *_) in enumerate(state)})

    notes.append(f"transfer residual {residual * 1e3:.3f} mV, track time constants "
                 + " ".join(f"{value * 1e9:.3f}" for value in constants) + " ns")
    notes.append(f"decision delay {np.min(delays) * 1e9:.3f} to {np.max(delays) * 1e9:.3f} ns over {len(delays)} edges")
    notes.append("threshold brackets mV (negative where decisions cross): "
                 + " ".join(f"{(high - low) * 1e3:.2f}" for low, high, *_ in state))
    notes.append("thresholds less tap mV: " + " ".join(f"{(0.5 * (low + high) - tap) * 1e3:+.2f}"
                                                         for (low, high, *_), tap in zip(state, TAPS)))
    notes += [f"offset at the {name} tap: mean {mean:+.3f} mV, sigma {sigma:.3f} mV" for name, (mean, sigma) in taps.items()]
    notes += wake_notes
    if bench.fallbacks:
        notes.append(f"operating point by the transient fallback in: {', '.join(bench.fallbacks)}")
    notes.append(f"{len(pool.cpu)} runs on {pool.width} worker(s), {len(results) - 1} refining round(s), "
                 f"offset seeds {OFFSET_SEED} to {OFFSET_SEED + len(decks) - 1}")
    return parameters, notes, pool.cpu


def cpu_line(cpu):
    return ("ngspice CPU seconds: " + ", ".join(f"{label} {seconds:.0f}" for label, seconds in cpu.items())
            + f"; total {sum(cpu.values()):.0f}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.monotonic()
    try:
        setting = offset_bench.setting_from_environment()
        first_runs = 2 + math.ceil(OFFSET_SAMPLES / offset_bench.DECK_SAMPLES)
        parameters, notes, cpu = run(setting, os.getcwd(), *pool_plan(first_runs))
        path = os.path.join(setting.folder, "model_parameters.txt")
        with open(path, "w") as handle:
            handle.write(parameter_text(parameters))
        for note in notes:
            print(note)
        for name in PARAMETER_NAMES[1:]:
            print(f"parameter {name} {parameters[name]:.6g}")
        sys.stdout.flush()
        model_folder = os.path.join(setting.folder, "model")
        os.makedirs(model_folder, exist_ok=True)

        # Icarus is the only child left running, so the children's CPU grows by its own
        before = children_cpu()
        sndr = model_sim.record_sndr(path, model_folder)
        cpu["icarus"] = children_cpu() - before
        print(cpu_line(cpu))
        if not math.isfinite(sndr):
            raise MeasureError(f"model SNDR is {sndr}")
    except (MeasureError, OSError) as error:
        print(f"glevo.model_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"wall {time.monotonic() - started:.0f} s")
    print(f"sndr_db = {sndr:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
