"""Post scripts of the whole-circuit benches on synthetic waves with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from glevo import MeasureError, post
from ideal_record import exact_sndr_db

VDD = 1.8
PERIOD = 4e-9
DELAY = 1e-9
EDGE = 100e-12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLEAN_LOG = "Initial Transient Solution\n"
FALLBACK_LOG = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")


# synthetic records

class Wave:
    """Piecewise-linear signals on ngspice-like non-uniform timepoints."""

    def __init__(self, periods, seed=1):
        self.periods = periods
        self.stop = DELAY + periods * PERIOD
        self.signals = {}
        self.generator = np.random.default_rng(seed)
        clock_t, clock_v = [0.0], [0.0]
        for n in range(periods):
            start = DELAY + n * PERIOD
            clock_t += [start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE]
            clock_v += [0.0, VDD, VDD, 0.0]
        self.signals["v(clk)"] = (clock_t, clock_v)

    def sampling_edge(self, n):
        return DELAY + n * PERIOD + EDGE / 2

    def steps(self, name, times, values, initial, ramp=50e-12):
        """A signal that moves to values[i] over ramp from times[i]."""
        points_t, points_v = [0.0], [initial]
        previous = initial
        for time, value in zip(times, values):
            points_t += [time, time + ramp]
            points_v += [previous, value]
            previous = value
        self.signals[name] = (points_t, points_v)

    def codes(self, read_codes, change=0.75):
        """Bits that hold read_codes[n] at rising edge n; they change after the falling edge before it."""
        times = [self.sampling_edge(n - 1) + change * PERIOD for n in range(1, len(read_codes))]
        for bit, name in zip((8, 4, 2, 1), post.BITS):
            levels = [VDD if code & bit else 0.0 for code in read_codes]
            self.steps(name, times, levels[1:], levels[0])

    def write(self, path, dense=None, log=CLEAN_LOG):
        """wave.txt at path, and beside it a run.log whose operating point was found directly."""
        if log is not None:
            (path.parent / "run.log").write_text(log)
        breaks = np.concatenate([np.asarray(t) for t, _ in self.signals.values()])
        spacing = self.generator.uniform(2e-12, 60e-12, int(self.stop / 2e-12))
        grid = np.cumsum(spacing)
        grid = grid[grid < self.stop]
        if dense is not None:
            grid = np.concatenate([grid, dense])
        time = np.unique(np.concatenate([[0.0], grid, breaks[breaks <= self.stop], [self.stop]]))
        names = ["time"] + list(self.signals)
        columns = [time] + [np.interp(time, *self.signals[name]) for name in self.signals]
        with open(path, "w") as handle:
            handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
            for row in zip(*columns):
                handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
        return path


def quantize(vin):
    return int(np.clip(np.floor((vin - post.VREFN) / post.LSB), 0, 15))


def run_post(bench, folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    if vdd is None:
        environment.pop("SIGNOFF_VDD", None)
    else:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "glevo.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# sndr

def sine_wave(phase, periods=post.SNDR_CONVERSIONS, power=None):
    wave = Wave(periods)
    amplitude = 0.3 * 10 ** (-0.5 / 20)
    frequency = 31 / 64 / PERIOD
    samples = [1.2 + amplitude * math.sin(2 * math.pi * frequency * wave.sampling_edge(n) + phase)
               for n in range(periods)]
    read = [0] * post.LATENCY + [quantize(v) for v in samples[:-post.LATENCY]]
    wave.codes(read)
    wave.read = read[-64:]
    if power is not None:
        wave.signals["psupply"] = power(wave)
    return wave


def test_exact_sndr_known_record():
    n = np.arange(64)
    codes = 7.0 * np.sin(2 * np.pi * 31 * n / 64 + 0.3) + 0.7 * np.sin(2 * np.pi * 5 * n / 64)
    assert exact_sndr_db(codes) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("phase", [0.0, 0.4, 1.1, 2.3, 3.0, 4.4, 5.9])
def test_ideal_quantizer_sndr(tmp_path, phase):
    wave = sine_wave(phase)
    wave.write(tmp_path / "wave.txt")
    result = run_post("sndr_400", tmp_path)
    assert result.returncode == 0, result.stderr
    # over the phase an exact 4-bit quantizer reads 25.6 to 26.2 dB, and each record its own figure
    expected = exact_sndr_db(wave.read)
    assert 25.59 < expected < 26.22
    assert figures_of(result.stdout)["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_sndr_known_tone():
    n = np.arange(64)
    codes = 7.5 + 7.0 * np.sin(2 * np.pi * 31 * n / 64 + 0.3) + 0.7 * np.sin(2 * np.pi * 5 * n / 64)
    assert post.sndr_db(codes) == pytest.approx(20.0, abs=0.01)
    codes = 7.5 + 7.0 * np.sin(2 * np.pi * 31 * n / 64) + 0.7 * np.sin(2 * np.pi * 32 * n / 64 + 0.5 * np.pi)
    assert post.sndr_db(codes) == pytest.approx(20.0 - 3.01, abs=0.02)


def test_sndr_refuses_short_record(tmp_path):
    sine_wave(0.5, periods=60).write(tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="conversions"):
        post.measure("sndr_400", tmp_path, VDD)


def window_power(wave):
    """5 mW with 2 mW more in the first quarter of every period, 100 mW outside the window."""
    first = wave.periods - 64 - post.LATENCY
    start, stop = wave.sampling_edge(first), wave.sampling_edge(first + 64)
    times, values = [0.0, start - 1e-12], [0.1, 0.1]
    for n in range(first, first + 64):
        edge = wave.sampling_edge(n)
        times += [edge, edge + 1e-12, edge + PERIOD / 4, edge + PERIOD / 4 + 1e-12]
        values += [0.1 if n == first else 0.005, 0.007, 0.007, 0.005]
    times += [stop, stop + 1e-12, wave.stop]
    values += [0.005, 0.1, 0.1]
    return times, values


def test_power_is_time_weighted_over_the_window(tmp_path):
    wave = sine_wave(1.0, power=window_power)
    first = wave.periods - 64 - post.LATENCY
    # crowd timepoints into the high quarters so a plain mean of rows reads high
    dense = np.concatenate([wave.sampling_edge(n) + np.linspace(0.01, 0.99, 200) * PERIOD / 4
                            for n in range(first, first + 64)])
    wave.write(tmp_path / "wave.txt", dense=dense)
    result = run_post("sndr", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["power_mw"] == pytest.approx(5.5, abs=0.02)
    assert figures["sndr_db"] == pytest.approx(exact_sndr_db(wave.read), abs=0.01)


# ramp

def test_ramp_non_monotonic_record_uses_code_density():
    levels = np.arange(40) * 1.0
    codes = np.array([0] * 10 + [1] * 10 + [2] * 20)
    codes[12] = 0
    codes[25] = 1
    found = post.transition_levels(levels, codes, count=3)
    # 11 samples below code 1 and 21 below code 2, whatever their order
    assert found == pytest.approx([10.5, 20.5])


# wake

def wake_wave(codes_after, enable_edge=10, periods=40, charged=None):
    """The bench's record, its taps at vrefn until en rises, or tap k at volts where charged = (k, volts)."""
    wave = Wave(periods)
    enable = wave.sampling_edge(enable_edge) + 0.2e-9
    wave.steps("v(en)", [enable - 50e-12], [VDD], 0.0, ramp=100e-12)
    for k in range(1, post.TAPS + 1):
        start = charged[1] if charged is not None and charged[0] == k else post.VREFN
        wave.steps(f"v(xadc.r{k})", [enable + 0.1e-9], [post.VREFN + k * post.LSB], start, ramp=10e-9)
    reads = [1] * (enable_edge + 1) + list(codes_after)
    reads += [reads[-1]] * (periods - len(reads))
    wave.codes(reads[:periods])
    return wave, enable


