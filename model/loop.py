"""Time-stepped model of the sense loop, many senses at once."""

import dataclasses
import json
import math
import pathlib

import numpy as np

from .static import TARGET, binary_search

PERIOD = 10e-9
STEPS_PER_PERIOD = 40
RESET_LAG = 0.5e-9
RESET_CYCLES = 8
WARMUP = 50
DECISIONS = 100
# one Ornstein-Uhlenbeck process a decade makes the flicker noise, from well below one sense to far above the loop
FLICKER_CORNERS_HZ = np.logspace(2, 9, 8)
# decade-spaced Lorentzians of variance sigma^2 each sum to sigma^2 / (ln(10) f) inside their span
FLICKER_VARIANCE_PER_K = math.log(10)


@dataclasses.dataclass
class LoopParameters:
    """Block figures at one corner. Currents in nA, voltages in mV relative to vcm unless named."""

    input_mv: np.ndarray          # int1 sweep inputs
    int1_na: np.ndarray           # current int1 pulls out of v1 at each input, v1 at vcm
    int1_gain_db: float
    int1_model_fu_mhz: float      # gm1/(2 pi C1), where the model's int1 crosses unity gain
    int1_model_pm_deg: float      # 180 degrees plus int1's phase at that frequency
    int1_swing_mv: tuple          # lowest and highest v1 that int1 drives
    int1_cap_pf: float            # all the capacitance on v1
    int2_cap_pf: float
    int2_gain_db: float
    int2_fu_mhz: float
    int2_pm_deg: float
    int2_swing_mv: tuple
    reset_v1_mv: float            # where v1 and v2 start once the reset switches open
    reset_v2_mv: float
    comparator_offset_mv: float   # v2 against vcm where q flips, mean of both directions
    comparator_hysteresis_mv: float
    comparator_delay_ns: float
    ispan_na: np.ndarray          # feedback into v1 while q is high, at each code
    isink_na: np.ndarray          # always out of v1
    i2_na: np.ndarray             # into v2 while q is high
    thermal_v2_per_hz: float      # int1's input noise, white part
    flicker_v2: float             # int1's input noise, K of K/f

    def __post_init__(self):
        self.input_mv = np.asarray(self.input_mv, dtype=float)
        self.int1_na = np.asarray(self.int1_na, dtype=float)
        if self.input_mv.ndim != 1 or self.input_mv.size < 3 or self.input_mv.shape != self.int1_na.shape:
            raise ValueError("int1 needs a current for each of at least three input levels")
        if np.any(np.diff(self.input_mv) <= 0):
            raise ValueError("int1 input levels must rise")
        for name in ("ispan_na", "isink_na", "i2_na"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (32,):
                raise ValueError(f"{name} needs a value at each of the 32 codes")
            setattr(self, name, values)
        for field in dataclasses.fields(self):
            values = np.asarray(getattr(self, field.name), dtype=float)
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{field.name} is not a number")
        positive = ("int1_model_fu_mhz", "int2_fu_mhz", "int1_cap_pf", "int2_cap_pf", "comparator_delay_ns")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if np.any(self.ispan_na <= 0) or np.any(self.i2_na <= 0):
            raise ValueError("Ispan and I2 must be positive at every code")
        for name in ("int1_model_pm_deg", "int2_pm_deg"):
            if not 0 < getattr(self, name) < 180:
                raise ValueError(f"{name} must lie between 0 and 180 degrees")
        if self.thermal_v2_per_hz < 0 or self.flicker_v2 < 0:
            raise ValueError("noise densities cannot be negative")
        for name in ("int1_swing_mv", "int2_swing_mv"):
            low, high = getattr(self, name)
            if not low < 0 < high:
                raise ValueError(f"{name} must hold vcm")

    def as_dict(self):
        return {field.name: np.asarray(getattr(self, field.name)).tolist() for field in dataclasses.fields(self)}

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values))
        if missing:
            raise ValueError(f"block figures missing: {', '.join(missing)}")
        return cls(**{name: values[name] for name in names})

    @classmethod
    def read(cls, path):
        """Block figures from a JSON file that the model bench wrote; a missing or garbled file fails."""
        try:
            values = json.loads(pathlib.Path(path).read_text())
        except FileNotFoundError:
            raise ValueError(f"{path} is missing") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ValueError(f"{path} holds no block figures")
        try:
            return cls.from_dict(values)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


