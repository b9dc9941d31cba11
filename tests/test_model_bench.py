"""Measurements of the model bench on records with known answers, without ngspice."""

import math
import os

import numpy as np
import pytest

from glevo import MeasureError, model_bench as bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


# static transfer

def test_known_cubic_is_recovered():
    coefficients = [0.004, 0.995, -0.02, 0.05]
    vtrack = np.linspace(0.9, 1.5, 18)
    held = bench.transfer(coefficients, vtrack)
    fitted, residual = bench.fit_transfer(vtrack, held)
    assert fitted == pytest.approx(coefficients, abs=1e-9)
    assert residual < 1e-9


def test_transfer_is_about_the_centre():
    # a pure offset of 5 mV must land in c0 alone, and a gain of 0.9 in c1 alone
    vtrack = np.linspace(0.9, 1.5, 10)
    fitted, _ = bench.fit_transfer(vtrack, 1.2 + 0.005 + 0.9 * (vtrack - 1.2))
    assert fitted == pytest.approx([0.005, 0.9, 0.0, 0.0], abs=1e-9)


def test_inverse_transfer_round_trip():
    coefficients = [0.004, 0.995, -0.02, 0.05]
    vtrack = np.linspace(0.9, 1.5, 7)
    assert bench.inverse_transfer(coefficients, bench.transfer(coefficients, vtrack)) == pytest.approx(vtrack, abs=1e-12)


def test_transfer_that_folds_back_fails():
    vtrack = np.linspace(0.9, 1.5, 12)
    held = 1.2 + (vtrack - 1.2) - 8 * (vtrack - 1.2) ** 3
    with pytest.raises(MeasureError, match="not monotonic"):
        bench.fit_transfer(vtrack, held)


@pytest.mark.parametrize("vtrack, held", [
    ([0.9, 1.0, 1.1], [0.9, 1.0, 1.1]),
    (np.linspace(0.9, 1.5, 8), np.linspace(0.9, 1.5, 7)),
    (np.linspace(0.9, 1.5, 8), [1.0, 1.1, float("nan"), 1.2, 1.3, 1.4, 1.45, 1.5]),
])
def test_short_or_garbled_transfer_fails(vtrack, held):
    with pytest.raises(MeasureError):
        bench.fit_transfer(vtrack, held)


# track time constant

@pytest.mark.parametrize("step", [0.3, -0.3])
def test_time_constant_of_a_known_residual(step):
    # 2 ns of track at 0.4 ns leaves exp(-5) of the step
    residual = step * math.exp(-5)
    assert bench.residual_time_constant(2e-9, step, residual) == pytest.approx(0.4e-9, rel=1e-12)


def test_longer_window_same_residual_is_slower():
    assert (bench.residual_time_constant(4e-9, 0.3, 0.001) / bench.residual_time_constant(2e-9, 0.3, 0.001)
            == pytest.approx(2.0))


@pytest.mark.parametrize("window, step, residual", [
    (2e-9, 0.3, -0.001),
    (2e-9, -0.3, 0.001),
    (2e-9, 0.3, 0.0),
    (2e-9, 0.3, 0.2),
    (2e-9, 0.0, 0.001),
    (0.0, 0.3, 0.001),
    (2e-9, 0.3, float("nan")),
])
def test_residual_of_the_wrong_sign_or_size_fails(window, step, residual):
    with pytest.raises(MeasureError):
        bench.residual_time_constant(window, step, residual)


def first_order_run(tau, offset=0.004):
    """Held values of a first-order track with a fixed window, and a transfer that adds offset."""
    levels = bench.static_levels()
    rows = [{"instant": cycle * 4e-9 + 0.75e-9, "track": cycle * 4e-9 + 2.6e-9} for cycle in range(len(levels))]
    window = 4e-9 + 0.75e-9 - 2.6e-9
    vtrack, held = levels[0], []
    for level in levels:
        vtrack = level + (vtrack - level) * math.exp(-window / tau)
        held.append(vtrack + offset)
    return {"rows": rows, "held": np.array(held)}, levels


@pytest.mark.parametrize("tau", [0.3e-9, 0.45e-9])
def test_track_time_constant_of_a_first_order_track(tau):
    result, levels = first_order_run(tau)
    coefficients, residual, value, slope, _ = bench.measure_track(result, levels)
    assert coefficients[0] == pytest.approx(0.004, abs=1e-5)
    assert value == pytest.approx(tau, rel=0.02)
    assert abs(slope) < 0.02 * tau


