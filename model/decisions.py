"""Counts from a simulated sense: the comparator's decisions as the logic takes them."""

import numpy as np

WARMUP = 50
DECISIONS = 100


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sense_counts(time, clock, decision, reset, threshold):
    """One count for each fall of the integrator reset.

    The comparator decides on each rising clock edge and the logic takes the decision
    on the falling edge after it. Edges 51 to 150 after the reset falls are counted.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be one rising list")
    for name, signal in (("clock", clock), ("decision", decision), ("reset", reset)):
        if np.shape(signal) != time.shape or not np.all(np.isfinite(signal)):
            raise ValueError(f"{name} must be a finite value at every time")
    rises = crossings(time, clock, threshold, True)
    falls = crossings(time, clock, threshold, False)
    counts = []
    for release in crossings(time, reset, threshold, False):
        edges = rises[rises > release][WARMUP:WARMUP + DECISIONS]
        if edges.size < DECISIONS:
            raise ValueError(f"the sense released at {release * 1e6:.3f} us ends before its last counted edge")
        takes = falls[np.searchsorted(falls, edges)]
        counts.append(int(np.sum(np.interp(takes, time, decision) > threshold)))
    return counts
