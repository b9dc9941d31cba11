"""The real-number model in Icarus against answers worked out here, and its record analysis."""

import math
import os

import numpy as np
import pytest

from glevo import MeasureError, model_records, model_sim, post
from ideal_record import exact_sndr_db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.txt")
LSB = post.LSB
TAPS = 0.9 + LSB * np.arange(1, 16)
OMEGA = 2 * math.pi * model_sim.SNDR_FREQUENCY
PHASE = math.radians(model_sim.PHASE_DEG)
EDGES = np.arange(model_sim.SNDR_EDGES)
# samples whose codes are read at the last 64 edges
READ = slice(model_sim.SNDR_EDGES - post.SNDR_CODES - post.LATENCY, model_sim.SNDR_EDGES - post.LATENCY)


# parameter files

def read_parameters(path):
    values = {}
    for line in open(path):
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = fields[1]
    return values


def write_parameters(path, values, extra_lines=()):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")
        for line in extra_lines:
            handle.write(line + "\n")
    return str(path)


def variant(tmp_path, name="variant.txt", **changes):
    values = read_parameters(IDEAL)
    values.update({key: str(value) for key, value in changes.items()})
    return write_parameters(tmp_path / name, values)


# the record worked out here

def instants(sample_delay_ns=0.75):
    """Sampling instants of the sndr record, in ns."""
    edge = model_sim.CLOCK_DELAY_NS + model_sim.CLOCK_EDGE_NS / 2
    return edge + model_sim.PERIOD_NS * EDGES + sample_delay_ns


def source(time_ns):
    return 1.2 + model_sim.AMPLITUDE * np.sin(OMEGA * time_ns * 1e-9 + PHASE)


def quantise(held, thresholds=TAPS):
    held = np.asarray(held)[READ]
    nearest = np.min(np.abs(held[:, None] - np.asarray(thresholds)[None, :]))
    # the model follows the sine to about a microvolt, so a sample this close would be a coin toss
    assert nearest > 5e-5, f"a sample lies {nearest * 1e3:.3f} mV from a threshold"
    return np.sum(held[:, None] > np.asarray(thresholds)[None, :], axis=1)


def first_order(tau_ns, sample_delay_ns=0.75, track_delay_ns=0.30):
    """Held values of a first-order track from the held value before, as the sine's response."""
    response = 1 / (1 + 1j * OMEGA * tau_ns * 1e-9)

    def steady(time_ns):
        return 1.2 + model_sim.AMPLITUDE * abs(response) * np.sin(OMEGA * time_ns * 1e-9 + PHASE + np.angle(response))

    held, before = [], 1.2
    for instant in instants(sample_delay_ns):
        start = instant - sample_delay_ns - model_sim.PERIOD_NS / 2 + track_delay_ns
        before = steady(instant) + (before - steady(start)) * math.exp(-(instant - start) / tau_ns)
        held.append(before)
    return np.array(held)


def model_codes(parameters, folder, **options):
    return model_sim.sine_codes(parameters, str(folder), **options)[-post.SNDR_CODES:]


# conversions against the worked answer

def test_ideal_record_reads_the_ideal_quantiser(tmp_path):
    expected = quantise(source(instants()))
    codes = model_codes(IDEAL, tmp_path)
    assert np.array_equal(codes, expected)

    # an exact 4-bit quantizer reads 25.6 to 26.2 dB over the phase, and this record its own figure
    figure = exact_sndr_db(expected)
    assert 25.59 < figure < 26.22
    assert model_sim.record_sndr(IDEAL, str(tmp_path)) == pytest.approx(figure, abs=0.01)
    assert post.sndr_db(expected) == pytest.approx(figure, abs=0.01)


def test_sampler_gain_shrinks_the_signal(tmp_path):
    held = 1.2 + 0.9 * (source(instants()) - 1.2)
    expected = quantise(held)
    sndr = model_sim.record_sndr(variant(tmp_path, hold_c1=0.9), str(tmp_path))
    assert sndr == pytest.approx(post.sndr_db(expected), abs=0.01)

    # the gain error moves the figure, and twice or the opposite error would read otherwise
    assert post.sndr_db(expected) < post.sndr_db(quantise(source(instants()))) - 1.0
    for gain in (0.8, 1.1):
        assert abs(post.sndr_db(quantise(1.2 + gain * (source(instants()) - 1.2))) - sndr) > 0.3


def test_sampler_curvature_and_pedestal(tmp_path):
    x = source(instants()) - 1.2
    held = 1.2 - 0.004 + 1.0 * x + 0.3 * x ** 2 - 0.5 * x ** 3
    path = variant(tmp_path, hold_c0=-0.004, hold_c2=0.3, hold_c3=-0.5)
    assert np.array_equal(model_codes(path, tmp_path), quantise(held))


