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
# climbed in order, each held two periods, for the static transfer. Then the outer seven pairs
# are visited once each in mirror order about 1.2 V (0.9, 1.5, 0.91875, 1.48125 and so on, down
# to 1.29375), so that each is reached by a step to the far side as a sine near Nyquist takes
# them, for the track time. The inner pairs' steps are under TRACK_STEP and would not be timed.
TRANSFER_LEVELS = [VREFN] + [VREFN + LSB * (k + 0.5) for k in range(16)] + [VREFP]
MIRROR_ORDER = [level for pair in zip(TRANSFER_LEVELS[:7], TRANSFER_LEVELS[::-1][:7]) for level in pair]
TRANSFER_REPEAT = 2
# steps below this leave too small a residual to time
TRACK_STEP = 0.15

# Threshold search. A decision follows the preamp's output read just ahead of the latch edge:
# every comparator decides 1 once that output passes about the same level, whatever the cycles
# before. The held value at which it does so moves with them, by about 1 mV after a step of one
# LSB, because the preamp still carries part of the previous cycle. So the first round probes
# comparator k once, about its preamp's zero, at an offset that steps evenly across SEARCH_WINDOW
# either side from comparator 1 to 15, and reads that level from the decisions against the preamp
# outputs alone. Each later round enters every comparator's probes through one uncounted cycle at
# the first of them, so that every counted decision follows a step of under a millivolt, as on a
# slow ramp. Its probes are a pair PROBE_STEP apart about the held value where the settled preamp
# output reaches the decision level, or they split what is left of the bracket.
SEARCH_WINDOW = 4e-3
BRACKET_LIMIT = 0.6e-3
PROBE_STEP = 0.5e-3
SPLIT_WIDTH = 4 * PROBE_STEP
SEARCH_ROUNDS = 6
# A decision leans on the ones before by up to 0.8 mV at slow_cold, so the highest 0 and the lowest 1
# may cross by this much, and the threshold is then the middle of the band.
CROSSING_LIMIT = 1e-3

# Offset run: the offset benches' pilot ramps at both end taps, on seeds no other bench draws.
# Only the model's drawn offsets use the sigma, and 24 samples read it within about 14%.
OFFSET_SAMPLES = 24
OFFSET_SEED = 9000

# Wake-up: en rises just after the third rising clk edge, as the wake bench raises it after an edge.
# The record first runs 48 ns past en, and runs again to 130 ns, past the wake-up limit, only when
# the short one does not settle.
WAKE_ENABLE = CLOCK_DELAY + 2 * PERIOD + 0.25e-9
WAKE_SHORT = 48e-9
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


def wake_deck(title, header, netlist, root, cells, after=WAKE_AFTER):
    """Whole converter from the power-down operating point, woken just after a clk edge."""
    stop = WAKE_ENABLE + after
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

    def staircase_job(self, label, levels, counted, settled):
        """A staircase run; its counted cycles go into the brackets and its settled ones into the predictions."""
        def job(folder):
            text = staircase_deck(self.title(label), self.setting.header, self.setting.netlist, self.core, levels)
            vectors, fallback, cpu = offset_bench.simulate(folder, text, len(levels))
            if fallback:
                self.fallbacks.append(label)
            rows = cycle_timing(vectors, len(levels), self.setting.vdd)
            held, decided, preamp = sample_cycles(vectors, rows, self.setting.vdd)
            return {"vectors": vectors, "rows": rows, "levels": np.array(levels), "held": held, "decided": decided,
                    "preamp": preamp, "counted": counted, "settled": settled}, cpu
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
            cpu = 0.0
            for after in (WAKE_SHORT, WAKE_AFTER):
                text = wake_deck(self.title("wake-up"), self.setting.header, self.setting.netlist, self.root, cells,
                                 after)
                vectors, fallback, seconds = offset_bench.simulate(folder, text, int((WAKE_ENABLE + after) / PERIOD))
                cpu += seconds
                if fallback:
                    raise MeasureError("the wake deck's power-down operating point fell back to a transient one")
                wave = {("time" if name == "time" else f"v({name})"): values for name, values in vectors.items()}
                try:
                    figures, notes = post.measure_wake(wave, self.setting.vdd)
                    break
                except MeasureError:
                    if after == WAKE_AFTER:
                        raise
            notes = [f"wake record {after * 1e9:g} ns after en"] + notes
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


