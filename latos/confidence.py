"""Confidence bounds for spreads measured on a few mismatch samples, and for a Monte Carlo yield."""
import math

import numpy as np
from scipy import stats


class ConfidenceError(ValueError):
    pass


def _samples(values, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ConfidenceError(f"{values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise ConfidenceError("a value that is not finite")
    return values


def sigma_upper(values, confidence=0.9):
    """One-sided upper bound on the standard deviation, s sqrt((n - 1) / chi2(1 - confidence, n - 1))."""
    values = _samples(values)
    freedom = values.size - 1
    return float(values.std(ddof=1) * math.sqrt(freedom / stats.chi2.ppf(1.0 - confidence, freedom)))


def mean_magnitude_upper(values, confidence=0.9):
    """One-sided upper bound on the mean's magnitude, |m| + t(confidence, n - 1) s / sqrt(n).

    The bound keeps the sample mean's sign (positive for a mean of exactly zero), so that a
    systematic error is drawn on the side where it was seen.
    """
    values = _samples(values)
    mean = float(values.mean())
    margin = stats.t.ppf(confidence, values.size - 1) * values.std(ddof=1) / math.sqrt(values.size)
    return math.copysign(abs(mean) + margin, mean)


def spread(values, confidence=0.9):
    """(mean, sigma) bounded as above, the pair that the yield draws from."""
    return mean_magnitude_upper(values, confidence), sigma_upper(values, confidence)


def binomial_interval(successes, trials, confidence=0.95):
    """Clopper-Pearson interval of a proportion, (low, high), two-sided at the confidence given."""
    if trials < 1 or not 0 <= successes <= trials:
        raise ConfidenceError(f"{successes} of {trials} is not a count of trials")
    tail = 0.5 * (1.0 - confidence)
    low = 0.0 if successes == 0 else float(stats.beta.ppf(tail, successes, trials - successes + 1))
    high = 1.0 if successes == trials else float(stats.beta.ppf(1.0 - tail, successes + 1, trials - successes))
    return low, high

