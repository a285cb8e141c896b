"""Supply bench: the static balance's reference count at a fixed code at 1.62 and 1.98 V.

Run by signoff once for each corner. The blocks run at the corner's process and temperature,
but at both ends of the supply range in place of the corner's own supply.
"""

import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy as np

from . import blocks, ngspice
from .static import StaticModel

SUPPLIES = (1.62, 1.98)
REFERENCE_MV = 16.0
# the code the design review quoted Ispan at
QUOTED_CODE = 13


def supply_name(supply):
    return f"{supply:.2f}".replace(".", "v")


def at_supply(deck_text, supply):
    """A block deck with every {vdd} written as the literal supply, so that the header's
    vdd parameter no longer reaches it."""
    if "{vdd}" not in deck_text:
        raise RuntimeError("the deck has no {vdd} to hold at the supply")
    return deck_text.replace("{vdd}", f"{supply:g}")


def int1_current_deck(supply):
    """The model's int1 current deck at a supply, and the times its levels are read at."""
    deck, ends = blocks.int1_current_deck(supply)
    return at_supply(deck, supply), ends


def int1_current(path, ends):
    """Input levels (mV) and the current int1 pulls out of v1 (nA), read from the int1 deck's
    staircase at the end of each level's hold."""
    input_mv = blocks.sweep_points(blocks.INT1_SWEEP_MV)
    if len(ends) != input_mv.size:
        raise RuntimeError(f"the int1 staircase has {len(ends)} levels, not {input_mv.size}")
    return input_mv, blocks.read_staircase(path, ends, "int1 sweep")


def feedback_currents(text):
    """Ispan and Isink (nA) at every code from the feedback deck's printed currents into v1."""
    into_v1 = ngspice.values(text, "fb", [f"{state}{code}" for code in range(32) for state in ("high", "low")])
    ispan = np.array([into_v1[f"high{code}"] - into_v1[f"low{code}"] for code in range(32)])
    isink = np.array([-into_v1[f"low{code}"] for code in range(32)])
    return ispan, isink


def gm1_us(input_mv, pulled):
    """int1's small-signal gm at 0 mV from the neighbouring sweep points (nA/mV is uS)."""
    return float(np.interp(0.0, input_mv[1:-1], np.gradient(pulled, input_mv)[1:-1]))


def drift(models, reference_mv=REFERENCE_MV):
    """The reference searched on the static balance at each supply and read at the other at
    that code. models maps each of two supplies to its StaticModel. Returns one dictionary
    for each direction and the largest distance between the two counts."""
    if len(models) != 2:
        raise ValueError("the drift needs the static balance at exactly two supplies")
    directions = []
    for searched, other in (tuple(models), tuple(reversed(list(models)))):
        code, count = models[searched].search(reference_mv)
        moved = float(models[other].count(reference_mv, code))
        directions.append({"searched": searched, "other": other, "code": int(code), "count": float(count),
                           "moved": moved, "distance": abs(moved - float(count))})
    return directions, max(direction["distance"] for direction in directions)


def run_supply(folder, supply):
    """int1's sweep and the feedback's 32 codes at one supply, in a folder of their own."""
    folder = pathlib.Path(folder) / supply_name(supply)
    deck, ends = int1_current_deck(supply)
    ngspice.run(deck, folder, "int1_current")
    input_mv, pulled = int1_current(folder / "int1_current.txt", ends)
    ispan, isink = feedback_currents(ngspice.run(at_supply(blocks.feedback_deck(supply), supply), folder,
                                                 "feedback_codes"))
    return StaticModel(input_mv, pulled, ispan, isink), gm1_us(input_mv, pulled)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with concurrent.futures.ThreadPoolExecutor(len(SUPPLIES)) as pool:
        results = dict(zip(SUPPLIES, pool.map(lambda supply: run_supply(folder, supply), SUPPLIES)))

    for supply, (static, gm1) in results.items():
        name = supply_name(supply)
        print(f"ispan_{name}_na = {static.ispan_na[QUOTED_CODE]:.2f}")
        print(f"gm1_{name}_us = {gm1:.3f}")
    (low, gm1_low), (high, gm1_high) = (results[supply] for supply in SUPPLIES)
    scale = (high.ispan_na[QUOTED_CODE] / gm1_high) / (low.ispan_na[QUOTED_CODE] / gm1_low)
    print(f"scale_change_pct = {(scale - 1) * 100:.3f}")

    directions, worst = drift({supply: static for supply, (static, _) in results.items()})
    for direction in directions:
        searched, other = supply_name(direction["searched"]), supply_name(direction["other"])
        print(f"searched_{searched}_code = {direction['code']}")
        print(f"searched_{searched}_ref = {direction['count']:.2f}")
        print(f"searched_{searched}_ref_at_{other} = {direction['moved']:.2f}")
    print(f"drift_counts = {worst:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
