"""Trim drift over temperature on the loop model, with and without background tracking."""

import argparse
import dataclasses
import pathlib
import re
import sys
import time

import numpy as np

from .loop import PERIOD, LoopModel, LoopParameters
from .static import binary_search

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROL = ROOT / "rtl" / "caber_control.sv"
LOGIC_NAMES = ("TARGET", "RESTORE_SLACK", "TRACK_CYCLES", "TRACK_LOW", "TRACK_HIGH")
REFERENCE_MV = 16.0
# P and AP bitline levels of each bank from the array model
BANKS = {"small": (9.52, 7.41), "large": (18.18, 14.29)}
RAMP_STEP_K = 1.0
TABLE_EVERY = 10
HOLD_COARSE_K = 5.0
HOLD_STEP_K = 1.0
SEEDS = {"cold_search": 7100, "tracking_ramp": 7200, "fixed_ramp": 7300, "restore_check": 7400,
         "hot_search": 7500}


@dataclasses.dataclass
class Corner:
    name: str
    folder: str
    temperature_c: float
    parameters: LoopParameters
    extracted: list


def logic_parameters(text):
    """The parameters of LOGIC_NAMES from caber_control's parameter list, each a number or a
    power such as 2 ** 20."""
    values = {}
    for name in LOGIC_NAMES:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)(?:\s*\*\*\s*(\d+))?\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"caber_control has no single integer parameter {name}")
        base, power = found[0]
        values[name] = int(base) ** int(power) if power else int(base)
    if not values["TRACK_LOW"] <= values["TARGET"] <= values["TRACK_HIGH"]:
        raise ValueError("the tracking window does not hold the target")
    return values


def track(code, count, low, high):
    """Code after a tracking sense: a count below low steps down, above high steps up, within 0 to 31."""
    if count < low:
        return max(code - 1, 0)
    if count > high:
        return min(code + 1, 31)
    return code


def keeps_restored(count, target, slack):
    return abs(count - target) <= slack


def interpolate(cold, hot, cold_c, hot_c, temperature_c):
    """Block figures at a temperature between two corners, each figure (arrays element by element)
    linear in temperature."""
    if not hot_c > cold_c:
        raise ValueError("the hot corner must be hotter than the cold one")
    if not cold_c <= temperature_c <= hot_c:
        raise ValueError(f"{temperature_c:g} C lies outside {cold_c:g} to {hot_c:g} C")
    weight = (temperature_c - cold_c) / (hot_c - cold_c)
    figures = {}
    for field in dataclasses.fields(LoopParameters):
        low = np.asarray(getattr(cold, field.name), dtype=float)
        high = np.asarray(getattr(hot, field.name), dtype=float)
        if low.shape != high.shape:
            raise ValueError(f"{field.name} has shape {low.shape} at one corner and {high.shape} at the other")
        value = low + (high - low) * weight
        if isinstance(getattr(cold, field.name), tuple):
            value = tuple(value.tolist())
        elif value.ndim == 0:
            value = float(value)
        figures[field.name] = value
    return LoopParameters(**figures)


def load_corner(folder):
    """Block figures, temperature and extracted cells of one corner's model bench run."""
    folder = pathlib.Path(folder)
    parameters = LoopParameters.read(folder / "model_parameters.json")
    try:
        header = (folder / "header.spice").read_text()
        cells = (folder / "cells.spice").read_text()
    except FileNotFoundError as error:
        raise ValueError(f"{error.filename} is missing") from None
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", header, re.MULTILINE)
    if len(temperatures) != 1:
        raise ValueError(f"{folder / 'header.spice'} has no single .temp line")
    try:
        temperature_c = float(temperatures[0])
    except ValueError:
        raise ValueError(f"{folder / 'header.spice'}: .temp {temperatures[0]} is not a number") from None
    extracted = re.findall(r"^\* (\w+), extracted by the project$", cells, re.MULTILINE)
    return Corner(folder.name, str(folder), temperature_c, parameters, extracted)