def test_time_constant_line_both_orders():
    levels = [0.95, 1.2, 1.45]
    constants = [0.33e-9, 0.30e-9, 0.27e-9]
    assert bench.time_constant_line(levels, constants) == pytest.approx((0.30e-9, -0.12e-9))
    assert bench.time_constant_line(levels[::-1], constants[::-1]) == pytest.approx((0.30e-9, -0.12e-9))


def test_time_constant_line_refuses_a_negative_constant():
    with pytest.raises(MeasureError):
        bench.time_constant_line([0.95, 1.2, 1.45], [0.3e-9, -0.1e-9, 0.3e-9])


# thresholds from decisions

def test_bracket_of_known_threshold_in_both_orders():
    held = np.array([1.1990, 1.1998, 1.2002, 1.2010])
    decided = (held > 1.2).astype(int)
    assert bench.decision_bracket(held, decided) == (1.1998, 1.2002)
    assert bench.decision_bracket(held[::-1], decided[::-1]) == (1.1998, 1.2002)


def test_bracket_accepts_a_narrow_crossing():
    # 1 at 0.1 mV below a 0, as a decision that leans on the cycle before gives
    held = np.array([1.1990, 1.20010, 1.20000, 1.2010])
    low, high = bench.decision_bracket(held, np.array([0, 0, 1, 1]))
    assert (low, high) == (1.2001, 1.2)


@pytest.mark.parametrize("band, passes", [(0.8e-3, True), (1.2e-3, False)])
def test_crossing_band_limit(band, passes):
    held = np.array([1.2 - band, 1.2])
    if passes:
        assert bench.decision_bracket(held, np.array([1, 0])) == (1.2, 1.2 - band)
    else:
        with pytest.raises(MeasureError, match="not monotonic"):
            bench.decision_bracket(held, np.array([1, 0]))


def test_bracket_keeps_the_decision_sign():
    # a comparator that answers 1 below its tap has its inputs swapped, and must not pass
    held = np.array([1.19, 1.21])
    with pytest.raises(MeasureError, match="not monotonic"):
        bench.decision_bracket(held, np.array([1, 0]))


@pytest.mark.parametrize("held, decided", [
    ([1.19, 1.21], [0, 0]),
    ([1.19, 1.21], [1, 1]),
    ([1.19, 1.20, 1.21], [0, 1, 0]),
    ([1.19, 1.21], [0, 2]),
    ([1.19], [0, 1]),
    ([], []),
])
def test_bad_decisions_fail(held, decided):
    with pytest.raises(MeasureError):
        bench.decision_bracket(np.array(held), np.array(decided))


def test_preamp_crossing_of_a_straight_line():
    held = np.array([1.15, 1.19, 1.21, 1.25])
    differential = 6.0 * (held - 1.2031)
    assert bench.preamp_crossing(held, differential) == pytest.approx(1.2031, abs=1e-12)
    assert bench.preamp_crossing(held[::-1], differential[::-1]) == pytest.approx(1.2031, abs=1e-12)


def test_preamp_without_a_sign_change_fails():
    with pytest.raises(MeasureError):
        bench.preamp_crossing(np.array([1.19, 1.21]), np.array([0.1, 0.2]))


class FakeBank:
    """Fifteen comparators on a held node that sits 4.5 mV above the input and keeps 0.5% of each step.

    Each preamp has a gain of 6 and its zero 1.5 mV above the threshold, and still carries 3.5% of
    the held value's last step, so a step of an LSB up moves the decision 1.3 mV up. A comparator
    decides 1 once its preamp passes -9 mV, leaning 0.1 mV towards the decision before.
    """

    def __init__(self, truth):
        self.truth = np.asarray(truth, dtype=float)
        self.zero_offset = np.full(15, 0.0015)

    def run(self, levels, counted=None, settled=None):
        levels = np.asarray(levels, dtype=float)
        held = levels + 0.0045 - 0.005 * np.diff(levels, prepend=levels[0])
        step = np.diff(held, prepend=held[0])
        preamp = 6.0 * (held[None, :] - self.truth[:, None] - self.zero_offset[:, None] - 0.035 * step[None, :])
        decided = np.zeros((15, len(levels)), dtype=int)
        previous = np.zeros(15, dtype=int)
        for cycle in range(len(levels)):
            decided[:, cycle] = preamp[:, cycle] > 6.0 * (-self.zero_offset + 1e-4 * (0.5 - previous))
            previous = decided[:, cycle]
        if counted is None:
            counted = slice(bench.LEAD_CYCLES, bench.MIRROR_START)
            settled = slice(bench.LEAD_CYCLES + 1, bench.MIRROR_START, bench.TRANSFER_REPEAT)
        return {"levels": levels, "held": held, "decided": decided, "preamp": preamp,
                "counted": counted, "settled": counted if settled is None else settled}