def test_thresholds_up_half_an_lsb(tmp_path):
    thresholds = TAPS + LSB / 2
    expected = quantise(source(instants()), thresholds)
    path = variant(tmp_path, **{f"threshold_{k}": thresholds[k - 1] for k in range(1, 16)})
    codes = model_codes(path, tmp_path)
    assert np.array_equal(codes, expected)
    assert post.sndr_db(codes) == pytest.approx(post.sndr_db(expected), abs=0.01)
    assert post.sndr_db(expected) < post.sndr_db(quantise(source(instants()))) - 1.0


@pytest.mark.parametrize("move", [0.015, -0.015])
def test_one_threshold_moved(tmp_path, move):
    thresholds = TAPS.copy()
    thresholds[7] += move
    expected = quantise(source(instants()), thresholds)
    codes = model_codes(variant(tmp_path, threshold_8=thresholds[7]), tmp_path)
    assert np.array_equal(codes, expected)
    assert post.sndr_db(codes) == pytest.approx(post.sndr_db(expected), abs=0.01)
    assert not np.array_equal(expected, quantise(source(instants()), TAPS))


def encoded(held, thresholds):
    """Codes after majority-of-three bubble correction and a one-hot top edge."""
    codes = []
    for value in np.asarray(held)[READ]:
        padded = [1] + [int(value > threshold) for threshold in thresholds] + [0]
        level = [0] * 17
        for k in range(1, 16):
            level[k] = int(padded[k - 1] + padded[k] + padded[k + 1] >= 2)
        code = 0
        for k in range(1, 16):
            if level[k] and not level[k + 1]:
                code |= k
        codes.append(code)
    return np.array(codes)


def test_encoder_removes_a_bubble(tmp_path):
    # threshold 8 above threshold 9, so samples near 1.255 V read t8 = 0 and t9 = 1
    thresholds = TAPS.copy()
    thresholds[7] = 1.26
    held = source(instants())
    expected = encoded(held, thresholds)
    assert np.sum((held[READ] > thresholds[8]) & (held[READ] < thresholds[7])) >= 2
    assert np.array_equal(expected, quantise(held, thresholds))
    codes = model_codes(variant(tmp_path, threshold_8=1.26), tmp_path)
    assert np.array_equal(codes, expected)


def test_set_threshold_overrides_the_file(tmp_path):
    thresholds = TAPS.copy()
    thresholds[9] -= 0.02
    expected = quantise(source(instants()), thresholds)
    codes = model_codes(IDEAL, tmp_path, override=(10, thresholds[9]))
    assert np.array_equal(codes, expected)
    assert not np.array_equal(expected, quantise(source(instants())))


def test_track_time_constant_follows_a_first_order_filter(tmp_path):
    held = first_order(0.3)
    expected = quantise(held)
    sndr = model_sim.record_sndr(variant(tmp_path, tau_ns=0.3), str(tmp_path))
    assert sndr == pytest.approx(post.sndr_db(expected), abs=0.01)
    assert np.array_equal(model_codes(variant(tmp_path, tau_ns=0.3), tmp_path), expected)

    # the filter costs about 1 dB here, and half or twice the time constant would read otherwise
    assert post.sndr_db(expected) < post.sndr_db(quantise(source(instants()))) - 0.5
    for tau in (0.15, 0.6):
        assert not np.array_equal(quantise(first_order(tau)), expected)


def stepped_track(tau_ns, slope, step=1e-3, sample_delay_ns=0.75, track_delay_ns=0.30):
    """Held values of a track whose time constant follows vin, integrated in 1 ps steps."""
    held, value = [], 1.2
    for instant in instants(sample_delay_ns):
        start = instant - sample_delay_ns - model_sim.PERIOD_NS / 2 + track_delay_ns
        count = int(round((instant - start) / step))
        middles = start + step * (np.arange(count) + 0.5)
        inputs = source(middles)
        decays = np.exp(-step / (tau_ns + slope * (inputs - 1.2)))
        for level, decay in zip(inputs, decays):
            value = level + (value - level) * decay
        held.append(value)
    return np.array(held)


def test_track_time_constant_slope(tmp_path):
    # tau 0.3 ns at 1.2 V, 0.1 ns at 1.5 V and 0.5 ns at 0.9 V
    slope = -0.6667
    held = stepped_track(0.3, slope)
    codes = model_codes(variant(tmp_path, tau_ns=0.3, tau_slope_ns_per_v=slope), tmp_path)
    assert np.array_equal(codes, quantise(held))
    assert not np.array_equal(codes, quantise(first_order(0.3)))

    # the top of the sine, where tau is short, is followed more closely than the bottom
    error = np.abs(held - source(instants()))[READ]
    level = source(instants())[READ]
    assert np.mean(error[level > 1.4]) < 0.5 * np.mean(error[level < 1.0])


