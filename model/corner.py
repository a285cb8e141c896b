"""The loop model of one corner and its own figures, shared by the model and loop benches."""

import json
import pathlib
import tomllib

import numpy as np

from . import blocks
from .loop import LoopModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "caber_read.toml"
LEVELS_MV = [0.0, 5.0, 10.0, 15.0, 20.0]
REFERENCE_MV = 16.0
OFFSET_ROW = "int1_offset_3sigma"
COMPARATOR_ROW = "comparator_offset"


def row_limits(name, configuration=CONFIGURATION):
    """(min, max) of the one row of that name, None where the row has no such limit."""
    with open(configuration, "rb") as file:
        rows = [row for row in tomllib.load(file).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise RuntimeError(f"{configuration} has no single row {name}")
    return rows[0].get("min"), rows[0].get("max")


def offset_budget_mv(configuration=CONFIGURATION):
    """The int1 offset that the trim must absorb: the limit of the row on int1's offset."""
    _, limit = row_limits(OFFSET_ROW, configuration)
    if limit is None:
        raise RuntimeError(f"{configuration}: the row {OFFSET_ROW} has no max")
    return float(limit)


def comparator_offset_ends_mv(configuration=CONFIGURATION):
    """Both ends of the comparator offset's 3-sigma row, low end first."""
    low, high = row_limits(COMPARATOR_ROW, configuration)
    if low is None or high is None or not low < high:
        raise RuntimeError(f"{configuration}: the row {COMPARATOR_ROW} needs a min under its max")
    return float(low), float(high)


def prepare(folder, supply):
    """Block runs at the corner, their figures printed and kept in model_parameters.json.
    Returns the loop model and the static balance."""
    parameters, static, figures = blocks.run(folder, supply)
    (pathlib.Path(folder) / "model_parameters.json").write_text(json.dumps(parameters.as_dict(), indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return LoopModel(parameters), static


def spare_codes(model, offset_mv):
    """Codes left at the nearer end of 0 to 31 after searching the reference with int1's
    offset at +offset_mv and at -offset_mv, the fewer of the two."""
    spare = []
    for shift in (offset_mv, -offset_mv):
        code, _ = model.search(REFERENCE_MV + shift)
        spare.append(min(code, 31 - code))
    return min(spare)


def offset_count_change(model, code, offsets_mv, levels_mv):
    """Largest count change at any of the levels when the comparator's offset is set to each
    of offsets_mv in place of its own, at one code."""
    levels = np.asarray(levels_mv, dtype=float)
    if not (len(offsets_mv) and levels.size and np.all(np.isfinite(levels)) and np.all(np.isfinite(offsets_mv))):
        raise ValueError("the offset change needs offsets and levels that are numbers")
    own, _ = model.senses(levels, code)
    change = 0
    for offset in offsets_mv:
        counts, _ = model.replaced(comparator_offset_mv=float(offset)).senses(levels, code)
        change = max(change, int(np.max(np.abs(np.asarray(counts) - np.asarray(own)))))
    return change


def print_transfer(model, code):
    """The model's noiseless counts at 0 to 20 mV and its first high decision at 0 mV."""
    counts, first_high = model.senses(LEVELS_MV, code)
    for level, count in zip(LEVELS_MV, counts):
        print(f"model_count_{level:g}mv = {count}")
    print(f"model_first_high_ns = {first_high[LEVELS_MV.index(0.0)] * 1e9:.1f}")
    return counts