def climb_share(levels, held):
    """Median share of a climb step still missing in its first period, from the two periods at each level."""
    shares = []
    for cycle in range(LEAD_CYCLES + 2 * TRANSFER_REPEAT - 1, MIRROR_START, TRANSFER_REPEAT):
        if levels[cycle] != levels[cycle - 1] or levels[cycle] == levels[cycle - TRANSFER_REPEAT]:
            raise MeasureError(f"cycle {cycle} is not the second period of a climb level")
        step = held[cycle] - held[cycle - TRANSFER_REPEAT]
        if abs(step) < LSB / 4:
            continue
        shares.append((held[cycle] - held[cycle - 1]) / step)
    if len(shares) < 3 or not np.all(np.isfinite(shares)):
        raise MeasureError(f"{len(shares)} climb steps to time, at least 3 are needed")
    share = float(np.median(shares))
    if not 0 <= share < 0.1:
        raise MeasureError(f"a climb step leaves {share * 100:.3g}% of itself in its first period")
    return share


def plan_levels(groups, coefficients, share, enter=True):
    """Input levels whose held values land on the targets of each group, with lead cycles at the first.

    Each level's held value still lacks share of the step from the held value before, so the
    level is set past its target by that much. With enter, each group starts with an extra,
    uncounted cycle at its first target. Returns the levels and the indices of the counted cycles.
    """
    targets, counted = [], []
    for group in groups:
        if enter and group:
            targets.append(group[0])
        counted += range(LEAD_CYCLES + len(targets), LEAD_CYCLES + len(targets) + len(group))
        targets += list(group)
    if not targets:
        raise MeasureError("a round with no levels")
    levels, held = [], targets[0]
    for target in targets:
        settled = (target - share * held) / (1 - share)
        levels.append(float(inverse_transfer(coefficients, settled)))
        held = target
    return [levels[0]] * LEAD_CYCLES + levels, np.array(counted, dtype=int)


def comparator_samples(results, cycles="counted"):
    """Held value, decisions and preamp outputs of every counted (or settled) cycle."""
    held = np.concatenate([result["held"][result[cycles]] for result in results])
    decided = np.concatenate([result["decided"][:, result[cycles]] for result in results], axis=1)
    preamp = np.concatenate([result["preamp"][:, result[cycles]] for result in results], axis=1)
    return held, decided, preamp


def decision_brackets(held, decided):
    brackets = []
    for k in range(15):
        try:
            brackets.append(decision_bracket(held, decided[k]))
        except MeasureError as error:
            raise MeasureError(f"comparator {k + 1}: {error}") from error
    return brackets


def preamp_levels(held, preamp, brackets, level=0.0):
    """Held value where each preamp's output passes level, or the middle of its bracket where it does not."""
    found = []
    for (low, high), differential in zip(brackets, preamp):
        try:
            found.append(preamp_crossing(held, differential - level))
        except MeasureError:
            found.append(0.5 * (low + high))
    return np.array(found)


def first_offsets():
    return SEARCH_WINDOW * np.linspace(-1, 1, 15)


def decision_level(preamp, decided):
    """Preamp output at which the decisions turn, between the highest that decided 0 and the lowest that decided 1.

    Where every probe decided alike, the level is taken at the last of them.
    """
    preamp = np.asarray(preamp, dtype=float)
    decided = np.asarray(decided)
    if preamp.shape != decided.shape or preamp.size < 2 or not np.all(np.isfinite(preamp)):
        raise MeasureError("first-round preamp outputs and decisions differ in number or are not finite")
    if not np.all((decided == 0) | (decided == 1)):
        raise MeasureError("first-round decisions must be 0 or 1")
    if not np.any(decided == 1):
        return float(np.max(preamp))
    if not np.any(decided == 0):
        return float(np.min(preamp))
    return 0.5 * (float(np.max(preamp[decided == 0])) + float(np.min(preamp[decided == 1])))


def probe_groups(brackets, predicted):
    """Held values to probe for each comparator not yet bracketed within BRACKET_LIMIT.

    A bracket up to SPLIT_WIDTH wide is split into steps of PROBE_STEP at most. A wider one gets
    a pair PROBE_STEP apart about the predicted threshold or, where the prediction lies outside
    the bracket, a probe at PROBE_STEP and at SPLIT_WIDTH in from the edge nearest to it.
    """
    groups = []
    for (low, high), centre in zip(brackets, predicted):
        width = high - low
        if width <= BRACKET_LIMIT:
            continue
        if width <= SPLIT_WIDTH:
            count = math.ceil(width / PROBE_STEP) - 1
            groups.append([low + width * (number + 1) / (count + 1) for number in range(count)])
        elif centre - PROBE_STEP / 2 <= low:
            groups.append([low + PROBE_STEP, low + SPLIT_WIDTH])
        elif centre + PROBE_STEP / 2 >= high:
            groups.append([high - SPLIT_WIDTH, high - PROBE_STEP])
        else:
            groups.append([centre - PROBE_STEP / 2, centre + PROBE_STEP / 2])
    return groups