def test_wake_time(tmp_path):
    after = [0, 0, 15, 15, 3, 7, 8, 6, 7, 7]
    wave, enable = wake_wave(after)
    wave.write(tmp_path / "wave.txt")
    result = run_post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    # the first good read is the sixth edge after en, which rose 0.2 ns after an edge
    assert figures_of(result.stdout)["wake_ns"] == pytest.approx(6 * 4 - 0.2, abs=0.01)


def test_wake_late_excursion_counts(tmp_path):
    wave, _ = wake_wave([0, 7, 7, 7, 9, 7, 7, 7, 7])
    wave.write(tmp_path / "wave.txt")
    figures, _ = post.measure("wake", tmp_path, VDD)
    assert figures["wake_ns"] == pytest.approx(6 * 4 - 0.2, abs=0.01)


def test_wake_dead_ladder_reads_past_the_limit(tmp_path):
    wave, enable = wake_wave([0, 15, 15, 15])
    wave.write(tmp_path / "wave.txt")
    result = run_post("wake", tmp_path)
    assert result.returncode == 0, result.stderr
    span = wave.stop - enable
    assert span > 100e-9
    assert figures_of(result.stdout)["wake_ns"] == pytest.approx(1e9 * span, abs=0.01)
    assert "lower bound" in result.stdout


