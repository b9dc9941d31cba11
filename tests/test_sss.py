"""Scaled-sigma estimator on synthetic Gaussian offsets."""

import csv

import numpy as np
import pytest

from glevo import MeasureError, offset_bench, sss, sss_synthetic
from synthetic_offsets import pilot_reference, preamp_rows, synthetic_tallies

THRESHOLD = 18.0


# synthetic runs, as the sss_synthetic bench makes them

bench_flow = sss_synthetic.bench_flow
shares = sss_synthetic.shares


def write_run(path, rows, header=sss.RUN_COLUMNS):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return path


# known answers

def test_probit_line_recovers_exact_counts():
    scales = np.array([2.5, 3.0, 3.6, 4.3])
    z = 5.2
    samples = np.full(4, 1e6)
    failures = samples * sss.upper_q(z / scales)
    assert sss.fit_tail(scales, samples, failures) == pytest.approx(z, abs=1e-3)


@pytest.mark.parametrize("mean", [3.0, -3.0])
def test_two_tails_with_mean_in_both_orders(mean):
    sigma = 4.2
    scales = [2.1, 2.6, 3.5]
    tallies = []
    for scale in scales:
        high = int(round(1e7 * sss.upper_q((THRESHOLD - mean) / (scale * sigma))))
        low = int(round(1e7 * sss.upper_q((THRESHOLD + mean) / (scale * sigma))))
        tallies.append(sss.Tally(scale, 10**7, high, low, sigma * scale))
    estimate = sss.estimate(tallies, replicates=50)
    truth = sss.upper_q(15 / 4.2) + sss.upper_q(21 / 4.2)
    assert truth == pytest.approx(1.8e-4, rel=0.02)
    assert estimate.p_fail == pytest.approx(truth, rel=0.01)
    worse, better = (estimate.p_high, estimate.p_low) if mean > 0 else (estimate.p_low, estimate.p_high)
    assert worse == pytest.approx(sss.upper_q(15 / 4.2), rel=0.01)
    assert better == pytest.approx(sss.upper_q(21 / 4.2), rel=0.01)
    assert estimate.p_fail_upper >= estimate.p_fail


def test_sun_fit_on_its_own_model():
    alpha, beta, gamma = -1.0, 1.5, 20.0
    tallies = []
    for scale in (2.5, 3.0, 3.5, 4.0):
        share = np.exp(alpha + beta * np.log(scale) - gamma / scale**2)
        tallies.append(sss.Tally(scale, 10**8, int(round(1e8 * share)), 0, scale))
    assert sss.sun_fit(tallies) == pytest.approx(np.exp(alpha - gamma), rel=0.02)


def test_tail_probability_counts_each_tail():
    assert sss.tail_probability(3.0, 4.2, THRESHOLD) == pytest.approx(1.777e-4, rel=2e-3)
    assert sss.tail_probability(-3.0, 4.2, THRESHOLD) == pytest.approx(1.777e-4, rel=2e-3)


def test_threshold_for_one_percent():
    threshold = sss.threshold_for(1.0, 3.0, 1e-2)
    assert sss.tail_probability(1.0, 3.0, threshold) == pytest.approx(1e-2, rel=1e-6)
    # a mean of 1 mV moves it above the centred 2.576 sigma but by less than the mean
    assert 3.0 * 2.576 < threshold < 3.0 * 2.576 + 1.0


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worse_tap_in_both_orders(order):
    taps = {order[0]: (0.5, 2.6), order[1]: (-0.2, 3.1)}
    assert sss.worse_tap(taps, THRESHOLD) == order[1]
    taps = {order[0]: (4.0, 2.6), order[1]: (0.0, 2.7)}
    assert sss.worse_tap(taps, THRESHOLD) == order[0]


def test_scales_expect_enough_failures():
    for mean, sigma, samples in ((0.0, 3.0, 400), (3.0, 4.2, 400), (-1.0, 2.5, 1000), (0.0, 3.0, 3000)):
        scales = sss.choose_scales(mean, sigma, THRESHOLD, samples)
        assert scales == sorted(scales) and scales[-1] / scales[0] >= 1.5
        for scale in scales:
            assert samples * sss.tail_probability(mean, sigma * scale, THRESHOLD) >= 30


def test_ramp_offset():
    ramp = np.array([0, 0, 0, 0, 1, 1, 1, 1])
    assert sss.ramp_offset(ramp, -6.0, 2.0) == pytest.approx(1.0)
    # a non-monotonic record counts its zeros
    assert sss.ramp_offset(np.array([0, 0, 1, 0, 0, 1, 1, 1]), -6.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="does not cross"):
        sss.ramp_offset(np.zeros(8, dtype=int), -6.0, 2.0)
    with pytest.raises(MeasureError, match="does not cross"):
        sss.ramp_offset(np.ones(8, dtype=int), -6.0, 2.0)