def search_thresholds(first, simulate_round, coefficients, share):
    """Rounds after the climb until every comparator is bracketed within BRACKET_LIMIT.

    simulate_round(number, levels, counted) runs a round. Returns the brackets in held volts, the
    runs, and the preamp output at which the decisions turn. A comparator whose decisions cross is
    done, since more levels would not narrow its band.
    """
    held, decided, preamp = comparator_samples([first])
    brackets = decision_brackets(held, decided)
    zeros = preamp_levels(*comparator_samples([first], "settled")[::2], brackets)
    levels, counted = plan_levels([[value] for value in zeros + first_offsets()], coefficients, share, enter=False)
    probe = simulate_round(1, levels, counted)
    cycles = np.arange(15)
    level = decision_level(probe["preamp"][:, counted][cycles, cycles], probe["decided"][:, counted][cycles, cycles])

    # the first round's decisions follow a step of an LSB, so they serve the decision level alone
    results = [first]
    for number in range(2, SEARCH_ROUNDS + 1):
        brackets = decision_brackets(*comparator_samples(results)[:2])
        predicted = preamp_levels(*comparator_samples(results, "settled")[::2], brackets, level)
        groups = probe_groups(brackets, predicted)
        if not groups:
            break
        results.append(simulate_round(number, *plan_levels(groups, coefficients, share)))
    brackets = decision_brackets(*comparator_samples(results)[:2])
    wide = [k + 1 for k, (low, high) in enumerate(brackets) if high - low > BRACKET_LIMIT]
    if wide:
        raise MeasureError(f"comparators {' '.join(map(str, wide))} are not bracketed within "
                           f"{BRACKET_LIMIT * 1e3:g} mV after {SEARCH_ROUNDS} rounds")
    return brackets, [first, probe] + results[1:], level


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
        static = pool.submit("static", bench.staircase_job("transfer and coarse thresholds", levels,
                                                           slice(LEAD_CYCLES, MIRROR_START),
                                                           slice(LEAD_CYCLES + 1, MIRROR_START, TRANSFER_REPEAT)))
        wake = pool.submit("wake", bench.wake_job())
        runner = offset_bench.Runner(offset_bench.with_sized_models(setting), OFFSET_SEED, 1)
        decks = offset_bench.plan_decks(runner.seeds, "model_offset", 1, offset_schedule(), OFFSET_SAMPLES,
                                        save_preamp=False)
        offsets = [pool.submit(f"offset{deck.number}", offset_job(runner, deck)) for deck in decks]

        result = static.result()
        coefficients, residual, tau, slope, constants = measure_track(result, levels)
        rows = result["rows"][LEAD_CYCLES:]

        def simulate_round(number, round_levels, counted):
            job = bench.staircase_job(f"threshold round {number}", round_levels, counted, counted)
            return pool.submit(f"round{number}", job).result()

        share = climb_share(levels, result["held"])
        brackets, results, decision_turn = search_thresholds(result, simulate_round, coefficients, share)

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
    parameters.update({f"threshold_{k + 1}": 0.5 * (low + high) for k, (low, high) in enumerate(brackets)})

    notes.append(f"transfer residual {residual * 1e3:.3f} mV, track time constants "
                 + " ".join(f"{value * 1e9:.3f}" for value in constants) + " ns")
    notes.append(f"decision delay {np.min(delays) * 1e9:.3f} to {np.max(delays) * 1e9:.3f} ns over {len(delays)} edges")
    notes.append(f"climb step share left in its first period {share * 100:.3f}%, "
                 f"decisions turn at a preamp output of {decision_turn * 1e3:+.1f} mV")
    notes.append("threshold brackets mV (negative where decisions cross): "
                 + " ".join(f"{(high - low) * 1e3:.2f}" for low, high in brackets))
    notes.append("thresholds less tap mV: " + " ".join(f"{(0.5 * (low + high) - tap) * 1e3:+.2f}"
                                                         for (low, high), tap in zip(brackets, TAPS)))
    notes += [f"offset at the {name} tap: mean {mean:+.3f} mV, sigma {sigma:.3f} mV" for name, (mean, sigma) in taps.items()]
    notes += wake_notes
    if bench.fallbacks:
        notes.append(f"operating point by the transient fallback in: {', '.join(bench.fallbacks)}")
    notes.append(f"{len(pool.cpu)} runs on {pool.width} worker(s), {len(results) - 1} search round(s), "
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