def test_wake_dead_ladder_in_a_short_record_fails(tmp_path):
    wave, _ = wake_wave([0, 15, 15, 15], enable_edge=10, periods=35)
    wave.write(tmp_path / "wave.txt")
    result = run_post("wake", tmp_path)
    assert result.returncode != 0
    assert "last code read is 15" in result.stderr


@pytest.mark.parametrize("volts, refused", [(0.9 + 0.9 * 0.0375, False), (0.9 + 1.2 * 0.0375, True),
                                            (0.9 - 1.2 * 0.0375, True)])
def test_wake_refuses_a_charged_tap(tmp_path, volts, refused):
    wave, _ = wake_wave([0, 0, 15, 15, 3, 7, 8, 6, 7, 7], charged=(9, volts))
    wave.write(tmp_path / "wave.txt")
    result = run_post("wake", tmp_path)
    if refused:
        assert result.returncode != 0
        assert "tap 9 is at" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert figures_of(result.stdout)["wake_ns"] == pytest.approx(6 * 4 - 0.2, abs=0.01)


def test_wake_needs_its_taps(tmp_path):
    wave, _ = wake_wave([0, 7, 7])
    del wave.signals["v(xadc.r15)"]
    wave.write(tmp_path / "wave.txt")
    result = run_post("wake", tmp_path)
    assert result.returncode != 0
    assert "v(xadc.r15)" in result.stderr


def test_wake_needs_a_read_after_enable(tmp_path):
    wave, _ = wake_wave([7], enable_edge=39, periods=40)
    wave.write(tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="no code is read"):
        post.measure("wake", tmp_path, VDD)


# power-up

def powerup_wave(errors, periods=30, ramp_end=3.3e-9):
    """A slow input from 0.91 V whose codes are ideal but for errors[n] added at conversion n."""
    wave = Wave(periods)
    wave.steps("v(avdd)", [0.0], [VDD], 0.0, ramp=ramp_end)
    wave.steps("v(en)", [0.0], [VDD], 0.0, ramp=ramp_end)
    wave.steps("boost", [0.0], [1.2], 0.0, ramp=20e-9)
    levels = [0.91 + 0.019 * n for n in range(periods)]
    wave.steps("v(vsrc)", [wave.sampling_edge(n) + 1e-9 for n in range(periods - 1)], levels[1:], levels[0],
               ramp=100e-12)
    codes = [quantize(level) + (errors[n] if n < len(errors) else 0) for n, level in enumerate(levels)]
    wave.codes([0] * post.LATENCY + codes[:-post.LATENCY])
    return wave, ramp_end