def test_wake_holds_the_codes_at_zero(tmp_path):
    # en rises 0.3 ns after edge 2, and wake_ns runs to the clk edge that reads the first valid
    # code, whose sample was taken two edges before
    wake = 50.0
    enable = model_sim.CLOCK_DELAY_NS + model_sim.CLOCK_EDGE_NS / 2 + 2 * model_sim.PERIOD_NS + 0.3
    reads = model_sim.CLOCK_DELAY_NS + model_sim.CLOCK_EDGE_NS / 2 + model_sim.PERIOD_NS * EDGES
    first = int(np.argmax(reads >= enable + wake))
    assert 0 < first < len(reads) - 1
    parameters = variant(tmp_path, wake_ns=wake)
    codes = model_sim.sine_codes(parameters, str(tmp_path), enable_edge=2)
    samples = np.sum(source(instants())[:, None] > TAPS[None, :], axis=1)
    assert np.all(codes[:first] == 0)
    assert np.array_equal(codes[first:], samples[first - post.LATENCY:-post.LATENCY])
    assert samples[first - post.LATENCY] != 0

    # en high from time 0 is the operating point of a running converter, with no wake-up
    assert np.array_equal(model_codes(parameters, tmp_path), quantise(source(instants())))


def test_power_down_clears_the_codes_until_the_encoder_restarts(tmp_path):
    # en falls after edge 30 and rises after edge 40 with clk high, so latch rises with en and the
    # synchroniser releases on the latch edge after edge 41; sample 41 is the first read again
    codes = model_sim.sine_codes(IDEAL, str(tmp_path), sleep=(30, 40))
    samples = np.sum(source(instants())[:, None] > TAPS[None, :], axis=1)
    assert np.array_equal(codes[20:31], samples[18:29])
    assert np.all(codes[31:43] == 0)
    assert np.array_equal(codes[43:], samples[41:-post.LATENCY])
    assert np.any(samples[29:41] != 0)


# offsets

def offset_draws(parameters, folder, first_seed, seeds):
    program = model_sim.compile_bench("offset_draws", str(folder))
    model_sim.run_bench(program, str(folder), {"parameters": parameters, "first_seed": first_seed,
                                               "seeds": seeds, "draws": "draws.txt"}, 60)
    rows = np.loadtxt(os.path.join(str(folder), "draws.txt"), ndmin=2)
    return rows[:, 0].astype(int), rows[:, 1:]


def test_offset_draws_are_gaussian_seeded_and_independent(tmp_path):
    sigma = 0.003
    path = variant(tmp_path, offset_sigma_v=sigma)
    seeds, offsets = offset_draws(path, tmp_path, 1, 300)
    assert list(seeds) == list(range(1, 301))
    assert np.std(offsets) == pytest.approx(sigma, rel=0.05)
    assert abs(np.mean(offsets)) < 0.1 * sigma
    assert np.mean(np.abs(offsets) > 2 * sigma) == pytest.approx(0.0455, abs=0.015)

    # neighbouring seeds and neighbouring comparators draw unrelated offsets
    assert abs(np.corrcoef(offsets[:-1, 0], offsets[1:, 0])[0, 1]) < 0.2
    correlation = np.corrcoef(offsets.T)
    assert np.max(np.abs(correlation - np.eye(15))) < 0.2

    # a seed drawn again repeats its offsets
    _, again = offset_draws(path, tmp_path / "again", 7, 1)
    assert np.allclose(again[0], offsets[6], atol=1e-12)


def test_offsets_are_zero_without_a_draw(tmp_path):
    path = variant(tmp_path, offset_sigma_v=0.003)
    assert np.array_equal(model_codes(path, tmp_path), quantise(source(instants())))


# static ramp

def test_ramp_reads_a_moved_threshold(tmp_path):
    path = variant(tmp_path, threshold_5=TAPS[4] + LSB / 4)
    seeds, records = model_records.ramp_record(path, str(tmp_path), first_seed=0, draws=1)
    dnl, inl, missing = model_records.draw_linearity(model_records.ramp_levels(), records[0])
    resolution = 1 / 64
    assert dnl[3] == pytest.approx(0.25, abs=resolution)
    assert dnl[4] == pytest.approx(-0.25, abs=resolution)
    assert np.all(np.abs(np.delete(dnl, [3, 4])) <= resolution)
    assert inl[4] == pytest.approx(0.25, abs=resolution)
    assert missing == []


def test_ramp_with_offsets_reads_them(tmp_path):
    path = variant(tmp_path, offset_sigma_v=0.003)
    seeds, records = model_records.ramp_record(path, str(tmp_path / "ramp"), first_seed=5, draws=2)
    _, offsets = offset_draws(path, tmp_path / "draws", 5, 2)
    levels = model_records.ramp_levels()
    for record, offset in zip(records, offsets):
        transitions = post.transition_levels(levels, record)
        assert np.allclose(transitions, TAPS + offset, atol=model_records.RAMP_STEP)


