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
    counts = []
    for _, _, taken in _senses(time, clock, decision, reset, threshold):
        counts.append(int(np.sum(taken[WARMUP:])))
    return counts


def first_high_delays(time, clock, decision, reset, threshold):
    """For each fall of the integrator reset, the time from that fall to the rising edge
    whose decision is the first one taken high.

    A sense with no high decision in its 150 edges gets the time to its last edge plus
    one clock period, so it reads later than any real first decision.
    """
    delays = []
    for release, edges, taken in _senses(time, clock, decision, reset, threshold):
        high = np.nonzero(taken)[0]
        if high.size:
            delays.append(float(edges[high[0]] - release))
        else:
            delays.append(float(2 * edges[-1] - edges[-2] - release))
    return delays


def _senses(time, clock, decision, reset, threshold):
    """(release, its 150 rising edges, the decisions taken on them) for each release."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be one rising list")
    for name, signal in (("clock", clock), ("decision", decision), ("reset", reset)):
        if np.shape(signal) != time.shape or not np.all(np.isfinite(signal)):
            raise ValueError(f"{name} must be a finite value at every time")
    rises = crossings(time, clock, threshold, True)
    falls = crossings(time, clock, threshold, False)
    for release in crossings(time, reset, threshold, False):
        edges = rises[rises > release][:WARMUP + DECISIONS]
        if edges.size < WARMUP + DECISIONS or falls.size == 0 or falls[-1] <= edges[-1]:
            raise ValueError(f"the sense released at {release * 1e6:.3f} us ends before its last counted edge")
        takes = falls[np.searchsorted(falls, edges)]
        yield release, edges, np.interp(takes, time, decision) > threshold
