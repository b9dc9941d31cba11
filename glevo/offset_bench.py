"""Offset-yield command benches of the comparator: offset_tail and offset_mc."""

import csv
import math
import os
import queue
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from glevo import MeasureError, cpu_gate, kit_models, sss

PERIOD = 4e-9
LATCH_RISE = 0.75e-9
EDGE = 100e-12
CANCEL_WIDTH = 0.9e-9
INPUT_MOVE = 2.5e-9
PRE_LEAD = 30e-12
T_LEAD = 50e-12
GROUP = 15
LOW_TAP = 0.9375
HIGH_TAP = 1.4625
THRESHOLD_MV = 18.0
MC_PROBABILITY = 1e-2

# hold node of the converter: its MIM (22.21 um square), the pedestal MIM (2.5 um) and the wire
HOLD_SIDE = 22.21
PEDESTAL_SIDE = 2.5
HOLD_WIRE = "50f"
TRACK_OHMS = 100

RAMP_START_MV = -21.0
RAMP_STEP_MV = 3.0
RAMP_STEPS = 15

PILOT_SAMPLES = 120
TAIL_SCALES = 4
TAIL_SAMPLES = 3000
# verify mode: a corner stops at VERIFY_SAMPLES a scale when its bound is under STOP_BOUND,
# ten times under the stretch limit, and otherwise fills every scale to TAIL_SAMPLES
VERIFY_SAMPLES = 1000
STOP_BOUND = 1e-7
MC_PLAIN_SAMPLES = 3000
MC_SCALES = 2
MC_SCALED_SAMPLES = 1000

# Expansion of the kit's binned device cards costs about 9 ms a device and grows
# faster than the deck, so small decks of 8 comparators run fastest.
DECK_SAMPLES = 8

# first deck seed of each bench
TAIL_SEED = 1000
MC_SEED = 5000


@dataclass
class Setting:
    folder: str
    header: str
    netlist: str
    vdd: float
    corner: str
    devices: dict = None


def setting_from_environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from error
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasureError(f"{name}={os.environ[name]} is not a file")
    return Setting(folder=os.environ["SIGNOFF_DIR"], header=os.path.abspath(os.environ["SIGNOFF_HEADER"]),
                   netlist=os.path.abspath(os.environ["SIGNOFF_NETLIST"]), vdd=vdd,
                   corner=os.environ.get("SIGNOFF_CORNER", "unnamed"))


# deck

def pwl(levels, start_level):
    """PWL points for a level that moves at INPUT_MOVE into each cycle, over one EDGE."""
    points = [f"0 {start_level:.6f}"]
    previous = start_level
    for cycle, level in enumerate(levels):
        if level != previous:
            time = cycle * PERIOD + INPUT_MOVE
            points.append(f"{time:.4e} {previous:.6f} {time + EDGE:.4e} {level:.6f}")
            previous = level
    return " ".join(points)