def hold_limit(temperatures, counts, low, high):
    """The last temperature of a scan, run away from a search, before its count first leaves low to
    high. None when it never leaves."""
    if len(temperatures) != len(counts) or not len(counts):
        raise ValueError("a hold scan needs one count at each temperature")
    for index, count in enumerate(counts):
        if not low <= count <= high:
            if index == 0:
                raise ValueError("the count is outside the window at the search itself")
            return temperatures[index - 1]
    return None


def least(rows, key):
    """The row with the least value of key, the first on a tie."""
    if not rows:
        raise ValueError("no rows")
    return min(rows, key=lambda row: row[key])


class Drift:
    def __init__(self, cold, hot, logic):
        self.cold, self.hot, self.logic = cold, hot, logic
        self.models = {}

    def model(self, temperature_c):
        key = round(temperature_c, 6)
        if key not in self.models:
            parameters = interpolate(self.cold.parameters, self.hot.parameters, self.cold.temperature_c,
                                     self.hot.temperature_c, key)
            self.models[key] = LoopModel(parameters)
        return self.models[key]

    def senses(self, temperature_c, code, seed):
        """Reference, then P and AP of the small and large banks, one noisy sense each."""
        levels = [REFERENCE_MV, *BANKS["small"], *BANKS["large"]]
        counts, _ = self.model(temperature_c).senses(levels, code, noise_seed=seed)
        reference, small_p, small_ap, large_p, large_ap = (int(count) for count in counts)
        return dict(temperature=temperature_c, code=code, reference=reference, small=(small_p, small_ap),
                    small_gap=small_p - small_ap, large=(large_p, large_ap), large_gap=large_p - large_ap)

    def noisy_search(self, temperature_c, seed):
        """The logic's search, each sense with its own draw of int1's noise."""
        model = self.model(temperature_c)
        sensed = []

        def sense(code):
            sensed.append(code)
            counts, _ = model.senses([REFERENCE_MV], code, noise_seed=(seed, len(sensed)))
            return int(counts[0])

        return binary_search(sense, self.logic["TARGET"])

    def ramp(self, temperatures, code, seed, tracking=True):
        """One row per tracking interval. The banks are sensed at the code in use through the
        interval, at the temperature its tracking sense runs at, and the reference of that row is
        the tracking sense itself."""
        rows = []
        for index, temperature_c in enumerate(temperatures):
            row = self.senses(temperature_c, code, (seed, index))
            if tracking:
                code = track(code, row["reference"], self.logic["TRACK_LOW"], self.logic["TRACK_HIGH"])
            row["next_code"] = code
            rows.append(row)
        return rows

    def quiet_reference(self, temperature_c, code):
        return self.model(temperature_c).count(REFERENCE_MV, code)

    def hold(self, search_c, direction):
        """Quiet search at search_c, then the quiet reference at that code away from it in one
        direction, every HOLD_COARSE_K and then every HOLD_STEP_K, until it leaves the tracking
        window. Returns code, count and the last temperature inside (None if the scan reached
        the corner)."""
        code, count = self.model(search_c).search(REFERENCE_MV, self.logic["TARGET"])
        end = self.hot.temperature_c if direction > 0 else self.cold.temperature_c
        inside, inside_count = search_c, count
        for step_k in (HOLD_COARSE_K, HOLD_STEP_K):
            temperatures, counts = [inside], [inside_count]
            while abs(end - temperatures[-1]) > 1e-9:
                temperatures.append(temperatures[-1] + direction * min(step_k, abs(end - temperatures[-1])))
                counts.append(self.quiet_reference(temperatures[-1], code))
                if not self.logic["TRACK_LOW"] <= counts[-1] <= self.logic["TRACK_HIGH"]:
                    break
            limit = hold_limit(temperatures, counts, self.logic["TRACK_LOW"], self.logic["TRACK_HIGH"])
            if limit is None:
                return code, count, None
            # the fine pass ends at the coarse pass's first temperature outside
            inside, inside_count, end = limit, counts[temperatures.index(limit)], temperatures[-1]
        return code, count, inside


