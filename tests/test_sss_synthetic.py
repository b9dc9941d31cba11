"""The synthetic offset_tail flow behind the sss_synthetic bench."""

import numpy as np
import pytest

from glevo import MeasureError, offset_bench, sss, sss_synthetic
from synthetic_offsets import preamp_rows


def test_preamp_rows_fail_on_the_right_side():
    rows = preamp_rows([20.0, -20.0, 0.0])
    # decision_high is 0 only above +18 mV, decision_low is 1 only below -18 mV
    assert rows[:, 0].tolist() == [0.0, 1.0, 1.0]
    assert rows[:, 1].tolist() == [0.0, 1.0, 0.0]
    tallied = sss.tally(1.0, np.vstack([rows] * 4))
    assert (tallied.high_failures, tallied.low_failures) == (4, 4)


def test_preamp_rows_give_back_the_offset():
    offsets = np.array([-5.0, 0.0, 2.0, 7.0, -1.0, 3.0, 4.0, -6.0])
    rows = preamp_rows(offsets)
    # 18 (d+ + d-)/(d+ - d-) is 0.8 of the offset, since the preamp holds 0.8 of it
    spread = sss.preamp_spread(rows[:, 2], rows[:, 3])
    assert spread == pytest.approx(0.8 * np.std(offsets, ddof=1), rel=1e-9)


def test_one_seed_lands_near_the_truth_with_a_mean():
    estimate, upper = sss_synthetic.bench_flow(3.0, 4.2, seed=7)
    assert 0.5 <= estimate <= 2.0
    assert upper >= estimate


def test_mean_sign_does_not_matter():
    plus = sss_synthetic.bench_flow(3.0, 4.2, seed=3)
    minus = sss_synthetic.bench_flow(-3.0, 4.2, seed=3)
    assert 0.5 <= plus[0] <= 2.0 and 0.5 <= minus[0] <= 2.0


def test_refuses_no_seeds_and_no_spread():
    with pytest.raises(MeasureError):
        sss_synthetic.shares(0.0, 3.0, seeds=0)
    with pytest.raises(MeasureError):
        sss_synthetic.bench_flow(0.0, 0.0, seed=1)


def test_refuses_arguments():
    assert sss_synthetic.main(["extra"]) == 2


def test_gaussian_deck_scales_its_own_unit_draws():
    simulate_deck = sss_synthetic.gaussian_deck(1.0, 3.0, seed=5)
    schedule = [(offset_bench.LOW_TAP, 18.0), (offset_bench.LOW_TAP, -18.0)]

    def deck(seed, scale):
        return offset_bench.Deck(label="tail_s0", number=0, seed=seed, scale=scale, schedule=schedule, count=400,
                                 save_preamp=True)

    decided, preamp, _, _ = simulate_deck("unused", deck(1015, 2.0))
    offsets = (preamp[:, 0] / 6.0 - 18.0) / -0.8
    assert np.std(offsets) == pytest.approx(6.0, rel=0.1)
    assert np.array_equal(decided[:, 0], (offsets < 18.0).astype(int))
    assert np.array_equal(decided[:, 1], (offsets < -18.0).astype(int))

    # the same deck seed draws the same units at another scale, and another seed draws afresh
    _, wider, _, _ = simulate_deck("unused", deck(1015, 4.0))
    assert (wider[:, 0] / 6.0 - 18.0) / -0.8 - 1.0 == pytest.approx(2.0 * (offsets - 1.0))
    _, other, _, _ = simulate_deck("unused", deck(1016, 2.0))
    assert abs(np.corrcoef(preamp[:, 0], other[:, 0])[0, 1]) < 0.3


def test_seed_states_are_numpys_own():
    deck_seeds = [0, 1, 999, 1000, 2614, 65535, 65536, 2**31, 2**32 - 1]
    for run_seed in (0, 7, 199, 2**32 - 1):
        expected = [np.random.SeedSequence([run_seed, seed]).generate_state(4, np.uint64) for seed in deck_seeds]
        assert np.array_equal(sss_synthetic.seed_states(run_seed, deck_seeds), expected)
    with pytest.raises(MeasureError, match="32 bits"):
        sss_synthetic.seed_states(1, [2**32])
    with pytest.raises(MeasureError, match="32 bits"):
        sss_synthetic.seed_states(-1, [5])


def test_a_batch_draws_each_deck_from_its_own_seed():
    schedule = [(offset_bench.LOW_TAP, 18.0), (offset_bench.LOW_TAP, -18.0)]
    decks = offset_bench.plan_decks(offset_bench.SeedBook(1000), "tail_s1", 2.5, schedule, 45, True)
    decided, preamp = sss_synthetic.gaussian_decks(-1.0, 3.0, seed=11)(decks)

    # every deck's offsets are numpy's own draws for the pair of seeds, in deck order
    units = np.concatenate([np.random.default_rng([11, deck.seed]).standard_normal(deck.count) for deck in decks])
    offsets = -1.0 + 2.5 * 3.0 * units
    assert [deck.count for deck in decks] == [8] * 5 + [5]
    assert np.array_equal(preamp, 6.0 * (np.array([18.0, -18.0])[None, :] - 0.8 * offsets[:, None]))
    assert np.array_equal(decided, np.column_stack([offsets < 18.0, offsets < -18.0]).astype(int))
    for start, deck in zip(range(0, 45, 8), decks):
        alone, _, _, _ = sss_synthetic.gaussian_deck(-1.0, 3.0, seed=11)("unused", deck)
        assert np.array_equal(alone, decided[start:start + deck.count])


def test_verify_flow_stops_on_a_deep_tail_and_fills_near_the_limit():
    judged, stopped = sss_synthetic.verify_flow(0.0, 3.0, seed=1)
    assert stopped and judged >= 1.0
    judged, stopped = sss_synthetic.verify_flow(-1.0, 3.6, seed=1)
    assert not stopped and 0.5 <= judged <= 2.0
    with pytest.raises(MeasureError):
        sss_synthetic.verify_shares(0.0, 3.0, seeds=0)


def test_flow_refuses_a_repeated_seed():
    book = offset_bench.SeedBook(offset_bench.TAIL_SEED)
    book.claim(offset_bench.TAIL_SEED + 20, "an earlier deck")
    with pytest.raises(MeasureError, match="already drawn"):
        sss_synthetic.bench_flow(0.0, 3.0, seed=1, book=book)