def deck_text(title, setting, seed, scale, schedule, count, save_preamp):
    """One deck of count comparators, each with its own mismatch, clocked through schedule.

    schedule is a list of (tap volts, overdrive mV), one a cycle, and cycle 0 starts
    from the operating point at its own levels.
    """
    taps = [tap for tap, _ in schedule]
    inputs = [tap + 1e-3 * overdrive for tap, overdrive in schedule]
    stop = len(schedule) * PERIOD + 2 * EDGE
    lines = [
        title,
        f".option seed={seed}",
        f".include {setting.header}",
        ".param mc_mm_switch=1",
        f".param mismatch_factor={scale}",
        f".include {setting.netlist}",
        "",
        "* supplies and bias current",
        "vavdd avdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "ibench vbench ibias 20u",
        "xbias ibias vbn avdd 0 glevo_bias",
        "",
        "* tap and input",
        f"vtap tap 0 pwl({pwl(taps[1:], taps[0])})",
        f"vinput input 0 pwl({pwl(inputs[1:], inputs[0])})",
        "",
        "* clock, so that latch rises 0.75 ns into each cycle after two inverters",
        f"vclock clock_source 0 pulse(0 {{vdd}} {LATCH_RISE - EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{PERIOD - LATCH_RISE - EDGE:.4e} {PERIOD:.4e})",
        "rclock clock_source clock 50",
        "",
        "* cancel pulse, rising with latch and 0.9 ns long as at typical in the converter",
        f"vcancel cancel_source 0 pulse(0 {{vdd}} {LATCH_RISE - EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{CANCEL_WIDTH:.4e} {PERIOD:.4e})",
        "rcancel cancel_source cancel_clock 50",
        "",
        "* hold, open from just before the clock edge until cancel falls",
        f"vhold hold_control 0 pulse(1 0 {LATCH_RISE - 2 * EDGE:.4e} {EDGE:.4e} {EDGE:.4e} "
        f"{CANCEL_WIDTH + EDGE:.4e} {PERIOD:.4e})",
    ]

    groups = math.ceil(count / GROUP)
    # The last two stages are the converter's own latch driver (12/6 and 36/18 for 15
    # comparators), so the latch edges, and the kickback they cause, are as fast as there.
    lines += ["", "* latch drivers, one for 15 comparators as in the converter"]
    for group in range(groups):
        lines += [
            f"xdrive{group}_n1 clock_b{group} clock 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16",
            f"xdrive{group}_p1 clock_b{group} clock avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=25.16 ps=25.16",
            f"xdrive{group}_n2 latch{group} clock_b{group} 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.8 ps=39.6",
            f"xdrive{group}_p2 latch{group} clock_b{group} avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=0.18 nf=3 ad=6.96 as=7.5 pd=49.2 ps=52.4",
            f"xcancel{group}_n1 cancel_b{group} cancel_clock 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16",
            f"xcancel{group}_p1 cancel_b{group} cancel_clock avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=25.16 ps=25.16",
            f"xcancel{group}_n2 cancel{group} cancel_b{group} 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=19.8 ps=39.6",
            f"xcancel{group}_p2 cancel{group} cancel_b{group} avdd avdd sky130_fd_pr__pfet_01v8 w=36 l=0.18 nf=3 ad=6.96 as=7.5 pd=49.2 ps=52.4",
        ]

    lines += ["", "* comparators with the ladder tap's impedance, the hold node's and the encoder's load"]
    # Each input sees the hold node as in the converter while the comparators decide: the hold
    # and pedestal MIMs and the column's wire, with the sampling switch open. The bench resets the
    # StrongARM 0.75 ns ahead of latch where the converter does so 1.05 ns ahead, so the switch
    # opens 0.15 ns before the clock edge rather than at the converter's 0.68 ns, and the held
    # value does not keep the reset's kick. It closes as cancel falls, as track starts in the
    # converter. The switch is a conductance that follows the control's 100 ps edges, because an
    # ideal switch cost 12% more timepoints. The other 14 comparators' inputs are left out, since
    # their kick would come with them and move all 15 thresholds alike, which the whole-circuit
    # benches measure.
    saves = ["v(latch0)"]
    for index in range(count):
        lines += [
            f"rref{index} tap ref{index} 250",
            f"cref{index} ref{index} 0 1p",
            f"ghold{index} input in{index} cur={{v(hold_control)*(v(input)-v(in{index}))/{TRACK_OHMS}}}",
            f"xhold{index} in{index} 0 sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIDE} l={HOLD_SIDE}",
            f"xpedestal{index} in{index} 0 sky130_fd_pr__cap_mim_m3_1 w={PEDESTAL_SIDE} l={PEDESTAL_SIDE}",
            f"cwire{index} in{index} 0 {HOLD_WIRE}",
            f"x{index} in{index} ref{index} latch{index // GROUP} cancel{index // GROUP} 0 avdd vbn t{index} avdd 0 "
            "glevo_comparator",
            f"ct{index} t{index} 0 12f",
        ]
        saves.append(f"v(t{index})")
        if save_preamp:
            saves += [f"v(x{index}.pre_p)", f"v(x{index}.pre_n)"]

    lines += [""]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 20p {stop:.4e} 0 100p",
        "write wave.raw",
        ".endc",
        "",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    if setting.devices is not None:
        text = kit_models.rename_devices(text, setting.devices)
    return text


# running and reading

