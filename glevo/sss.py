"""Scaled-sigma estimate of the comparator offset tail."""

import csv
import math
from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

from glevo import MeasureError

RUN_COLUMNS = ("scale", "sample", "decision_high", "decision_low", "pre_high_mv", "pre_low_mv")

_erfc = np.frompyfunc(math.erfc, 1, 1)
_normal = NormalDist()


def upper_q(z):
    """Upper tail of the standard normal, accurate far out."""
    return 0.5 * np.asarray(_erfc(np.asarray(z, dtype=float) / math.sqrt(2.0)), dtype=float)


def normal_pdf(z):
    z = np.asarray(z, dtype=float)
    return np.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def inverse_q(p):
    return -_normal.inv_cdf(p)


@dataclass
class Tally:
    scale: float
    samples: int
    high_failures: int
    low_failures: int
    spread_mv: float


@dataclass
class Estimate:
    p_fail: float
    p_fail_upper: float
    p_high: float
    p_low: float
    z_high: float
    z_low: float
    p_sun: float | None


# run file

def read_run(path, overdrive_mv=18.0):
    """Read a decision record at +/- overdrive_mv and return one Tally a scale, lowest first."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read run {path}: {error}") from error
    if not rows:
        raise MeasureError(f"run {path} is empty")
    if tuple(name.strip() for name in rows[0]) != RUN_COLUMNS:
        raise MeasureError(f"run {path} has header {rows[0]}, expected {list(RUN_COLUMNS)}")

    body = rows[1:]
    for number, row in enumerate(body, start=2):
        if len(row) != len(RUN_COLUMNS):
            raise MeasureError(f"run {path} line {number}: {len(row)} fields, expected {len(RUN_COLUMNS)}")
    if not body:
        raise MeasureError(f"run {path} holds no samples")
    try:
        values = np.array(body, dtype=float)
    except ValueError:
        for number, row in enumerate(body, start=2):
            try:
                [float(field) for field in row]
            except ValueError as error:
                raise MeasureError(f"run {path} line {number}: {error}") from error
        raise MeasureError(f"run {path} holds a field that is not a number")

    return run_tallies(values, overdrive_mv, f"run {path}", body)


def run_tallies(values, overdrive_mv=18.0, name="run", text=None):
    """One Tally a scale, lowest first, from run rows as numbers in the order of RUN_COLUMNS.

    A refused row is named by its line in the run file and shown as text[row] where given.
    """
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError(f"{name} holds no samples")
    scales = values[:, 0]
    decisions = values[:, 2:4]
    problems = [
        (~np.all(np.isfinite(values[:, [0, 4, 5]]), axis=1), "value not finite"),
        (~np.all((decisions == 0) | (decisions == 1), axis=1), "decisions must be 0 or 1"),
        (~(scales > 0), "scale is not positive"),
    ]
    bad = [(int(np.argmax(mask)), message) for mask, message in problems if mask.any()]
    if bad:
        index, message = min(bad, key=lambda item: item[0])
        fields = text[index] if text is not None else [f"{value:g}" for value in values[index]]
        raise MeasureError(f"{name} line {index + 2}: {message} ({', '.join(fields)})")
    return [tally(scale, values[scales == scale, 2:], overdrive_mv) for scale in np.unique(scales)]


def tally(scale, samples, overdrive_mv=18.0):
    """Count failures of (decision_high, decision_low, pre_high_mv, pre_low_mv) samples at one scale."""
    samples = np.asarray(samples, dtype=float)
    high = samples[:, 0]
    low = samples[:, 1]

    # A sample that reads 0 above and 1 below the tap has its inputs swapped.
    contradictions = int(np.sum((high == 0) & (low == 1)))
    if contradictions > 0.01 * len(samples):
        raise MeasureError(
            f"scale {scale}: {contradictions} of {len(samples)} samples decide 0 at +overdrive "
            "and 1 at -overdrive, so the polarity is inverted")
    return Tally(scale=float(scale), samples=len(samples),
                 high_failures=int(np.sum(high == 0)),
                 low_failures=int(np.sum(low == 1)),
                 spread_mv=preamp_spread(samples[:, 2], samples[:, 3], overdrive_mv))


def preamp_spread(pre_high, pre_low, overdrive_mv=18.0):
    """Sigma of the preamp's input-referred offset, from its outputs at +/- overdrive.

    The secant through the two points takes out each sample's own gain.
    """
    pre_high = np.asarray(pre_high, dtype=float)
    pre_low = np.asarray(pre_low, dtype=float)
    if len(pre_high) < 8:
        raise MeasureError(f"{len(pre_high)} samples are too few for a spread")
    swing = pre_high - pre_low
    if np.min(swing) < 0.1 * overdrive_mv:
        raise MeasureError(f"a preamp output moves only {np.min(swing):.3g} mV over +/-{overdrive_mv:g} mV")
    offsets = overdrive_mv * (pre_high + pre_low) / swing
    return float(np.std(offsets, ddof=1))


# checks on a run

def check_run(tallies, reference=(), least_ratio=1.3, slope_range=(0.75, 1.25)):
    """Refuse a run that cannot carry an extrapolation.

    reference holds (scale, spread_mv) points that join the spread check only, such
    as the pilot at s = 1, which widens the range and so steadies the slope.
    """
    if len(tallies) < 2:
        raise MeasureError(f"{len(tallies)} scale(s) in the run, at least 2 are needed")
    for item in tallies:
        if item.high_failures + item.low_failures == 0:
            raise MeasureError(f"scale {item.scale:g} has no failures in either tail")
    for name in ("high", "low"):
        if sum(getattr(item, name + "_failures") for item in tallies) == 0:
            raise MeasureError(f"the {name} tail has no failures at any scale")

    scales = np.array([item.scale for item in tallies] + [scale for scale, _ in reference])
    spreads = np.array([item.spread_mv for item in tallies] + [value for _, value in reference])
    if scales.max() / scales.min() < least_ratio:
        raise MeasureError(
            f"scales span {scales.min():g} to {scales.max():g}, too narrow to check that mismatch is scaled")
    if not np.all(spreads > 0):
        raise MeasureError("an offset spread of zero: mismatch is not switched on")
    slope = np.polyfit(np.log(scales), np.log(spreads), 1)[0]
    if not slope_range[0] <= slope <= slope_range[1]:
        raise MeasureError(
            f"offset spread grows as s^{slope:.2f} over scales {scales.min():g} to {scales.max():g}, "
            "not in proportion to s, so mismatch is not scaled")
    return slope


# probit line through the origin

def fit_tail(scales, samples, failures, low=-30.0, high=30.0, steps=60):
    """Maximum-likelihood z at s = 1 for P(s) = Q(z / s), on arrays of shape (..., scales)."""
    inverse = 1.0 / np.asarray(scales, dtype=float)
    samples = np.asarray(samples, dtype=float)
    failures = np.asarray(failures, dtype=float)
    shape = np.broadcast(samples, failures).shape[:-1]
    lower = np.full(shape, low)
    upper = np.full(shape, high)

    # The probit log-likelihood is concave in z, so bisect on the sign of its slope.
    for _ in range(steps):
        middle = 0.5 * (lower + upper)
        z = np.clip(middle[..., None] * inverse, -37.0, 37.0)
        density = normal_pdf(z)
        tail = np.maximum(upper_q(z), 1e-300)
        body = np.maximum(1.0 - tail, 1e-300)
        slope = np.sum(inverse * density * ((samples - failures) / body - failures / tail), axis=-1)
        rising = slope > 0
        lower = np.where(rising, middle, lower)
        upper = np.where(rising, upper, middle)
    return 0.5 * (lower + upper)


def sun_fit(tallies):
    """Three-parameter fit log P = alpha + beta log s - gamma / s^2, returned at s = 1."""
    points = [(item.scale, item.high_failures + item.low_failures, item.samples)
              for item in tallies if item.high_failures + item.low_failures > 0]
    if len(points) < 3:
        return None
    scales, counts, samples = (np.array(column, dtype=float) for column in zip(*points))
    design = np.column_stack([np.ones_like(scales), np.log(scales), -1.0 / scales**2])
    weights = np.sqrt(counts)
    target = np.log(counts / samples)
    solution, *_ = np.linalg.lstsq(design * weights[:, None], target * weights, rcond=None)
    alpha, _, gamma = solution
    return float(math.exp(alpha - gamma))


def estimate(tallies, reference=(), seed=20261224, replicates=2000):
    """Fit both tails, add them at s = 1 and bootstrap a 95% upper bound."""
    check_run(tallies, reference)
    scales = np.array([item.scale for item in tallies])
    samples = np.array([item.samples for item in tallies])
    high = np.array([item.high_failures for item in tallies])
    low = np.array([item.low_failures for item in tallies])

    z_high = float(fit_tail(scales, samples, high))
    z_low = float(fit_tail(scales, samples, low))
    p_high = float(upper_q(z_high))
    p_low = float(upper_q(z_low))

    # bootstrap over samples
    generator = np.random.default_rng(seed)
    shares = np.stack([high / samples, low / samples, 1.0 - (high + low) / samples], axis=-1)
    draws = np.stack([generator.multinomial(n, share, size=replicates)
                      for n, share in zip(samples, shares)], axis=1)
    boot_high = fit_tail(scales, samples, draws[..., 0])
    boot_low = fit_tail(scales, samples, draws[..., 1])
    boot = upper_q(boot_high) + upper_q(boot_low)
    p_upper = float(np.percentile(boot, 95))

    return Estimate(p_fail=p_high + p_low, p_fail_upper=max(p_upper, p_high + p_low),
                    p_high=p_high, p_low=p_low, z_high=z_high, z_low=z_low,
                    p_sun=sun_fit(tallies))


# pilot and scale choice

def ramp_offset(decisions, start_mv, step_mv):
    """Offset from decisions on a rising ramp of overdrive start_mv + i * step_mv.

    The crossing is put after as many steps as there are 0 decisions, which is the
    transition of a monotonic record and the balance point of a non-monotonic one.
    """
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise MeasureError("empty ramp")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("ramp decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError(
            f"the ramp from {start_mv:g} mV to {start_mv + step_mv * (decisions.size - 1):g} mV "
            "does not cross the threshold")
    zeros = int(np.sum(decisions == 0))
    return start_mv + step_mv * (zeros - 0.5)


def offset_statistics(offsets_mv, step_mv):
    """Mean and sigma of ramp offsets, with the step's quantization taken out of the variance."""
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.size < 20:
        raise MeasureError(f"{offsets.size} pilot offsets are too few")
    variance = float(np.var(offsets, ddof=1)) - step_mv**2 / 12.0
    if variance <= 0:
        raise MeasureError("pilot offsets show no spread beyond the ramp step")
    return float(np.mean(offsets)), math.sqrt(variance)


