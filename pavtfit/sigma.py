import math

import numpy as np

from .liberty import SIGMA_TYPES, TABLES

# relative standard error of a one-sided sigma about the sample mean, for normal samples
# (delta method: var(sigma^2) = (5 - 8/pi) sigma^4 / N)
SE_NORMAL = 0.5 * math.sqrt(5.0 - 8.0 / math.pi)


class SigmaError(Exception):
    pass


def _samples(samples, count=None):
    x = np.asarray(samples, dtype=float)
    if x.ndim == 0 or x.shape[0] < 2:
        raise SigmaError("fewer than two samples")
    if count is not None and x.shape[0] != count:
        raise SigmaError(f"{x.shape[0]} samples where {count} were run")
    if not np.isfinite(x).all():
        raise SigmaError("a sample is missing or not finite")
    return x


def one_sided(samples, count=None):
    """Mean, sigma early and sigma late over the first axis."""
    x = _samples(samples, count)
    n = x.shape[0]
    mean = x.mean(axis=0)
    d = x - mean
    late = np.sqrt(2.0 / n * np.where(d > 0, d * d, 0.0).sum(axis=0))
    early = np.sqrt(2.0 / n * np.where(d < 0, d * d, 0.0).sum(axis=0))
    return mean, early, late


def sides(samples, count=None):
    """Sigma early and late by side name."""
    _, early, late = one_sided(samples, count)
    return dict(zip(SIGMA_TYPES, (early, late)))


def direct_sigma(samples, count):
    """Sigma early and late of every table, by arc key, from the stacked samples of one point."""
    return {key: {table: sides(by_table[table], count) for table in TABLES} for key, by_table in samples.items()}


def influence(samples, count=None):
    """Each sample's influence on ln sigma early and on ln sigma late, with the mean's own part."""
    x = _samples(samples, count)
    d = x - x.mean(axis=0)
    above = np.where(d > 0, d, 0.0)
    below = np.where(d < 0, -d, 0.0)
    late2 = 2.0 * (above ** 2).mean(axis=0)
    early2 = 2.0 * (below ** 2).mean(axis=0)
    if (late2 <= 0).any() or (early2 <= 0).any():
        raise SigmaError("a sigma of zero (every sample on one side of the mean)")
    late = (2.0 * above ** 2 - late2 - 4.0 * above.mean(axis=0) * d) / (2.0 * late2)
    early = (2.0 * below ** 2 - early2 + 4.0 * below.mean(axis=0) * d) / (2.0 * early2)
    return early, late


def influence_error(values):
    """Standard error of ln sigma per entry from the samples' influences (first axis)."""
    return np.sqrt((values ** 2).mean(axis=0) / values.shape[0])


def relative_error(samples, count=None):
    """Standard error of sigma early and late over sigma, per entry."""
    early, late = influence(samples, count)
    return influence_error(early), influence_error(late)
