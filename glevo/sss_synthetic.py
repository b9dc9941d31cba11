"""The offset_tail flow run on synthetic Gaussian offsets, whose tail is known exactly.

It checks the estimator at the counts and scales that offset_tail uses: the pilot of 120 samples
quantized to the ramp's 3 mV steps, the scale choice, TAIL_SAMPLES a scale and the bootstrap.
Offsets are drawn deck by deck from the bench's own seed plan, so every deck and scale draws
afresh as in the bench. A share is the fraction of fixed seeds whose estimate lands within a
factor of 2 of the truth.
"""

import sys

import numpy as np

from glevo import MeasureError, offset_bench, sss

THRESHOLD_MV = offset_bench.THRESHOLD_MV
SEEDS = 200
BOOTSTRAP = 300

# The two cases of the bench: a mean offset near the limit of 1e-4, where a two-sided fit reads
# 2.3 times low, and a centred deep tail, which needs the sample count to come out within 2x.
CASES = {
    "nonzero_mean": (3.0, 4.2),
    "deep_tail": (0.0, 3.0),
}


def preamp_rows(offsets, gain=6.0):
    """Decisions and preamp outputs at +/-18 mV, with a preamp that holds 0.8 of the offset."""
    offsets = np.asarray(offsets, dtype=float)
    return np.column_stack([offsets < THRESHOLD_MV, offsets < -THRESHOLD_MV,
                            gain * (THRESHOLD_MV - 0.8 * offsets),
                            gain * (-THRESHOLD_MV - 0.8 * offsets)]).astype(float)


def synthetic_tallies(mean, sigma, scales, samples, generator, scaled=True):
    return [sss.tally(scale, preamp_rows(generator.normal(mean, sigma * (scale if scaled else 1.0), samples)))
            for scale in scales]


def pilot_reference(sigma, generator, samples=offset_bench.PILOT_SAMPLES):
    rows = preamp_rows(generator.normal(0.0, sigma, samples))
    return [(1.0, sss.preamp_spread(rows[:, 2], rows[:, 3]))]


def deck_draws(seed, book, label, samples):
    """Unit draws of samples comparators, deck by deck, each deck from its own seed in book.

    ngspice draws the same unit mismatch for the same seed whatever the scale, so a deck's
    unit draws depend on its seed alone, as they do here.
    """
    draws = []
    for number, start in enumerate(range(0, samples, offset_bench.DECK_SAMPLES)):
        deck_seed = book.take(f"{label} deck {number}")
        count = min(offset_bench.DECK_SAMPLES, samples - start)
        draws.append(np.random.default_rng([seed, deck_seed]).standard_normal(count))
    return np.concatenate(draws)


def bench_flow(mean, sigma, seed, samples=offset_bench.TAIL_SAMPLES, count=offset_bench.TAIL_SCALES,
               replicates=BOOTSTRAP, book=None):
    """Estimate over truth, and upper bound over truth, for one seed of the offset_tail flow."""
    if sigma <= 0:
        raise MeasureError(f"sigma {sigma} mV is not positive")
    book = offset_bench.SeedBook(offset_bench.TAIL_SEED) if book is None else book

    # pilot, quantized to the ramp's steps
    step = offset_bench.RAMP_STEP_MV
    pilot = mean + sigma * deck_draws(seed, book, "pilot", offset_bench.PILOT_SAMPLES)
    quantized = np.floor(pilot / step) * step + step / 2
    pilot_mean, pilot_sigma = sss.offset_statistics(quantized, step)
    rows = preamp_rows(pilot)
    reference = [(1.0, sss.preamp_spread(rows[:, 2], rows[:, 3]))]

    # scaled runs
    scales = sss.choose_scales(pilot_mean, pilot_sigma, THRESHOLD_MV, samples, count=count)
    tallies = []
    for number, scale in enumerate(scales):
        offsets = mean + scale * sigma * deck_draws(seed, book, f"tail_s{number}", samples)
        tallies.append(sss.tally(scale, preamp_rows(offsets)))

    estimate = sss.estimate(tallies, reference=reference, replicates=replicates)
    truth = sss.tail_probability(mean, sigma, THRESHOLD_MV)
    return estimate.p_fail / truth, estimate.p_fail_upper / truth


def shares(mean, sigma, seeds=SEEDS, **options):
    """Share of seeds within 2x of the truth, and share whose upper bound covers it."""
    if seeds < 1:
        raise MeasureError("no seeds")
    ratios = np.array([bench_flow(mean, sigma, seed, **options) for seed in range(seeds)])
    within = float(np.mean((ratios[:, 0] >= 0.5) & (ratios[:, 0] <= 2.0)))
    covered = float(np.mean(ratios[:, 1] >= 1.0))
    return within, covered


def main(argv):
    if argv:
        print("usage: python3 -m glevo.sss_synthetic", file=sys.stderr)
        return 2
    figures = {}
    try:
        for name, (mean, sigma) in CASES.items():
            within, covered = shares(mean, sigma)
            truth = sss.tail_probability(mean, sigma, THRESHOLD_MV)
            print(f"{name}: mean {mean:+.1f} mV, sigma {sigma:.1f} mV, true P {truth:.3e}, "
                  f"{SEEDS} seeds at {offset_bench.TAIL_SAMPLES} samples a scale")
            figures[f"{name}_within"] = within
            figures[f"{name}_covered"] = covered
    except MeasureError as error:
        print(f"glevo.sss_synthetic: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