def climb(fake):
    first = fake.run(bench.static_levels())
    return first, bench.climb_share(bench.static_levels(), first["held"])


@pytest.mark.parametrize("shift", [0.004, -0.003])
def test_search_finds_known_thresholds(shift):
    truth = np.array(bench.TAPS) + shift + 0.0007 * np.sin(np.arange(15))
    fake = FakeBank(truth)
    rounds = []

    def simulate_round(number, levels, counted):
        rounds.append(len(levels))
        return fake.run(levels, counted)

    first, share = climb(fake)
    brackets, runs, level = bench.search_thresholds(first, simulate_round, [0.0045, 1.0, 0.0, 0.0], share)
    found = np.array([0.5 * (low + high) for low, high in brackets])
    assert np.max(np.abs(found - truth)) < bench.BRACKET_LIMIT / 2 + 0.1e-3
    assert level == pytest.approx(-0.009, abs=3e-3)
    assert rounds[:2] == [bench.LEAD_CYCLES + 15, bench.LEAD_CYCLES + 45]
    assert len(runs) == len(rounds) + 1 <= 4


def test_search_reaches_comparators_whose_zero_lies_apart():
    truth = np.array(bench.TAPS) + 0.002
    fake = FakeBank(truth)
    fake.zero_offset = np.where(np.arange(15) % 4 == 0, 0.0025, 0.0015)
    first, share = climb(fake)
    rounds = []

    def simulate_round(number, levels, counted):
        rounds.append(number)
        return fake.run(levels, counted)

    brackets, _, _ = bench.search_thresholds(first, simulate_round, [0.0045, 1.0, 0.0, 0.0], share)
    found = np.array([0.5 * (low + high) for low, high in brackets])
    assert np.max(np.abs(found - truth)) < bench.BRACKET_LIMIT / 2 + 0.1e-3
    assert len(rounds) <= 4


def test_search_refuses_a_comparator_with_swapped_inputs():
    fake = FakeBank(np.array(bench.TAPS))
    first, share = climb(fake)
    first["decided"][7] = 1 - first["decided"][7]
    with pytest.raises(MeasureError, match="comparator 8"):
        bench.search_thresholds(first, lambda number, levels, counted: fake.run(levels, counted),
                                [0.0045, 1.0, 0.0, 0.0], share)


def test_search_refuses_a_comparator_that_runs_out_of_rounds():
    fake = FakeBank(np.array(bench.TAPS))
    first, share = climb(fake)

    # comparator 3's threshold creeps up 2.5 mV a round, faster than the probes march after it
    def simulate_round(number, levels, counted):
        fake.truth[2] += 2.5e-3
        return fake.run(levels, counted)

    with pytest.raises(MeasureError, match="comparators 3 are not bracketed"):
        bench.search_thresholds(first, simulate_round, [0.0045, 1.0, 0.0, 0.0], share)


def test_climb_share_of_a_known_settling():
    levels = np.array(bench.static_levels())
    held = levels + 0.0045 - 0.006 * np.diff(levels, prepend=levels[0])
    assert bench.climb_share(levels, held) == pytest.approx(0.006, rel=1e-6)


def test_climb_share_refuses_a_garbled_climb():
    levels = bench.static_levels()
    held = np.array(levels) + 0.0045
    with pytest.raises(MeasureError):
        bench.climb_share(levels[1:], held[1:])
    with pytest.raises(MeasureError):
        bench.climb_share(levels, held - 0.2 * np.diff(held, prepend=held[0]))


