"""Static balance of the loop: the count at which the feedback cancels the first integrator."""

import numpy as np

TARGET = 74
DECISIONS = 100


class StaticModel:
    """Count from int1's large-signal current and the feedback currents of each code.

    At balance the mean decision is (I1(vin) + Isink) / Ispan, because the feedback pushes
    Ispan into v1 on every high decision and always sinks Isink, while int1 pulls I1(vin).
    """

    def __init__(self, input_mv, int1_na, ispan_na, isink_na):
        self.input_mv = np.asarray(input_mv, dtype=float)
        self.int1_na = np.asarray(int1_na, dtype=float)
        self.ispan_na = np.asarray(ispan_na, dtype=float)
        self.isink_na = np.asarray(isink_na, dtype=float)
        if self.input_mv.ndim != 1 or self.input_mv.size < 2 or self.input_mv.shape != self.int1_na.shape:
            raise ValueError("int1 needs a current for each of at least two input levels")
        if np.any(np.diff(self.input_mv) <= 0):
            raise ValueError("int1 input levels must rise")
        if self.ispan_na.shape != (32,) or self.isink_na.shape != (32,):
            raise ValueError("the feedback needs Ispan and Isink at all 32 codes")
        for name, values in (("int1", self.int1_na), ("Ispan", self.ispan_na), ("Isink", self.isink_na)):
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{name} current is not a number everywhere")
        if np.any(self.ispan_na <= 0):
            raise ValueError("Ispan must be positive at every code")

    def int1_current(self, vin_mv):
        if np.any(np.asarray(vin_mv) < self.input_mv[0]) or np.any(np.asarray(vin_mv) > self.input_mv[-1]):
            raise ValueError(f"input outside the measured range {self.input_mv[0]:g} to {self.input_mv[-1]:g} mV")
        return np.interp(vin_mv, self.input_mv, self.int1_na)

    def count(self, vin_mv, code):
        """Expected count, clipped to what 100 decisions can give."""
        share = (self.int1_current(vin_mv) + self.isink_na[code]) / self.ispan_na[code]
        return np.clip(DECISIONS * share, 0.0, DECISIONS)

    def search(self, reference_mv=16.0, target=TARGET):
        """The start-up search of the logic, run on the model: returns (code, count)."""
        return binary_search(lambda code: self.count(reference_mv, code), target)


def binary_search(sense, target=TARGET):
    """Five steps on 'count >= target' from the top bit, then the neighbour c + 1 or c.

    A higher code gives more feedback current and a lower count. The code closer to the
    target is kept, the lower one on a tie, as the logic does.
    """
    code = 0b10000
    for bit in range(4, -1, -1):
        count = sense(code)
        if bit:
            code = (code if count >= target else code & ~(1 << bit)) | 1 << (bit - 1)
    saved_code, saved_count = code, count
    if (count >= target and code == 31) or (count < target and code == 0):
        return saved_code, saved_count
    code = code + 1 if count >= target else code - 1
    count = sense(code)
    closer = abs(count - target) < abs(saved_count - target) or (
        abs(count - target) == abs(saved_count - target) and code < saved_code)
    return (code, count) if closer else (saved_code, saved_count)