def test_powerup_first_good_conversion(tmp_path):
    wave, _ = powerup_wave([3, -2, 0, 5, 1, -1, 0])
    wave.write(tmp_path / "wave.txt")
    result = run_post("powerup", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # conversion 3 is the last miss, so conversion 4, sampled at edge 4, is the first good one
    assert figures["missed_conversions"] == 3
    supplied = 0.9 * 3.3e-9
    assert figures["first_good_ns"] == pytest.approx(1e9 * (wave.sampling_edge(4) - supplied), abs=0.02)
    assert figures["boost_first_v"] == pytest.approx(1.2 * wave.sampling_edge(0) / 20e-9, abs=0.01)


def test_powerup_late_miss_counts(tmp_path):
    early, _ = powerup_wave([0, 0, 2])
    late, _ = powerup_wave([2, 0, 0, 0, 0, 0, 0, 0, 0, 0, -2])
    early.write(tmp_path / "wave.txt")
    first_early = post.measure("powerup", tmp_path, VDD)[0]["first_good_ns"]
    late.write(tmp_path / "wave.txt")
    first_late = post.measure("powerup", tmp_path, VDD)[0]["first_good_ns"]
    assert first_late - first_early == pytest.approx(8 * 4, abs=0.02)


def test_powerup_never_settled_fails(tmp_path):
    wave, _ = powerup_wave([0] * 26 + [4, 4, 4, 4])
    wave.write(tmp_path / "wave.txt")
    with pytest.raises(MeasureError, match="never settled"):
        post.measure("powerup", tmp_path, VDD)


def test_powerup_needs_its_columns(tmp_path):
    wave, _ = powerup_wave([])
    del wave.signals["boost"]
    wave.write(tmp_path / "wave.txt")
    result = run_post("powerup", tmp_path)
    assert result.returncode != 0
    assert "boost" in result.stderr


def test_ideal_codes_known_levels():
    assert list(post.ideal_codes([0.85, 0.9374, 0.9376, 1.2001, 1.4626, 1.6])) == [0, 0, 1, 8, 15, 15]


# powerdown

def powerdown_wave(tmp_path, log_text="Initial Transient Solution\n"):
    wave = Wave(120)
    fall = wave.sampling_edge(10) + 1.3e-9
    wave.steps("v(en)", [fall - 50e-12], [0.0], VDD, ramp=100e-12)
    wave.codes([5] * 120)
    start = wave.sampling_edge(10 + 26)
    stop = wave.sampling_edge(10 + 26 + 25)
    wave.signals["iavdd"] = ([0.0, start - 1e-12, start, stop, stop + 1e-12, wave.stop],
                             [1e-3, 1e-3, 3e-6, 3e-6, 1e-3, 1e-3])
    wave.write(tmp_path / "wave.txt")
    (tmp_path / "run.log").write_text(log_text)
    return start, fall


def test_powerdown_current(tmp_path):
    start, fall = powerdown_wave(tmp_path)
    assert start - fall >= 100e-9
    assert start - PERIOD - fall < 100e-9
    result = run_post("powerdown", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["iavdd_ua"] == pytest.approx(3.0, abs=0.05)


def test_powerdown_needs_run_log(tmp_path):
    powerdown_wave(tmp_path)
    os.remove(tmp_path / "run.log")
    result = run_post("powerdown", tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


# operating point

def bench_record(bench, folder, log):
    """A record that each bench's post reads as good, with run.log holding log."""
    if bench == "wake":
        wave, _ = wake_wave([0, 0, 15, 15, 3, 7, 8, 6, 7, 7])
    elif bench == "powerdown":
        powerdown_wave(folder, log_text=log)
        return
    else:
        wave = sine_wave(1.0, power=window_power)
    wave.write(folder / "wave.txt", log=log)


@pytest.mark.parametrize("bench", ["sndr", "sndr_400", "wake", "powerdown"])
def test_bench_refuses_transient_operating_point(tmp_path, bench):
    bench_record(bench, tmp_path, CLEAN_LOG)
    assert run_post(bench, tmp_path).returncode == 0
    bench_record(bench, tmp_path, FALLBACK_LOG)
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "fell back to a transient one" in result.stderr


@pytest.mark.parametrize("bench", ["sndr", "sndr_400", "wake"])
@pytest.mark.parametrize("log", [None, ""])
def test_bench_needs_its_run_log(tmp_path, bench, log):
    bench_record(bench, tmp_path, log)
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "run.log" in result.stderr


# missing and garbled input

def test_missing_wave(tmp_path):
    result = run_post("sndr", tmp_path)
    assert result.returncode != 0
    assert "wave.txt" in result.stderr


def test_missing_column(tmp_path):
    sine_wave(0.5).write(tmp_path / "wave.txt")
    result = run_post("sndr", tmp_path)
    assert result.returncode != 0
    assert "psupply" in result.stderr


def test_unset_supply(tmp_path):
    sine_wave(0.5).write(tmp_path / "wave.txt")
    result = run_post("sndr_400", tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("damage", ["nan", "short", "text", "empty", "header"])
def test_garbled_wave(tmp_path, damage):
    path = sine_wave(0.5).write(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[500] = lines[500].rsplit(" ", 1)[0] + " nan"
    elif damage == "short":
        lines[500] = lines[500].rsplit(" ", 1)[0]
    elif damage == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "empty":
        lines = []
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    result = run_post("sndr_400", tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_unknown_bench(tmp_path):
    result = run_post("noise", tmp_path)
    assert result.returncode != 0


def test_a_wave_needs_time_and_a_table_does_not(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("frequency onoise_spectrum\n1e3 4e-9\n1e4 3e-9\n")
    assert list(post.read_table(path, ("frequency", "onoise_spectrum"))["onoise_spectrum"]) == [4e-9, 3e-9]
    with pytest.raises(MeasureError, match="needs its time column"):
        post.read_wave(path, ("frequency",))