def test_pilot_statistics_take_out_quantization():
    generator = np.random.default_rng(3)
    offsets = generator.normal(0.7, 2.6, 20000)
    quantized = np.floor(offsets / 3.0) * 3.0 + 1.5
    mean, sigma = sss.offset_statistics(quantized, 3.0)
    assert mean == pytest.approx(0.7, abs=0.05)
    assert sigma == pytest.approx(2.6, rel=0.02)


# recovery over many seeds

@pytest.mark.parametrize("mean, sigma", [(3.0, 4.2), (-1.0, 3.6)])
def test_recovers_tail_with_a_mean_at_bench_counts(mean, sigma):
    within, covered = shares(mean, sigma, 200)
    assert within >= 0.9
    assert covered >= 0.9


@pytest.mark.parametrize("mean, sigma", [(0.0, 3.0), (-1.0, 3.6), (0.0, 2.6)])
def test_upper_bound_covers_at_bench_counts(mean, sigma):
    _, covered = shares(mean, sigma, 200)
    assert covered >= 0.9


def test_cross_check_flow_agrees_with_plain_monte_carlo():
    inside = 0
    for seed in range(100):
        generator = np.random.default_rng(seed)
        mean, sigma = 0.3, 2.6
        threshold = sss.threshold_for(mean, sigma, offset_bench.MC_PROBABILITY)
        plain = generator.normal(mean, sigma, offset_bench.MC_PLAIN_SAMPLES)
        plain_share = np.mean(np.abs(plain) > threshold)
        scales = sss.choose_scales(mean, sigma, THRESHOLD, offset_bench.MC_SCALED_SAMPLES,
                                   count=offset_bench.MC_SCALES)
        tallies = []
        for scale in scales:
            offsets = generator.normal(mean, sigma * scale, offset_bench.MC_SCALED_SAMPLES)
            rows = np.column_stack([offsets < threshold, offsets < -threshold,
                                    6 * (threshold - 0.8 * offsets), 6 * (-threshold - 0.8 * offsets)])
            tallies.append(sss.tally(scale, rows.astype(float), threshold))
        rows = preamp_rows(generator.normal(mean, sigma, offset_bench.PILOT_SAMPLES))
        reference = [(1.0, sss.preamp_spread(rows[:, 2], rows[:, 3]))]
        ratio = sss.estimate(tallies, reference, replicates=100).p_fail / plain_share
        inside += 1 / 3 <= ratio <= 3
    assert inside >= 97


def test_recovers_deep_tail_at_bench_counts():
    within, _ = shares(0.0, 3.0, 200)
    assert within >= 0.9


# refusals

def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        sss.read_run(tmp_path / "absent.csv")


def test_refuses_empty_run(tmp_path):
    (tmp_path / "run.csv").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        sss.read_run(tmp_path / "run.csv")
    write_run(tmp_path / "run.csv", [])
    with pytest.raises(MeasureError, match="no samples"):
        sss.read_run(tmp_path / "run.csv")


@pytest.mark.parametrize("row", [
    ["3", "0", "1", "0", "12.0"],
    ["3", "0", "1", "0", "12.0", "x"],
    ["3", "0", "2", "0", "12.0", "-3.0"],
    ["3", "0", "1", "0", "nan", "-3.0"],
    ["-3", "0", "1", "0", "12.0", "-3.0"],
])
def test_refuses_garbled_run(tmp_path, row):
    good = [["3", str(n), "1", "0", "10.0", "-10.0"] for n in range(20)]
    write_run(tmp_path / "run.csv", good[:10] + [row] + good[10:])
    with pytest.raises(MeasureError, match="line 12"):
        sss.read_run(tmp_path / "run.csv")


def test_refuses_the_first_garbled_line(tmp_path):
    good = [["3", str(n), "1", "0", "10.0", "-10.0"] for n in range(20)]
    rows = good[:4] + [["3", "4", "1", "0", "inf", "-10.0"]] + good[5:8] + [["3", "8", "1", "5", "10.0", "-10.0"]]
    write_run(tmp_path / "run.csv", rows + good[9:])
    with pytest.raises(MeasureError, match="line 6: value not finite"):
        sss.read_run(tmp_path / "run.csv")
    write_run(tmp_path / "run.csv", good[:8] + [["3", "8", "1", "5", "10.0", "-10.0"]] + good[9:])
    with pytest.raises(MeasureError, match="line 10: decisions must be 0 or 1"):
        sss.read_run(tmp_path / "run.csv")


