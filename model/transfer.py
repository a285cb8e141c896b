"""Figures of a measured transfer: distance from the best-fit line and reversals."""

import numpy as np


def fit_error(levels, counts):
    """Largest distance of the counts from their least-squares line."""
    levels, counts = _pair(levels, counts)
    slope, offset = np.polyfit(levels, counts, 1)
    return float(np.max(np.abs(counts - (slope * levels + offset))))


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