def test_planned_levels_land_on_their_targets():
    coefficients = [0.004, 0.99, 0.002, 0.01]
    share = 0.006
    groups = [[1.0, 1.0005], [1.04, 1.0395], [0.95]]
    levels, counted = bench.plan_levels(groups, coefficients, share)
    lead = bench.LEAD_CYCLES
    # each group entered through one uncounted cycle at its first target
    assert list(counted) == [lead + 1, lead + 2, lead + 4, lead + 5, lead + 7]
    targets = [1.0, 1.0, 1.0005, 1.04, 1.04, 1.0395, 0.95, 0.95]
    settled = bench.transfer(coefficients, levels)
    held = [settled[0]]
    for value in settled[1:]:
        held.append(value - share * (value - held[-1]))
    assert held[:lead] == pytest.approx([1.0] * lead, abs=1e-9)
    assert held[lead:] == pytest.approx(targets, abs=1e-9)
    # the step up to 1.04 is set 0.24 mV past its settled value
    assert (settled[lead + 3] - 1.04) * 1e3 == pytest.approx(0.0395 * share / (1 - share) * 1e3, rel=1e-6)


def test_planned_levels_without_entry_cycles():
    levels, counted = bench.plan_levels([[1.0], [1.1]], [0.0, 1.0, 0.0, 0.0], 0.0, enter=False)
    assert levels == pytest.approx([1.0] * bench.LEAD_CYCLES + [1.0, 1.1])
    assert list(counted) == [bench.LEAD_CYCLES, bench.LEAD_CYCLES + 1]