def test_refuses_wrong_header(tmp_path):
    write_run(tmp_path / "run.csv", [["3", "0", "1", "0", "1", "1"]], header=("scale", "sample", "t"))
    with pytest.raises(MeasureError, match="header"):
        sss.read_run(tmp_path / "run.csv")


def test_run_file_round_trip(tmp_path):
    generator = np.random.default_rng(5)
    rows = []
    for scale in (3.0, 4.5):
        offsets = generator.normal(0.0, 3.0 * scale, 500)
        for n, offset in enumerate(offsets):
            rows.append([scale, n, int(offset < THRESHOLD), int(offset < -THRESHOLD),
                         5 * (THRESHOLD - offset), 5 * (-THRESHOLD - offset)])
    tallies = sss.read_run(write_run(tmp_path / "run.csv", rows))
    assert [item.scale for item in tallies] == [3.0, 4.5]
    assert tallies[0].samples == 500
    assert tallies[1].spread_mv / tallies[0].spread_mv == pytest.approx(1.5, rel=0.15)
    assert tallies[0].high_failures == sum(1 for row in rows[:500] if row[2] == 0)
    assert tallies[0].low_failures == sum(1 for row in rows[:500] if row[3] == 1)


def test_refuses_scale_without_failures():
    tallies = synthetic_tallies(0.0, 3.0, [3.0, 3.5, 4.5], 400, np.random.default_rng(1))
    tallies[0] = sss.Tally(3.0, 400, 0, 0, tallies[0].spread_mv)
    with pytest.raises(MeasureError, match="no failures in either tail"):
        sss.estimate(tallies)


def test_refuses_tail_without_failures():
    tallies = synthetic_tallies(0.0, 3.0, [3.0, 3.5, 4.5], 400, np.random.default_rng(1))
    tallies = [sss.Tally(item.scale, item.samples, item.high_failures + item.low_failures, 0, item.spread_mv)
               for item in tallies]
    with pytest.raises(MeasureError, match="low tail has no failures"):
        sss.estimate(tallies)


def test_refuses_unscaled_run():
    generator = np.random.default_rng(2)
    tallies = synthetic_tallies(0.0, 9.0, [2.6, 3.2, 4.0], 400, generator, scaled=False)
    with pytest.raises(MeasureError, match="not scaled"):
        sss.estimate(tallies, reference=pilot_reference(9.0, generator))
    with pytest.raises(MeasureError, match="not scaled"):
        sss.estimate(tallies)


def test_spread_check_passes_scaled_runs_with_pilot():
    passed = 0
    for seed in range(200):
        generator = np.random.default_rng(seed)
        tallies = synthetic_tallies(0.0, 3.0, [4.6, 5.3, 6.1, 7.0], offset_bench.TAIL_SAMPLES, generator)
        sss.check_run(tallies, pilot_reference(3.0, generator))
        passed += 1
    assert passed == 200


def test_refuses_preamp_without_gain():
    rows = preamp_rows(np.random.default_rng(1).normal(0.0, 9.0, 100))
    rows[7, 2:] = [0.5, 0.4]
    with pytest.raises(MeasureError, match="moves only"):
        sss.tally(3.0, rows)


def test_refuses_single_or_narrow_scales():
    generator = np.random.default_rng(2)
    with pytest.raises(MeasureError, match="at least 2"):
        sss.estimate(synthetic_tallies(0.0, 3.0, [4.0], 400, generator))
    with pytest.raises(MeasureError, match="too narrow"):
        sss.estimate(synthetic_tallies(0.0, 3.0, [4.0, 4.4], 400, generator))


def test_refuses_inverted_polarity():
    generator = np.random.default_rng(4)
    offsets = generator.normal(0.0, 12.0, 400)
    rows = preamp_rows(offsets)
    rows[:, :2] = np.column_stack([offsets > THRESHOLD, offsets > -THRESHOLD])
    with pytest.raises(MeasureError, match="inverted"):
        sss.tally(4.0, rows)


@pytest.mark.parametrize("overdrive", [18.0, 7.7])
def test_preamp_spread_is_input_referred(overdrive):
    offsets = np.random.default_rng(8).normal(0.0, 3.0, 4000)
    pre_high = 6.0 * (overdrive - 0.8 * offsets)
    pre_low = 6.0 * (-overdrive - 0.8 * offsets)
    assert sss.preamp_spread(pre_high, pre_low, overdrive) == pytest.approx(2.4, rel=0.05)