def read_raw(path):
    """Real vectors of a binary ngspice raw file, by lower-case name without v()."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [entry.split()[1] for entry in header[number + 1:] if entry.strip()]
            break
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: raw header lacks its counts") from error
    if "complex" in fields.get("flags", "") or len(names) != variables:
        raise MeasureError(f"{path}: unexpected raw layout")
    data = np.frombuffer(content, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != variables * points:
        raise MeasureError(f"{path}: {data.size} values for {variables} x {points}")
    data = data.reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")

    def plain(name):
        name = name.lower()
        return name[2:-1] if name.startswith("v(") and name.endswith(")") else name

    return {plain(name): data[:, column] for column, name in enumerate(names)}


def simulate(folder, text, cycles):
    """Run one deck in folder and return its vectors, whether the operating point fell back, and its CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    raw = os.path.join(folder, "wave.raw")
    if os.path.exists(raw):
        os.remove(raw)

    # wait4 gives this child's own CPU time, which stays right while other workers run
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        text_log = log.read()
    errors = [line for line in text_log.splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if process.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {folder} (exit {process.returncode}): {' | '.join(errors[:3])}")
    if not os.path.exists(raw):
        raise MeasureError(f"ngspice wrote no wave.raw in {folder}")
    vectors = read_raw(raw)
    if vectors["time"][-1] < cycles * PERIOD:
        raise MeasureError(f"{folder}: the transient stopped at {vectors['time'][-1]:.3e} s")
    return vectors, "Transient op started" in text_log, cpu


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def read_times(vectors, cycles, vdd):
    """Times to read the preamp (just before latch rises) and t (just before latch falls)."""
    time, latch = vectors["time"], vectors["latch0"]
    rises = crossings(time, latch, vdd / 2, True)
    falls = crossings(time, latch, vdd / 2, False)
    if len(rises) != cycles:
        raise MeasureError(f"latch rose {len(rises)} times in {cycles} cycles")
    ends = [falls[falls > rise] for rise in rises]
    if any(len(end) == 0 for end in ends):
        raise MeasureError("latch did not fall after its last rise")
    expected = LATCH_RISE + PERIOD * np.arange(cycles)
    if np.max(np.abs(rises - expected)) > 0.2e-9:
        raise MeasureError(f"latch rises up to {np.max(np.abs(rises - expected)) * 1e12:.0f} ps off 0.75 ns")
    return rises - PRE_LEAD, np.array([end[0] for end in ends]) - T_LEAD


def decisions(vectors, count, cycles, vdd):
    """Decisions (count, cycles) as 0/1 and preamp outputs in mV if saved."""
    pre_times, t_times = read_times(vectors, cycles, vdd)
    time = vectors["time"]
    result = np.zeros((count, cycles), dtype=int)
    preamp = np.full((count, cycles), np.nan)
    for index in range(count):
        name = f"t{index}"
        if name not in vectors:
            raise MeasureError(f"vector {name} missing from the run")
        result[index] = np.interp(t_times, time, vectors[name]) > vdd / 2
        high, low = f"x{index}.pre_p", f"x{index}.pre_n"
        if high in vectors and low in vectors:
            preamp[index] = 1e3 * (np.interp(pre_times, time, vectors[high]) - np.interp(pre_times, time, vectors[low]))
    return result, preamp


def requested_workers(environment=None):
    """The pool width that GLEVO_WORKERS asks for, or None where it is not set."""
    environment = os.environ if environment is None else environment
    text = environment.get("GLEVO_WORKERS", "").strip()
    if not text:
        return None
    try:
        width = int(text)
    except ValueError as error:
        raise MeasureError(f"GLEVO_WORKERS={text!r} is not a whole number") from error
    if width < 1:
        raise MeasureError(f"GLEVO_WORKERS={width} leaves no worker")
    return width


def pool_plan(environment=None, cpus=None):
    """Pool width and gate: GLEVO_WORKERS fixed and ungated, else a worker for each CPU we may use.

    signoff runs the corners of a bench, the ramp's decks and the other benches side by side, so
    without GLEVO_WORKERS each deck waits at the gate until a CPU is free of all of them.
    """
    width = requested_workers(environment)
    if width is not None:
        return width, None
    cpus = os.sched_getaffinity(0) if cpus is None else cpus
    return len(cpus), cpu_gate.Gate(cpus)


@dataclass
class Deck:
    label: str
    number: int
    seed: int
    scale: float
    schedule: list
    count: int
    save_preamp: bool


class SeedBook:
    """Hands out one seed a deck and refuses any seed that a deck of the bench already drew."""

    def __init__(self, first):
        self.next = first
        self.owners = {}

    def claim(self, seed, owner):
        if seed in self.owners:
            raise MeasureError(f"seed {seed} of {owner} was already drawn by {self.owners[seed]}, "
                               "so the two decks would repeat the same mismatch")
        self.owners[seed] = owner
        return seed

    def take(self, owner):
        seed = self.claim(self.next, owner)
        self.next += 1
        return seed

    def reserve(self, count):
        """First of count seeds set aside for decks that claim them later; take skips them."""
        first = self.next
        self.next += count
        return first


def plan_decks(book, label, scale, schedule, samples, save_preamp, first_seed=None, first_number=0):
    """Decks of samples comparators, numbered on from first_number, seeded on from first_seed if given."""
    decks = []
    for index, start in enumerate(range(0, samples, DECK_SAMPLES)):
        number = first_number + index
        owner = f"{label} deck {number}"
        seed = book.take(owner) if first_seed is None else book.claim(first_seed + index, owner)
        decks.append(Deck(label=label, number=number, seed=seed, scale=scale, schedule=schedule,
                          count=min(DECK_SAMPLES, samples - start), save_preamp=save_preamp))
    return decks


class Runner:
    """Runs the decks of a bench in a pool of single-threaded ngspice workers, one folder each.

    A stand-in for ngspice can take one deck at a time (simulate_deck, through the pool) or a
    whole batch's decks at once (simulate_batch, returning their decisions and preamp outputs in
    deck order). Scaled runs are written to a run file and read back unless run_files is off.
    """

    def __init__(self, setting, first_seed, workers, simulate_deck=None, gate=None, simulate_batch=None,
                 run_files=True):
        self.setting = setting
        self.seeds = SeedBook(first_seed)
        self.workers = workers
        self.gate = gate
        self.simulate_deck = simulate_deck or self.run_deck
        self.simulate_batch = simulate_batch
        self.run_files = run_files
        self.cpu = {}
        self.decks = 0
        self.fallbacks = 0
        self.started = time.monotonic()

    def run_deck(self, folder, deck):
        title = f"Glevo comparator offset, {deck.label} deck {deck.number}, scale {deck.scale}, {self.setting.corner}"
        text = deck_text(title, self.setting, deck.seed, deck.scale, deck.schedule, deck.count, deck.save_preamp)
        vectors, fallback, cpu = simulate(folder, text, len(deck.schedule))
        result, preamp = decisions(vectors, deck.count, len(deck.schedule), self.setting.vdd)
        return result, preamp, fallback, cpu

    def batch(self, label, scale, schedule, samples, save_preamp, first_seed=None, first_number=0):
        """Decisions and preamp outputs of samples comparators, in deck order whatever the pool width."""
        decks = plan_decks(self.seeds, label, scale, schedule, samples, save_preamp, first_seed, first_number)
        if self.simulate_batch is not None:
            self.cpu.setdefault(label, 0.0)
            self.decks += len(decks)
            return self.simulate_batch(decks)

        folders = queue.Queue()
        for worker in range(self.workers):
            folders.put(os.path.join(self.setting.folder, f"worker{worker}"))

        def run(deck):
            folder = folders.get()
            try:
                if self.gate is None:
                    return self.simulate_deck(folder, deck)
                with self.gate:
                    return self.simulate_deck(folder, deck)
            finally:
                folders.put(folder)

        results = []
        if self.workers == 1 and self.gate is None:
            results = [run(deck) for deck in decks]
        else:
            with ThreadPoolExecutor(max_workers=self.workers) as pool:
                futures = [pool.submit(run, deck) for deck in decks]
                try:
                    for future in futures:
                        results.append(future.result())
                except BaseException:
                    for future in futures:
                        future.cancel()
                    raise

        for _, _, fallback, cpu in results:
            self.cpu[label] = self.cpu.get(label, 0.0) + cpu
            self.fallbacks += fallback
        self.decks += len(decks)
        return (np.concatenate([result for result, _, _, _ in results]),
                np.concatenate([preamp for _, preamp, _, _ in results]))


# pilot

def pilot(runner):
    """Offsets of PILOT_SAMPLES comparators at s = 1 from a ramp at each end tap.

    The ramp passes through +/-18 mV, where the preamp outputs give the spread at s = 1.
    """
    ramp = [RAMP_START_MV + RAMP_STEP_MV * step for step in range(RAMP_STEPS)]
    schedule = [(LOW_TAP, overdrive) for overdrive in ramp] + [(HIGH_TAP, overdrive) for overdrive in ramp]
    decided, preamp = runner.batch("pilot", 1, schedule, PILOT_SAMPLES, save_preamp=True)
    taps, spreads = {}, {}
    plus = ramp.index(THRESHOLD_MV)
    minus = ramp.index(-THRESHOLD_MV)
    for name, columns in (("low", slice(0, RAMP_STEPS)), ("high", slice(RAMP_STEPS, 2 * RAMP_STEPS))):
        first = columns.start
        spreads[name] = sss.preamp_spread(preamp[:, first + plus], preamp[:, first + minus], THRESHOLD_MV)
        offsets = []
        for sample, row in enumerate(decided[:, columns]):
            try:
                offsets.append(sss.ramp_offset(row, RAMP_START_MV, RAMP_STEP_MV))
            except MeasureError as error:
                raise MeasureError(f"pilot sample {sample} at the {name} tap: {error}") from error
        taps[name] = sss.offset_statistics(offsets, RAMP_STEP_MV)
    return taps, spreads


def tap_volts(name):
    return {"low": LOW_TAP, "high": HIGH_TAP}[name]


# scaled runs

def write_run(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(sss.RUN_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", int(row[1]), int(row[2]), int(row[3]), f"{row[4]:.5f}", f"{row[5]:.5f}"])


class ScaledRuns:
    """Samples at +/- threshold_mv around tap at each scale, which fill can top up later.

    Each scale keeps a block of seeds for up to most samples, so its decks take the same seeds
    whether the scale is run at once or in stages.
    """

    def __init__(self, runner, label, tap, threshold_mv, scales, most):
        self.runner = runner
        self.label = label
        self.threshold_mv = threshold_mv
        self.schedule = [(tap, threshold_mv), (tap, -threshold_mv)]
        self.scales = list(scales)
        self.most = most
        self.blocks = [runner.seeds.reserve(math.ceil(most / DECK_SAMPLES)) for _ in self.scales]
        self.parts = []
        self.samples = 0

    def values(self):
        return np.concatenate([np.column_stack([np.full(len(decided), scale), first + np.arange(len(decided)),
                                                decided[:, :2], preamp[:, :2]])
                               for scale, first, decided, preamp in self.parts])

    def fill(self, samples):
        """Tally of every scale once each holds samples, adding new decks on new seeds."""
        if not self.samples < samples <= self.most:
            raise MeasureError(f"cannot fill {self.samples} samples a scale to {samples} (at most {self.most})")
        if self.samples % DECK_SAMPLES:
            raise MeasureError(f"{self.samples} samples a scale do not end on a whole deck")
        decks_done = self.samples // DECK_SAMPLES
        for number, (scale, first) in enumerate(zip(self.scales, self.blocks)):
            decided, preamp = self.runner.batch(f"{self.label}_s{number}", scale, self.schedule,
                                                samples - self.samples, True, first + decks_done, decks_done)
            self.parts.append((scale, self.samples, decided, preamp))
        self.samples = samples
        if not self.runner.run_files:
            return sss.run_tallies(self.values(), self.threshold_mv, f"{self.label} run")
        path = os.path.join(self.runner.setting.folder, f"{self.label}_run.csv")
        write_run(path, self.values())
        return sss.read_run(path, self.threshold_mv)


@dataclass
class Verdict:
    estimate: sss.Estimate
    tallies: list
    samples: int
    stopped: bool
    first_bound: float

    @property
    def p_fail(self):
        """The figure to judge: the bound where the corner stopped, else the estimate."""
        return self.estimate.p_fail_upper if self.stopped else self.estimate.p_fail


def stops(bound):
    return bound < STOP_BOUND


def verify(fill, reference=(), replicates=2000):
    """Estimate at VERIFY_SAMPLES a scale, filled to TAIL_SAMPLES unless its bound already stops the corner.

    fill(samples) tops every scale up to samples and returns the tallies.
    """
    tallies = fill(VERIFY_SAMPLES)
    estimate = sss.estimate(tallies, reference, replicates=replicates)
    if stops(estimate.p_fail_upper):
        return Verdict(estimate, tallies, VERIFY_SAMPLES, True, estimate.p_fail_upper)
    tallies = fill(TAIL_SAMPLES)
    return Verdict(sss.estimate(tallies, reference, replicates=replicates), tallies, TAIL_SAMPLES, False,
                   estimate.p_fail_upper)


def describe(tallies, reference, estimate):
    lines = [f"{'scale':>7} {'samples':>7} {'high':>5} {'low':>5} {'spread_mv':>9}"]
    lines += [f"{scale:7.3f} {'pilot':>7} {'':>5} {'':>5} {value:9.3f}" for scale, value in reference]
    for item in tallies:
        lines.append(f"{item.scale:7.3f} {item.samples:7d} {item.high_failures:5d} {item.low_failures:5d} "
                     f"{item.spread_mv:9.3f}")
    lines.append(f"probit through the origin: z_high {estimate.z_high:.3f} (P {estimate.p_high:.3e}), "
                 f"z_low {estimate.z_low:.3f} (P {estimate.p_low:.3e})")
    if estimate.p_sun is None:
        lines.append("three-parameter check (Sun et al.): not fitted, it needs 3 scales with failures")
    else:
        lines.append(f"three-parameter check (Sun et al.): P(s=1) {estimate.p_sun:.3e}")
    return lines


def tail_plan(runner):
    """Pilot of offset_tail, then its scaled runs at the worse tap, set up but not yet run."""
    taps, spreads = pilot(runner)
    worse = sss.worse_tap(taps, THRESHOLD_MV)
    mean, sigma = taps[worse]
    scales = sss.choose_scales(mean, sigma, THRESHOLD_MV, TAIL_SAMPLES, count=TAIL_SCALES)
    runs = ScaledRuns(runner, "tail", tap_volts(worse), THRESHOLD_MV, scales, TAIL_SAMPLES)
    return taps, worse, runs, [(1.0, spreads[worse])]


def tail_bench(setting, workers, gate=None, simulate_deck=None):
    runner = Runner(setting, TAIL_SEED, workers, simulate_deck, gate)
    taps, worse, runs, reference = tail_plan(runner)
    sigma = taps[worse][1]
    notes = [f"pilot at {name} tap: mean {m:+.3f} mV, sigma {s:.3f} mV" for name, (m, s) in taps.items()]
    notes.append(f"worse tap: {worse} ({tap_volts(worse)} V), scales {' '.join(f'{s:g}' for s in runs.scales)}")

    verdict = verify(runs.fill, reference)
    estimate = verdict.estimate
    notes += describe(verdict.tallies, reference, estimate)
    if verdict.stopped:
        sun = "not fitted" if estimate.p_sun is None else f"{estimate.p_sun:.3e}"
        notes.append(f"verify mode stopped at {verdict.samples} samples a scale: p_fail is the bootstrap 95% "
                     f"bound {estimate.p_fail_upper:.3e}, under {STOP_BOUND:g}; point estimate "
                     f"{estimate.p_fail:.3e}, three-parameter check {sun}")
    else:
        notes.append(f"verify mode filled to {verdict.samples} samples a scale, since the bound at "
                     f"{VERIFY_SAMPLES} was {verdict.first_bound:.3e}: p_fail is the point estimate")
    notes += cpu_notes(runner)
    figures = {"p_fail": verdict.p_fail, "p_fail_upper": estimate.p_fail_upper, "sigma_mv": sigma,
               "scale_samples": verdict.samples}
    return figures, notes


def mc_bench(setting, workers, gate=None):
    runner = Runner(setting, MC_SEED, workers, gate=gate)
    taps, spreads = pilot(runner)
    worse = sss.worse_tap(taps, THRESHOLD_MV)
    mean, sigma = taps[worse]
    threshold = round(sss.threshold_for(mean, sigma, MC_PROBABILITY), 2)

    # Scale as the offset_tail bench would at 18 mV, so the extrapolation spans the same range.
    scales = sss.choose_scales(mean, sigma, THRESHOLD_MV, MC_SCALED_SAMPLES, count=MC_SCALES)
    notes = [f"pilot at {name} tap: mean {m:+.3f} mV, sigma {s:.3f} mV" for name, (m, s) in taps.items()]
    notes.append(f"worse tap: {worse}, threshold {threshold} mV, scales {' '.join(f'{s:g}' for s in scales)}")

    tap = tap_volts(worse)
    decided, _ = runner.batch("plain", 1, [(tap, threshold), (tap, -threshold)], MC_PLAIN_SAMPLES,
                              save_preamp=False)
    plain_failures = int(np.sum(decided[:, 0] == 0) + np.sum(decided[:, 1] == 1))
    if plain_failures == 0:
        raise MeasureError(f"plain Monte Carlo saw no failure in {MC_PLAIN_SAMPLES} samples at {threshold} mV")
    plain = plain_failures / MC_PLAIN_SAMPLES
    notes.append(f"plain Monte Carlo: {plain_failures} failures in {MC_PLAIN_SAMPLES} samples, P {plain:.3e}")

    tallies = ScaledRuns(runner, "mc", tap, threshold, scales, MC_SCALED_SAMPLES).fill(MC_SCALED_SAMPLES)
    reference = [(1.0, spreads[worse])]
    estimate = sss.estimate(tallies, reference)
    notes += describe(tallies, reference, estimate)
    notes += cpu_notes(runner)
    return {"ratio": estimate.p_fail / plain}, notes


def seed_ranges(seeds):
    present = set(seeds)
    starts = [seed for seed in sorted(present) if seed - 1 not in present]
    ends = [seed for seed in sorted(present) if seed + 1 not in present]
    return ", ".join(f"{start} to {end}" if end > start else f"{start}" for start, end in zip(starts, ends))


def cpu_notes(runner):
    total = sum(runner.cpu.values())
    parts = ", ".join(f"{label} {seconds:.0f}" for label, seconds in runner.cpu.items())
    width = f"{runner.workers} worker(s)" if runner.gate is None else \
        f"up to {runner.workers} worker(s) as CPUs came free ({runner.gate.waits} waits)"
    lines = [f"{runner.decks} decks on {width}, seeds {seed_ranges(runner.seeds.owners)}, all distinct; "
             f"wall {time.monotonic() - runner.started:.0f} s",
             f"ngspice CPU seconds: {parts}; total {total:.0f}"]
    if runner.fallbacks:
        lines.append(f"{runner.fallbacks} deck(s) reached their operating point by the transient fallback")
    return lines


def with_sized_models(setting):
    """The setting on a FET library with one subcircuit for each size the decks use, and the netlist calling them.

    With the kit's library every transistor expands its own copy of each of its device's 40 to 48
    binned cards, which took about 80% of a deck's CPU. Cut to the bins in use, expansion and
    parsing still took half of it, so each size now gets its own subcircuit whose cards are shared
    by all its instances. The cards and the mismatch expressions are the kit's, and a deck reads
    the same nominal waveforms. The mismatch draws are as many and as wide, but ngspice hands them
    out in another order than with the kit's library.
    """
    sample = deck_text("sizes", setting, 1, 1.0, [(LOW_TAP, 0.0)], 1, False)
    try:
        with open(setting.netlist) as handle:
            netlist = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {setting.netlist}: {error}") from error
    sizes = kit_models.device_sizes([netlist, sample])
    header, names = kit_models.write_header(setting.header, sizes, setting.folder)
    sized_netlist = os.path.join(setting.folder, "cells_sized.spice")
    with open(sized_netlist, "w") as handle:
        handle.write(kit_models.rename_devices(netlist, names))
    return Setting(folder=setting.folder, header=header, netlist=sized_netlist, vdd=setting.vdd,
                   corner=setting.corner, devices=names)


def main(argv):
    benches = {"tail": tail_bench, "mc": mc_bench}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m glevo.offset_bench tail|mc", file=sys.stderr)
        return 2
    try:
        setting = with_sized_models(setting_from_environment())
        width, gate = pool_plan()
        figures, notes = benches[argv[0]](setting, width, gate)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"glevo.offset_bench {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