class LoopModel:
    """The loop's equations, stepped STEPS_PER_PERIOD times a clock period.

    C1 dv1/dt = Ispan q - Isink - I1(vin + n) - v1/R1
    C2 dv2/dt = gm2 u + I2 q - v2/R2,      tau2 du/dt = v1 - u
    q = v2 < vcm + offset, with hysteresis, taken on each rising edge and felt by the feedback
    a comparator delay later. I1 passes through int1's own lag tau1 as well. C1 and C2 are
    measured, gm2 is 2 pi fu2 C2, each R is the DC gain over gm, and each tau comes from the
    phase margin's shortfall from 90 degrees at fu.

    int1's rate and its lag come from one pair of figures. The rate is gm1 from the DC sweep
    over C1, because the count's balance rests on int1's DC current. The integrator that this
    rate makes crosses unity gain at gm1/(2 pi C1), so tau1 is taken from int1's phase at that
    frequency in its AC response. int1_ac's own fu lies lower while the mirror's slow pole
    takes part of gm1 away at high frequency, and its phase there belongs to another crossing.
    """

    def __init__(self, parameters):
        self.parameters = p = parameters
        self.slopes = int1_slopes(p.input_mv, p.int1_na)
        self.gm1 = float(self.int1_slope(0.0))
        if self.gm1 <= 0:
            raise ValueError("int1 must pull more current as its input rises")
        self.c1 = p.int1_cap_pf * 1e-12
        self.r1 = 10 ** (p.int1_gain_db / 20) / self.gm1
        self.tau1 = excess_delay(p.int1_model_pm_deg, p.int1_model_fu_mhz)
        self.c2 = p.int2_cap_pf * 1e-12
        self.gm2 = 2 * math.pi * p.int2_fu_mhz * 1e6 * self.c2
        self.r2 = 10 ** (p.int2_gain_db / 20) / self.gm2
        self.tau2 = excess_delay(p.int2_pm_deg, p.int2_fu_mhz)

    def replaced(self, **changes):
        """The model with some block figures changed."""
        return LoopModel(self.parameters.replace(**changes))

    def int1_current(self, vin_mv):
        """Current pulled out of v1 in A; beyond the sweep it goes on along the end slopes."""
        p = self.parameters
        vin_mv = np.asarray(vin_mv, dtype=float)
        inside = np.interp(vin_mv, p.input_mv, p.int1_na)
        below = p.int1_na[0] + (vin_mv - p.input_mv[0]) * self.slopes[0]
        above = p.int1_na[-1] + (vin_mv - p.input_mv[-1]) * self.slopes[-1]
        current = np.where(vin_mv < p.input_mv[0], below, np.where(vin_mv > p.input_mv[-1], above, inside))
        return current * 1e-9

    def int1_slope(self, vin_mv):
        """Small-signal gm1 in S at an input."""
        return np.interp(vin_mv, self.parameters.input_mv, self.slopes) * 1e-6

    def senses(self, vin_mv, code, noise_seed=None, keep_waves=False, decisions=DECISIONS, previous_mv=None,
               int1_offset_mv=0.0, ispan_gain=1.0, comparator_shift_mv=0.0):
        """Counts of one sense at each input (mV), counted over that many decisions, run side by side.

        The code, int1's input offset, the gain of Ispan and the shift of the comparator's
        offset are one value for all senses or one for each. With a seed, each sense gets its
        own draw of int1's input noise. With previous_mv, int1's input steps from that level
        to vin as the reset begins, and int1's lag carries the step through the reset and past
        the release. Returns counts and the time from release to the first high decision (s);
        with keep_waves, also the time axis and v1, v2 (mV about vcm) and q of the first sense.
        """
        p = self.parameters
        vin = np.atleast_1d(np.asarray(vin_mv, dtype=float))
        codes = np.broadcast_to(np.asarray(code), vin.shape)
        if not np.all((codes >= 0) & (codes <= 31) & (codes == np.round(codes))):
            raise ValueError("code must lie in 0 to 31")
        if decisions != int(decisions) or decisions < 1:
            raise ValueError("the number of counted decisions must be a positive whole number")
        codes = codes.astype(int)
        count = vin.size
        dt = PERIOD / STEPS_PER_PERIOD
        edges = WARMUP + int(decisions)
        first_edge = int(round((PERIOD - RESET_LAG) / dt))
        total = first_edge + (edges - 1) * STEPS_PER_PERIOD + STEPS_PER_PERIOD // 2 + 1
        delay_steps = max(1, int(round(p.comparator_delay_ns * 1e-9 / dt)))

        ispan = p.ispan_na[codes] * 1e-9 * ispan_gain
        isink, i2 = p.isink_na[codes] * 1e-9, p.i2_na[codes] * 1e-9
        v1 = np.full(count, p.reset_v1_mv * 1e-3)
        v2 = np.full(count, p.reset_v2_mv * 1e-3)
        lagged_v1 = v1.copy()
        seen = vin + int1_offset_mv
        pulled = self.int1_current(seen)
        lagged_pulled = pulled.copy()
        if previous_mv is not None and self.tau1 > 0:
            owed = self.int1_current(np.asarray(previous_mv, dtype=float) + int1_offset_mv) - pulled
            lagged_pulled = pulled + owed * math.exp(-RESET_CYCLES * PERIOD / self.tau1)
        gm1_at_input = self.int1_slope(seen)
        v1_low, v1_high = (limit * 1e-3 for limit in p.int1_swing_mv)
        v2_low, v2_high = (limit * 1e-3 for limit in p.int2_swing_mv)
        offset = (p.comparator_offset_mv + np.asarray(comparator_shift_mv, dtype=float)) * 1e-3
        half_hysteresis = p.comparator_hysteresis_mv * 0.5e-3
        lag1 = 1 - math.exp(-dt / self.tau1) if self.tau1 > 0 else 1.0
        lag2 = 1 - math.exp(-dt / self.tau2) if self.tau2 > 0 else 1.0

        # during reset the comparator has decided on the reset level all along
        decided = (v2 < offset).astype(float)
        felt = decided.copy()
        pending = []
        tally = np.zeros(count)
        first_high = np.full(count, np.nan)

        noise = _InputNoise(p, count, dt, noise_seed) if noise_seed is not None else None
        waves = [] if keep_waves else None

        edge = 0
        for step in range(total):
            if step == first_edge + edge * STEPS_PER_PERIOD and edge < edges:
                threshold = offset + np.where(decided > 0, half_hysteresis, -half_hysteresis)
                decided = (v2 < threshold).astype(float)
                pending.append((step + delay_steps, decided.copy()))
                if edge >= WARMUP:
                    tally += decided
                newly = np.isnan(first_high) & (decided > 0)
                first_high[newly] = (first_edge + edge * STEPS_PER_PERIOD) * dt
                edge += 1
            while pending and pending[0][0] <= step:
                felt = pending.pop(0)[1]

            current = pulled if noise is None else pulled + gm1_at_input * noise.sample()
            lagged_pulled = lagged_pulled + (current - lagged_pulled) * lag1
            lagged_v1 = lagged_v1 + (v1 - lagged_v1) * lag2
            v1 = v1 + dt * (ispan * felt - isink - lagged_pulled - v1 / self.r1) / self.c1
            v2 = v2 + dt * (self.gm2 * lagged_v1 + i2 * felt - v2 / self.r2) / self.c2
            np.clip(v1, v1_low, v1_high, out=v1)
            np.clip(v2, v2_low, v2_high, out=v2)
            if waves is not None:
                waves.append((step * dt, v1[0] * 1e3, v2[0] * 1e3, felt[0]))

        never = np.isnan(first_high)
        first_high[never] = (first_edge + edges * STEPS_PER_PERIOD) * dt
        result = (tally.astype(int), first_high)
        if keep_waves:
            result += (np.array(waves),)
        return result

    def count(self, vin_mv, code):
        return int(self.senses([vin_mv], code)[0][0])

    def search(self, reference_mv=16.0, target=TARGET):
        return binary_search(lambda code: self.count(reference_mv, code), target)


