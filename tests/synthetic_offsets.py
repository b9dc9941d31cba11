"""Synthetic comparator offsets for the estimator's tests: decisions and preamp outputs at +/-18 mV."""

import numpy as np

from glevo import offset_bench, sss

THRESHOLD_MV = offset_bench.THRESHOLD_MV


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