def ramp_temperatures(cold_c, hot_c, step_k):
    steps = int(round((hot_c - cold_c) / step_k))
    up = cold_c + step_k * np.arange(1, steps + 1)
    down = hot_c - step_k * np.arange(1, steps + 1)
    return [float(value) for value in np.concatenate([up, down])]


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    lines = ["  ".join(f"{str(value):>{width}}" for value, width in zip(row, widths)).rstrip()
             for row in [header, ["-" * width for width in widths], *rows]]
    return lines


def pair(values):
    return f"{values[0]} / {values[1]}"


def report(cold, hot, logic, run=""):
    started = time.process_time()
    drift = Drift(cold, hot, logic)
    window = f"{logic['TRACK_LOW']} to {logic['TRACK_HIGH']}"
    span = hot.temperature_c - cold.temperature_c
    if cold.extracted != hot.extracted:
        raise ValueError(f"{cold.name} and {hot.name} ran different netlists")
    extracted = ", ".join(cold.extracted) or "none"
    out = [
        "Trim drift over temperature on the loop model (design review, DR-6). Written by",
        "make temperature-model from the model bench's block figures at two corners. Outside CI.",
        "",
        f"Block figures from one run of the model bench{run}:",
        f"  signoff sim records/caber_records.toml model --corner {cold.name},{hot.name} --samples 0",
        f"  {cold.name} ({cold.temperature_c:g} C) and {hot.name} ({hot.temperature_c:g} C), tt and 1.8 V. "
        f"Extracted: {extracted}.",
        "  The other blocks ran as schematics.",
        f"  Run folders: {cold.folder}, {hot.folder}",
        "Every block figure is linear in temperature between the two corners. Every sense of",
        "the loop model carries int1's noise with a fixed seed. The logic's figures come from",
        f"rtl/caber_control.sv: target {logic['TARGET']}, restore check within {logic['RESTORE_SLACK']}, "
        f"tracking window {window}.",
        f"Reference {REFERENCE_MV:g} mV. Small bank P / AP {pair(BANKS['small'])} mV, large bank "
        f"{pair(BANKS['large'])} mV.",
        "",
    ]

    # start-up search at the cold corner
    code, count = drift.noisy_search(cold.temperature_c, SEEDS["cold_search"])
    out += [f"Start-up search at {cold.temperature_c:g} C: code {code}, reference {count}.", ""]

    # tracking on, up and back
    temperatures = ramp_temperatures(cold.temperature_c, hot.temperature_c, RAMP_STEP_K)
    rows = drift.ramp(temperatures, code, SEEDS["tracking_ramp"])
    steps = len(temperatures) // 2
    interval_ms = logic["TRACK_CYCLES"] * PERIOD * 1e3
    out += [
        f"Tracking on. The temperature moves {RAMP_STEP_K:g} K every tracking interval, from "
        f"{cold.temperature_c:g} to {hot.temperature_c:g} C",
        f"in {steps} intervals and back in {steps}. An interval lasts at most {interval_ms:.1f} ms "
        f"(TRACK_CYCLES), so the ramp",
        f"runs at {RAMP_STEP_K / interval_ms * 1e3:.0f} K/s or faster. Each row is the end of one "
        "interval: the banks at the code",
        "in use through it, then the tracking sense of the reference and the code it leaves.",
        "",
    ]
    shown = range(TABLE_EVERY - 1, len(rows), TABLE_EVERY)
    out += table(["interval", "T (C)", "code", "reference", "next code", "small P / AP", "gap", "large P / AP", "gap"],
                 [[index + 1, f"{rows[index]['temperature']:g}", rows[index]["code"], rows[index]["reference"],
                   rows[index]["next_code"], pair(rows[index]["small"]), rows[index]["small_gap"],
                   pair(rows[index]["large"]), rows[index]["large_gap"]] for index in shown])
    references = [row["reference"] for row in rows]
    small = least(rows, "small_gap")
    large = least(rows, "large_gap")
    moves = sum(row["next_code"] != row["code"] for row in rows)
    codes = [row["code"] for row in rows] + [rows[-1]["next_code"]]
    inside = sum(logic["TRACK_LOW"] <= value <= logic["TRACK_HIGH"] for value in references)
    out += [
        "",
        f"Over {len(rows)} tracking senses the reference read {min(references)} to {max(references)}, "
        f"{inside} of them within {window}.",
        f"The code moved {moves} times, between {min(codes)} and {max(codes)}, and ended at {codes[-1]}.",
        f"Least small-bank gap {small['small_gap']} (at {small['temperature']:g} C), "
        f"least large-bank gap {large['large_gap']} (at {large['temperature']:g} C).",
        "",
    ]

    # tracking off, the start-up code alone
    fixed_temperatures = [cold.temperature_c + TABLE_EVERY * RAMP_STEP_K * index
                          for index in range(int(round(span / (TABLE_EVERY * RAMP_STEP_K))) + 1)]
    fixed = drift.ramp(fixed_temperatures, code, SEEDS["fixed_ramp"], tracking=False)
    out += [f"Tracking off: code {code} from the start-up search throughout.", ""]
    out += table(["T (C)", "reference", "small P / AP", "gap", "large P / AP", "gap"],
                 [[f"{row['temperature']:g}", row["reference"], pair(row["small"]), row["small_gap"],
                   pair(row["large"]), row["large_gap"]] for row in fixed])
    last = fixed[-1]
    out += ["", f"At {last['temperature']:g} C the trim alone reads the reference at {last['reference']} "
            f"with a small-bank gap of {last['small_gap']}.", ""]

    # restore at the hot corner
    check, _ = drift.model(hot.temperature_c).senses([REFERENCE_MV], code, noise_seed=(SEEDS["restore_check"], 0))
    check = int(check[0])
    out.append(f"trim_load at {hot.temperature_c:g} C with code {code}: the restore check read {check}.")
    if keeps_restored(check, logic["TARGET"], logic["RESTORE_SLACK"]):
        out.append(f"The code is kept, being within {logic['RESTORE_SLACK']} of {logic['TARGET']}.")
    else:
        new_code, new_count = drift.noisy_search(hot.temperature_c, SEEDS["hot_search"])
        out.append(f"That is more than {logic['RESTORE_SLACK']} from {logic['TARGET']}, so the logic searches again "
                   f"and keeps code {new_code} with the reference at {new_count}.")
    out.append("")

    # how far a code holds without tracking
    out += [f"Hold without tracking: a quiet search (no noise), then the quiet reference at that code",
            f"every {HOLD_STEP_K:g} K away from it until it leaves {window}.", ""]
    holds = []
    middle = (cold.temperature_c + hot.temperature_c) / 2
    for search_c, direction in ((cold.temperature_c, 1), (middle, 1), (middle, -1), (hot.temperature_c, -1)):
        hold_code, hold_count, limit = drift.hold(search_c, direction)
        if limit is None:
            end = hot.temperature_c if direction > 0 else cold.temperature_c
            reach, held = f"to {end:g} C, the end", f"{abs(end - search_c):g} or more"
        else:
            reach, held = f"to {limit:g} C", f"{abs(limit - search_c):g}"
        holds.append([f"{search_c:g}", hold_code, hold_count, "up" if direction > 0 else "down", reach, held])
    out += table(["search (C)", "code", "reference", "direction", "within the window", "K"], holds)
    rate = (drift.quiet_reference(hot.temperature_c, code) - drift.quiet_reference(cold.temperature_c, code)) / span
    out += ["", f"At code {code} the quiet reference moves {rate:+.3f} counts per K between the corners.", ""]

    out.append(f"Model CPU time {time.process_time() - started:.0f} s.")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.drift", description=__doc__)
    parser.add_argument("cold", help="model bench run folder of the cold corner")
    parser.add_argument("hot", help="model bench run folder of the hot corner")
    parser.add_argument("--commit", default="", help="commit the block figures were run on")
    arguments = parser.parse_args(argv)
    try:
        logic = logic_parameters(CONTROL.read_text())
        cold, hot = load_corner(arguments.cold), load_corner(arguments.hot)
        run = f" on commit {arguments.commit}" if arguments.commit else ""
        print(report(cold, hot, logic, run), end="")
    except (OSError, ValueError) as error:
        print(f"model drift run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