def int1_slopes(input_mv, int1_na):
    """int1's slope in nA/mV at each swept input, one-sided at the two ends."""
    return np.gradient(np.asarray(int1_na, dtype=float), np.asarray(input_mv, dtype=float))


def int1_model_fu_hz(input_mv, int1_na, cap_pf):
    """gm1/(2 pi C1), with gm1 the slope at 0 mV of int1's DC sweep."""
    gm1 = float(np.interp(0.0, input_mv, int1_slopes(input_mv, int1_na))) * 1e-6
    if not (gm1 > 0 and cap_pf > 0):
        raise ValueError("int1 needs a positive gm1 and C1")
    return gm1 / (2 * math.pi * cap_pf * 1e-12)


def excess_delay(pm_deg, fu_mhz):
    """Time constant of the one lag that takes an ideal integrator's 90 degrees down to the
    phase margin at fu. A margin above 90 degrees gives no lag."""
    return max(0.0, math.tan(math.radians(90 - pm_deg)) / (2 * math.pi * fu_mhz * 1e6))


class _InputNoise:
    """int1's input-referred noise for each sense: white plus decade-spaced relaxation processes for 1/f."""

    def __init__(self, parameters, count, dt, seed):
        self.random = np.random.default_rng(seed)
        self.count = count
        self.white = math.sqrt(parameters.thermal_v2_per_hz / (2 * dt))
        self.keep = np.exp(-2 * math.pi * FLICKER_CORNERS_HZ * dt)[:, None]
        sigma = math.sqrt(FLICKER_VARIANCE_PER_K * parameters.flicker_v2)
        self.kick = sigma * np.sqrt(1 - self.keep ** 2)
        # each process starts from its settled spread, so the slow ones act as an offset per sense
        self.state = sigma * self.random.standard_normal((FLICKER_CORNERS_HZ.size, count))

    def sample(self):
        self.state = self.keep * self.state + self.kick * self.random.standard_normal(self.state.shape)
        return self.state.sum(axis=0) + self.white * self.random.standard_normal(self.count)


def flicker_density(flicker_v2, frequency_hz):
    """One-sided density of the model's flicker noise at a frequency, in V^2/Hz."""
    sigma2 = FLICKER_VARIANCE_PER_K * flicker_v2
    corners = FLICKER_CORNERS_HZ[:, None]
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))[None, :]
    return np.sum(2 * sigma2 / (math.pi * corners) / (1 + (frequency / corners) ** 2), axis=0)
