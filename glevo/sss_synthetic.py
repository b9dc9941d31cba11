"""The offset_tail flow run on synthetic Gaussian offsets, whose tail is known exactly.

The bench's own pilot, scale choice, seed plan, staged fill and verify mode run here, with each
deck's comparators drawn from a Gaussian in place of ngspice and the run tallied in memory. A
share is the fraction of fixed seeds that meet the case's test.
"""

import sys
import tempfile

import numpy as np
from numpy.random.bit_generator import ISeedSequence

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


# numpy's SeedSequence hash, a stable and documented algorithm, on many entropy pairs at once
POOL_HASH = (0x43b0d7e5, 0x931e8875)
STATE_HASH = (0x8b51f9dd, 0x58f38ded)
MIX_LEFT = 0xca01f9dd
MIX_RIGHT = 0x4973f715


def hash_steps(first, multiplier, count):
    """(xor, multiplier) pairs of count hash steps, whose constant advances by multiplier each step."""
    steps = []
    constant = first
    for _ in range(count):
        following = constant * multiplier & 0xFFFFFFFF
        steps.append((np.uint32(constant), np.uint32(following)))
        constant = following
    return steps


def scramble(words, step):
    words = (words ^ step[0]) * step[1]
    return words ^ (words >> np.uint32(16))


def mix(left, right):
    result = np.uint32(MIX_LEFT) * left - np.uint32(MIX_RIGHT) * right
    return result ^ (result >> np.uint32(16))


def seed_states(run_seed, deck_seeds):
    """The four PCG64 seed words of numpy.random.default_rng([run_seed, deck_seed]), one row a deck seed.

    numpy hashes one seed at a time for about 10 us, more than a deck's own draws cost.
    """
    deck_seeds = np.asarray(deck_seeds, dtype=np.int64)
    if not (0 <= run_seed < 2**32 and np.all((deck_seeds >= 0) & (deck_seeds < 2**32))):
        raise MeasureError("a synthetic seed does not fit in 32 bits")
    zeros = np.zeros(len(deck_seeds), dtype=np.uint32)
    entropy = [zeros + np.uint32(run_seed), deck_seeds.astype(np.uint32), zeros, zeros]

    steps = iter(hash_steps(*POOL_HASH, 16))
    pool = [scramble(word, next(steps)) for word in entropy]
    for source in range(4):
        for target in range(4):
            if source != target:
                pool[target] = mix(pool[target], scramble(pool[source], next(steps)))

    words = [scramble(pool[index % 4], step) for index, step in enumerate(hash_steps(*STATE_HASH, 8))]
    return np.ascontiguousarray(np.column_stack(words)).view(np.uint64)


class DeckSeed(ISeedSequence):
    def __init__(self, state):
        self.state = state

    def generate_state(self, n_words, dtype=np.uint32):
        if n_words != 4 or np.dtype(dtype) != np.uint64:
            raise MeasureError(f"a deck seed holds 4 words of 64 bits, not {n_words} of {np.dtype(dtype)}")
        return self.state


def gaussian_decks(mean, sigma, seed, gain=6.0):
    """Stand-in for ngspice on a batch of decks: comparators whose offsets are mean + scale * sigma * a unit draw.

    Each deck's unit draws follow the run's seed and the deck's own, so a deck draws the same
    whatever its scale and whatever batch it is in, as ngspice does for the same deck seed.
    """
    def simulate_batch(decks):
        states = seed_states(seed, [deck.seed for deck in decks])
        unit = np.concatenate([np.random.Generator(np.random.PCG64(DeckSeed(state))).standard_normal(deck.count)
                               for deck, state in zip(decks, states)])
        scales = np.repeat([deck.scale * sigma for deck in decks], [deck.count for deck in decks])
        offsets = mean + scales * unit
        overdrives = np.array([overdrive for _, overdrive in decks[0].schedule])
        decided = (overdrives[None, :] > offsets[:, None]).astype(int)
        preamp = gain * (overdrives[None, :] - 0.8 * offsets[:, None])
        return decided, preamp
    return simulate_batch


def gaussian_deck(mean, sigma, seed, gain=6.0):
    """The same stand-in one deck at a time, for the pool."""
    simulate_batch = gaussian_decks(mean, sigma, seed, gain)

    def simulate_deck(folder, deck):
        decided, preamp = simulate_batch([deck])
        return decided, preamp, False, 0.0
    return simulate_deck


def true_tail(mean, sigma):
    if sigma <= 0:
        raise MeasureError(f"sigma {sigma} mV is not positive")
    return sss.tail_probability(mean, sigma, THRESHOLD_MV)


def planned_runs(mean, sigma, seed, folder, book=None):
    """The offset_tail plan (pilot, worse tap, scales) on Gaussian decks, with its scaled runs still empty."""
    setting = offset_bench.Setting(folder=folder, header="", netlist="", vdd=0.0, corner="synthetic")
    runner = offset_bench.Runner(setting, offset_bench.TAIL_SEED, 1,
                                 simulate_batch=gaussian_decks(mean, sigma, seed), run_files=False)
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