def tail_probability(mean_mv, sigma_mv, threshold_mv):
    return float(upper_q((threshold_mv - mean_mv) / sigma_mv) + upper_q((threshold_mv + mean_mv) / sigma_mv))


def worse_tap(taps, threshold_mv):
    """Name of the tap whose (mean, sigma) gives the larger two-sided tail."""
    if not taps:
        raise MeasureError("no tap statistics")
    return max(taps, key=lambda name: tail_probability(*taps[name], threshold_mv))


def choose_scales(mean_mv, sigma_mv, threshold_mv, samples, count=4, expected=30):
    """Scales from the pilot, the first expecting `expected` failures in the nearer tail alone.

    Twice the least useful count is asked for, because the pilot's sigma is itself
    uncertain by several percent. The last scale is at least 1.5 times the first, so
    that the spread check has a range to work on.
    """
    if not (sigma_mv > 0 and math.isfinite(mean_mv)):
        raise MeasureError(f"pilot sigma {sigma_mv} mV cannot set the scales")
    if samples < 2 * expected:
        raise MeasureError(f"{samples} samples a scale cannot expect {expected} failures")
    z_first = inverse_q(expected / samples)
    z_near = (threshold_mv - abs(mean_mv)) / sigma_mv
    z_far = (threshold_mv + abs(mean_mv)) / sigma_mv
    first = max(1.0, z_near / z_first)
    last = max(first * 1.5, z_far / (0.7 * z_first))
    return [round(float(value), 3) for value in np.geomspace(first, last, count)]


def threshold_for(mean_mv, sigma_mv, probability):
    """Threshold at which a Gaussian offset fails with the given two-sided probability."""
    low, high = 0.0, abs(mean_mv) + 40.0 * sigma_mv
    for _ in range(80):
        middle = 0.5 * (low + high)
        if tail_probability(mean_mv, sigma_mv, middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