# failures

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.record_sndr(str(tmp_path / "none.txt"), str(tmp_path))


@pytest.mark.parametrize("case", ["missing", "repeated", "garbled", "unknown", "extra", "tau"])
def test_bad_parameter_file_fails(tmp_path, case):
    values = read_parameters(IDEAL)
    extra = []
    if case == "missing":
        del values["threshold_9"]
    elif case == "repeated":
        extra = ["hold_c1 1.0"]
    elif case == "garbled":
        values["tau_ns"] = "0.3x"
    elif case == "unknown":
        extra = ["threshold_16 1.5"]
    elif case == "extra":
        values["wake_ns"] = "0 5"
    else:
        values["tau_ns"] = "0"
    path = write_parameters(tmp_path / "bad.txt", values, extra)
    with pytest.raises(MeasureError):
        model_sim.record_sndr(path, str(tmp_path))


@pytest.mark.parametrize("text", ["", "0 3\n1 x\n", "0 3\n2 4\n", "0 3\n1 16\n", "0 3\n1 4 5\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_sim.read_codes(str(path), 2)


# analysis

def test_spectrum_figures_known_record():
    count, signal = 256, 31
    n = np.arange(count)
    record = np.sin(2 * np.pi * signal * n / count)
    spurs = {5: 0.01, 100: 0.02}
    for spur, amplitude in spurs.items():
        record = record + amplitude * np.sin(2 * np.pi * spur * n / count)
    figures = model_records.spectrum_figures(record, signal)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(1 / (0.01 ** 2 + 0.02 ** 2)), abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(1 / 0.02), abs=1e-6)
    assert figures["spur_bin"] == 100

    # the larger spur is picked whichever bin holds it
    record = np.sin(2 * np.pi * signal * n / count) + 0.02 * np.sin(2 * np.pi * 5 * n / count) \
        + 0.01 * np.sin(2 * np.pi * 100 * n / count)
    assert model_records.spectrum_figures(record, signal)["spur_bin"] == 5


@pytest.mark.parametrize("record, signal", [(np.zeros(64), 31), (np.sin(np.arange(64)), 32), (np.ones(4), 1)])
def test_spectrum_refuses_bad_records(record, signal):
    with pytest.raises(MeasureError):
        model_records.spectrum_figures(record, signal)


def test_draw_linearity_known_staircase():
    levels = 0.9 + 0.001 * np.arange(600)
    transitions = TAPS.copy()
    transitions[6] += 0.010
    transitions[9] = transitions[10]
    codes = np.sum(levels[:, None] > transitions[None, :], axis=1)
    dnl, inl, missing = model_records.draw_linearity(levels, codes)
    assert missing == [10]
    lsb = (transitions[-1] - transitions[0]) / 14
    assert dnl[6] == pytest.approx(-0.010 / lsb, abs=0.03)
    assert dnl[5] == pytest.approx(0.010 / lsb, abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_summary_picks_the_worst_draw(order):
    dnls = [np.array([0.1, -0.2]), np.array([0.7, 0.0]), np.array([-1.0, 0.3])][::order]
    inls = [np.array([0.1]), np.array([0.4]), np.array([0.9])][::order]
    missing = [[], [], [1]][::order]
    seeds = [11, 12, 13][::order]
    summary = model_records.ramp_summary(seeds, dnls, inls, missing)
    assert summary["dnl_within_share"] == pytest.approx(1 / 3)
    assert summary["no_missing_share"] == pytest.approx(2 / 3)
    assert summary["dnl_worst_lsb"] == 1.0
    assert summary["dnl_worst_seed"] == 13
    assert summary["inl_worst_lsb"] == 0.9


def test_ramp_summary_refuses_nothing():
    with pytest.raises(MeasureError):
        model_records.ramp_summary([], [], [], [])


@pytest.mark.parametrize("text", ["1 " + "0" * 11 + "\n", "1 " + "0" * 10 + "g\n", "x " + "0" * 12 + "\n", ""])
def test_garbled_ramp_fails(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_records.read_ramp(str(path), 1, 10)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sim.compile_bench("no_such_record", str(tmp_path))


def test_cli_prints_the_figure_and_fails_on_a_bad_file(tmp_path, capsys):
    assert model_sim.main([IDEAL, str(tmp_path / "good")]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("sndr_db = ")
    assert float(printed.split()[2]) == pytest.approx(exact_sndr_db(quantise(source(instants()))), abs=0.01)
    assert model_sim.main([str(tmp_path / "none.txt"), str(tmp_path / "bad")]) == 1
    assert model_sim.main([IDEAL]) == 2