def test_plan_of_no_targets_fails():
    with pytest.raises(MeasureError):
        bench.plan_levels([], [0.0, 1.0, 0.0, 0.0], 0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_level_between_the_last_0_and_first_1(order):
    preamp = np.linspace(-0.03, 0.03, 15)[::order]
    decided = (preamp > -0.008).astype(int)
    # the 0 at -8.57 mV and the 1 at -4.29 mV
    assert bench.decision_level(preamp, decided) == pytest.approx(-0.03 + 5.5 * 0.06 / 14)


def test_decision_level_of_crossing_or_one_sided_probes():
    preamp = np.array([-0.02, -0.01, 0.0, 0.01])
    assert bench.decision_level(preamp, np.array([0, 1, 0, 1])) == pytest.approx(-0.005)
    assert bench.decision_level(preamp, np.ones(4, dtype=int)) == pytest.approx(-0.02)
    assert bench.decision_level(preamp, np.zeros(4, dtype=int)) == pytest.approx(0.01)


@pytest.mark.parametrize("preamp, decided", [
    (np.zeros(3), np.array([0, 1])),
    (np.array([0.0, np.nan]), np.array([0, 1])),
    (np.array([0.0, 1e-3]), np.array([0, 2])),
])
def test_decision_level_refuses_garbled_probes(preamp, decided):
    with pytest.raises(MeasureError):
        bench.decision_level(preamp, decided)


def test_preamp_levels_pass_the_decision_level():
    held = np.array([1.19, 1.21])
    preamp = np.array([[-0.06, 0.06], [0.1, 0.2]])
    found = bench.preamp_levels(held, preamp, [(1.19, 1.21), (1.0, 1.4)], level=-0.009)
    # 6 V/V through 1.2 V, so -9 mV is reached 1.5 mV below; the second never crosses
    assert found == pytest.approx([1.1985, 1.2])


def test_probe_groups():
    # resolved, a crossing, narrow brackets to split, a pair about the prediction, and predictions
    # under and over a wide bracket
    step = bench.PROBE_STEP
    brackets = [(1.0, 1.0004), (1.05, 1.0496), (1.1, 1.1009), (1.15, 1.1518),
                (1.2, 1.21), (1.25, 1.26), (1.3, 1.31)]
    predicted = [1.0002, 1.05, 1.1, 1.15, 1.205, 1.24, 1.32]
    expected = [[1.10045],
                [1.15 + 0.0018 / 4, 1.15 + 0.0018 / 2, 1.15 + 0.0018 * 3 / 4],
                [1.205 - step / 2, 1.205 + step / 2],
                [1.25 + step, 1.25 + bench.SPLIT_WIDTH],
                [1.31 - bench.SPLIT_WIDTH, 1.31 - step]]
    groups = bench.probe_groups(brackets, predicted)
    assert len(groups) == len(expected)
    for group, values in zip(groups, expected):
        assert group == pytest.approx(values)


# reading a run

def clocked_vectors(cycles=3, latch=True):
    time = np.arange(0, bench.CLOCK_DELAY + (cycles + 0.5) * 4e-9, 5e-12)
    phase = (time - bench.CLOCK_DELAY) % 4e-9
    started = time >= bench.CLOCK_DELAY
    clock = VDD * ((phase < 2e-9) & started)
    # gate closes 0.75 ns after clk rises and opens 0.6 ns after it falls, latch is high 1.4 to 3.4 ns
    gate = np.where((phase > 0.75e-9) & (phase < 2.6e-9) | ~started, 0.0, 1.0)
    vectors = {"time": time, "clk": clock, "xcore.vhold": np.full(time.size, 1.2),
               "xcore.xsampler.gate": 1.2 + gate,
               "xcore.latch": VDD * ((phase > 1.4e-9) & (phase < 3.4e-9) & started) if latch else np.zeros(time.size)}
    for k in range(1, 16):
        vectors[f"xcore.t{k}"] = np.full(time.size, VDD * (k < 8))
        vectors[f"xcore.xcomparator{k}.pre_p"] = np.full(time.size, 1.0 + 0.01 * (8 - k))
        vectors[f"xcore.xcomparator{k}.pre_n"] = np.full(time.size, 1.0)
    return vectors


def test_cycle_timing_and_reads():
    vectors = clocked_vectors()
    rows = bench.cycle_timing(vectors, 3, VDD)
    first = rows[0]
    assert first["instant"] - first["clock"] == pytest.approx(0.75e-9, abs=10e-12)
    assert first["latch"] - first["clock"] == pytest.approx(1.4e-9, abs=10e-12)
    assert first["track"] - first["clock_fall"] == pytest.approx(0.6e-9, abs=10e-12)
    held, decided, preamp = bench.sample_cycles(vectors, rows, VDD)
    assert held == pytest.approx([1.2] * 3)
    assert list(decided[:, 0]) == [1] * 7 + [0] * 8
    assert preamp[0, 0] == pytest.approx(0.07) and preamp[14, 0] == pytest.approx(-0.07)


def test_run_without_latch_edges_fails():
    with pytest.raises(MeasureError, match="no edge"):
        bench.cycle_timing(clocked_vectors(latch=False), 3, VDD)


def test_lead_in_may_start_without_a_sampling_edge():
    vectors = clocked_vectors()
    # the sampler does not close in the first period after the operating point
    vectors["xcore.xsampler.gate"][vectors["time"] < bench.CLOCK_DELAY + 4.9e-9] = 2.2
    rows = bench.cycle_timing(vectors, 3, VDD)
    assert math.isnan(rows[0]["instant"])
    assert rows[2]["instant"] - rows[2]["clock"] == pytest.approx(0.75e-9, abs=10e-12)
    vectors["xcore.xsampler.gate"][vectors["time"] < bench.CLOCK_DELAY + (bench.LEAD_CYCLES * 4 + 4.5) * 1e-9] = 2.2
    with pytest.raises(MeasureError, match="no edge"):
        bench.cycle_timing(vectors, 3, VDD)


def test_run_that_stops_short_fails():
    with pytest.raises(MeasureError, match="clk rose"):
        bench.cycle_timing(clocked_vectors(cycles=2), 3, VDD)


def test_run_without_a_preamp_vector_fails():
    vectors = clocked_vectors()
    rows = bench.cycle_timing(vectors, 3, VDD)
    del vectors["xcore.xcomparator9.pre_n"]
    with pytest.raises(MeasureError, match="pre_n"):
        bench.sample_cycles(vectors, rows, VDD)


# decision time

def test_decision_delay_of_both_edges():
    time = np.arange(0, 12e-9, 1e-12)
    latch = VDD * (((time - 1.4e-9) % 4e-9) < 2e-9) * (time > 1.4e-9)
    # t rises 0.5 ns after the first latch edge and falls 0.7 ns after the third
    output = VDD * ((time > 1.9e-9) & (time < 9.4e-9 + 0.7e-9))
    delays = bench.decision_delays(time, latch, output, VDD)
    assert delays == pytest.approx([0.5e-9, 0.7e-9], abs=2e-12)


# parameter file

def parameters():
    values = {name: 0.0 for name in bench.PARAMETER_NAMES}
    values.update(corner="typical", hold_c1=1.0, tau_ns=0.3, wake_ns=21.0)
    values.update({f"threshold_{k}": 0.9 + k * 0.0375 for k in range(1, 16)})
    return values


def test_parameter_file_lists_every_name_once():
    text = bench.parameter_text(parameters())
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    assert [fields[0] for fields in lines] == bench.PARAMETER_NAMES
    assert all(len(fields) == 2 for fields in lines)
    values = {fields[0]: fields[1] for fields in lines}
    assert values["corner"] == "typical"
    assert float(values["threshold_15"]) == pytest.approx(1.4625)


def test_parameter_file_refuses_missing_unknown_or_garbled_values():
    values = parameters()
    del values["wake_ns"]
    with pytest.raises(MeasureError, match="wake_ns"):
        bench.parameter_text(values)
    values = parameters()
    values["tau"] = 0.3
    with pytest.raises(MeasureError, match="tau"):
        bench.parameter_text(values)
    values = parameters()
    values["tau_ns"] = math.nan
    with pytest.raises(MeasureError):
        bench.parameter_text(values)


# decks

def test_core_drops_the_encoder_and_keeps_the_comparators():
    core = bench.core_text(os.path.join(ROOT, "cells", "glevo_adc.spice"))
    lines = core.splitlines()
    assert lines[0] == ".subckt glevo_core avdd avss vin vrefp vrefn ibias clk en"
    assert not any(line.startswith("xencoder") for line in lines)
    assert sum(line.endswith("glevo_comparator") for line in lines) == 15
    assert not any("dvss" in line.split() or "dvdd" in line.split() for line in lines)
    assert "cencoder15 t15 avss 10f" in lines


def test_core_without_its_encoder_fails(tmp_path):
    path = tmp_path / "adc.spice"
    path.write_text(".subckt glevo_adc a b\nxcomparator1 a b glevo_comparator\n.ends\n")
    with pytest.raises(MeasureError):
        bench.core_text(str(path))
    with pytest.raises(MeasureError):
        bench.core_text(str(tmp_path / "missing.spice"))


def test_transfer_levels_climb_then_come_in_mirror_pairs():
    levels = bench.static_levels()
    climb = levels[bench.LEAD_CYCLES:bench.LEAD_CYCLES + 2 * len(bench.TRANSFER_LEVELS)]
    assert climb[::2] == climb[1::2] == sorted(climb[::2])
    order = levels[bench.LEAD_CYCLES + 2 * len(bench.TRANSFER_LEVELS):]
    assert order == bench.MIRROR_ORDER
    assert order[:4] == pytest.approx([0.9, 1.5, 0.91875, 1.48125])
    assert order[-1] == pytest.approx(1.29375)
    steps = np.abs(np.diff(levels[bench.LEAD_CYCLES + 2 * len(bench.TRANSFER_LEVELS) - 1:]))
    assert len(steps) == 14 and np.min(steps) > bench.TRACK_STEP
    assert all(a + b == pytest.approx(2.4) for a, b in zip(order[0::2], order[1::2]))


def test_staircase_moves_in_the_hold_phase_before_each_cycle():
    points = [float(value) for value in bench.staircase([0.9, 0.9, 1.0]).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0.9, 0.9, 1.0]
    assert times[1] == pytest.approx(bench.CLOCK_DELAY + bench.PERIOD + bench.INPUT_MOVE)
    assert times[2] - times[1] == pytest.approx(bench.INPUT_RAMP)


def test_static_deck_probes_and_title():
    text = bench.staircase_deck("Model check", "/kit/header.spice", "/cells/cells.spice", ".subckt glevo_core\n.ends",
                             [0.9, 1.0])
    lines = text.splitlines()
    assert lines[0] == "Model check"
    assert lines.index(".include /kit/header.spice") < lines.index(".include /cells/cells.spice")
    assert "set num_threads=1" in lines
    assert "v(xcore.xcomparator15.pre_n)" in text and "v(xcore.xsampler.gate)" in text
    assert "tran 10p 9.20000e-09 0 20p" in lines


def test_pool_plan():
    width, gate = bench.pool_plan(7, environment={}, cpus=set(range(8)))
    assert width == 7 and gate.cpus == frozenset(range(8))
    width, gate = bench.pool_plan(7, environment={}, cpus={0, 1, 2})
    assert width == 3 and gate is not None
    assert bench.pool_plan(7, environment={"GLEVO_WORKERS": "2"}, cpus=set(range(8))) == (2, None)
    assert bench.pool_plan(7, environment={"GLEVO_WORKERS": "9"}, cpus=set(range(8))) == (9, None)
    with pytest.raises(MeasureError, match="GLEVO_WORKERS"):
        bench.pool_plan(7, environment={"GLEVO_WORKERS": "two"}, cpus=set(range(8)))