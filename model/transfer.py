"""Figures of a measured transfer: distance from the best-fit line and reversals."""

import numpy as np


def residuals(levels, counts):
    """Each count less the least-squares line through all of them."""
    levels, counts = _pair(levels, counts)
    slope, offset = np.polyfit(levels, counts, 1)
    return counts - (slope * levels + offset)


def fit_error(levels, counts):
    """Largest distance of the counts from their least-squares line."""
    return float(np.max(np.abs(residuals(levels, counts))))


def reversals(levels, counts):
    """Steps between rising levels where the count does not rise."""
    levels, counts = _pair(levels, counts)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    return int(np.sum(np.diff(counts) <= 0))


def largest_difference(first, second):
    first, second = _pair(first, second)
    return float(np.max(np.abs(first - second)))


def _pair(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 3:
        raise ValueError("need two equal lists of at least three numbers")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("a value is not a number")
    return first, second


def histogram_gap(counts):
    """Least gap between the count histograms of neighbouring levels: the lowest count at
    each level less the highest at the level below. One row of counts a level, rising."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 2 or counts.shape[0] < 2 or counts.shape[1] < 1:
        raise ValueError("need a row of counts for each of at least two levels")
    if not np.all(np.isfinite(counts)):
        raise ValueError("a count is not a number")
    return int(np.min(counts[1:].min(axis=1) - counts[:-1].max(axis=1)))
