"""The offset_tail flow run on synthetic Gaussian offsets, whose tail is known exactly.

The bench's own pilot, scale choice, seed plan, run record and verify mode run here, with each
deck's comparators drawn from a Gaussian in place of ngspice. A share is the fraction of fixed
seeds that meet the case's test.
"""

import sys
import tempfile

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

# Verify mode on a tail that stops in about four seeds of five and fills in the rest, where the
# judged figure is the bound or the estimate and must cover the truth.
STOPPING = (0.0, 3.22)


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


def gaussian_deck(mean, sigma, seed, gain=6.0):
    """Stand-in for ngspice: a deck of comparators whose offsets are mean + scale * sigma * a unit draw.

    The unit draws follow the run's seed and the deck's own, so a deck draws the same whatever
    its scale, as ngspice does for the same deck seed.
    """
    def simulate_deck(folder, deck):
        unit = np.random.default_rng([seed, deck.seed]).standard_normal(deck.count)
        offsets = mean + deck.scale * sigma * unit
        overdrives = np.array([overdrive for _, overdrive in deck.schedule])
        decided = (overdrives[None, :] > offsets[:, None]).astype(int)
        preamp = gain * (overdrives[None, :] - 0.8 * offsets[:, None])
        return decided, preamp, False, 0.0
    return simulate_deck


def true_tail(mean, sigma):
    if sigma <= 0:
        raise MeasureError(f"sigma {sigma} mV is not positive")
    return sss.tail_probability(mean, sigma, THRESHOLD_MV)


def planned_runs(mean, sigma, seed, folder, book=None):
    """The offset_tail plan (pilot, worse tap, scales) on Gaussian decks, with its scaled runs still empty."""
    setting = offset_bench.Setting(folder=folder, header="", netlist="", vdd=0.0, corner="synthetic")
    runner = offset_bench.Runner(setting, offset_bench.TAIL_SEED, 1, gaussian_deck(mean, sigma, seed))
    if book is not None:
        runner.seeds = book
    _, _, runs, reference = offset_bench.tail_plan(runner)
    return runs, reference


def bench_flow(mean, sigma, seed, replicates=BOOTSTRAP, book=None):
    """Estimate over truth, and upper bound over truth, at TAIL_SAMPLES a scale for one seed."""
    truth = true_tail(mean, sigma)
    with tempfile.TemporaryDirectory(prefix="sss_synthetic_") as folder:
        runs, reference = planned_runs(mean, sigma, seed, folder, book)
        estimate = sss.estimate(runs.fill(offset_bench.TAIL_SAMPLES), reference, replicates=replicates)
    return estimate.p_fail / truth, estimate.p_fail_upper / truth


def verify_flow(mean, sigma, seed, replicates=BOOTSTRAP):
    """The figure that offset_tail would judge over truth, and whether verify mode stopped, for one seed."""
    truth = true_tail(mean, sigma)
    with tempfile.TemporaryDirectory(prefix="sss_synthetic_") as folder:
        runs, reference = planned_runs(mean, sigma, seed, folder)
        verdict = offset_bench.verify(runs.fill, reference, replicates)
    return verdict.p_fail / truth, verdict.stopped


def shares(mean, sigma, seeds=SEEDS, **options):
    """Share of seeds within 2x of the truth, and share whose upper bound covers it."""
    if seeds < 1:
        raise MeasureError("no seeds")
    ratios = np.array([bench_flow(mean, sigma, seed, **options) for seed in range(seeds)])
    within = float(np.mean((ratios[:, 0] >= 0.5) & (ratios[:, 0] <= 2.0)))
    covered = float(np.mean(ratios[:, 1] >= 1.0))
    return within, covered


def verify_shares(mean, sigma, seeds=SEEDS, **options):
    """Share of seeds whose judged figure covers the truth, and share that verify mode stopped."""
    if seeds < 1:
        raise MeasureError("no seeds")
    outcomes = np.array([verify_flow(mean, sigma, seed, **options) for seed in range(seeds)])
    return float(np.mean(outcomes[:, 0] >= 1.0)), float(np.mean(outcomes[:, 1]))


def main(argv):
    if argv:
        print("usage: python3 -m glevo.sss_synthetic", file=sys.stderr)
        return 2
    figures = {}
    try:
        for name, (mean, sigma) in CASES.items():
            within, covered = shares(mean, sigma)
            truth = true_tail(mean, sigma)
            print(f"{name}: mean {mean:+.1f} mV, sigma {sigma:.1f} mV, true P {truth:.3e}, "
                  f"{SEEDS} seeds at {offset_bench.TAIL_SAMPLES} samples a scale")
            figures[f"{name}_within"] = within
            figures[f"{name}_covered"] = covered

        mean, sigma = STOPPING
        covered, stopped = verify_shares(mean, sigma)
        truth = true_tail(mean, sigma)
        print(f"stopping: mean {mean:+.1f} mV, sigma {sigma:.2f} mV, true P {truth:.3e}, {SEEDS} seeds in "
              f"verify mode ({offset_bench.VERIFY_SAMPLES} samples a scale, {offset_bench.TAIL_SAMPLES} "
              f"where the bound is not under {offset_bench.STOP_BOUND:g})")
        figures["stopping_covered"] = covered
        figures["stopping_stopped"] = stopped
    except MeasureError as error:
        print(f"glevo.sss_synthetic: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
