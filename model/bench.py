"""Model bench: block runs at the corner, the search on the loop model, then transistors.

Run by signoff once for each corner, with the corner's header and the cells' netlist.
"""

import concurrent.futures
import os
import pathlib
import sys
import time

import numpy as np

from . import corner, decisions, ngspice, transfer
from .blocks import preamble
from .corner import LEVELS_MV, REFERENCE_MV
from .static import TARGET

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "caber_channel.spice"
PERIOD = 10e-9
FIRST_RISE = 2e-9
RESET_CYCLES = 8
SETTLE_CYCLES = 100
SENSE_CYCLES = 160
INL_SENSES = 16
HISTOGRAM_SENSES = 64
SEEDS = {"inl": 1601, "histograms": 6402}
# transistor senses run side by side, each ngspice on one thread; a shared machine can set fewer
PARALLEL_DECKS = int(os.environ.get("MODEL_PARALLEL_DECKS", "2"))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def sense_deck(senses, supply, name):
    """Transistor senses, one after another, with rst_int, cal, trim and the input from bench sources.

    Each sense is a tuple (cal, input_mv, code). Sources change while the integrators are held.
    The sources start at the first sense's values, and a sense whose input or mux differs from
    the one before is held in reset SETTLE_CYCLES longer, so every sense starts from a settled
    input as the static model assumes. The error of a sense right after a step is the row
    int1_step_error's.
    """
    edge = 100e-12
    release_lag = 0.5e-9

    def levels(cal, input_mv, code):
        values = {"cal": supply * cal, "input": input_mv * 1e-3}
        for bit in range(5):
            values[f"trim{bit}"] = supply * (code >> bit & 1)
        return values

    waves = {"rst_int": [(0.0, supply)]}
    waves.update({key: [(0.0, value)] for key, value in levels(*senses[0]).items()})

    def step(key, time, value):
        last = waves[key][-1][1]
        if value != last:
            waves[key] += [(time, last), (time + edge, value)]

    begin = FIRST_RISE + 20 * PERIOD
    previous = senses[0][:2]
    for cal, input_mv, code in senses:
        hold = RESET_CYCLES + (SETTLE_CYCLES if (cal, input_mv) != previous else 0)
        previous = (cal, input_mv)
        step("rst_int", begin, supply)
        for key, value in levels(cal, input_mv, code).items():
            step(key, begin + 2 * PERIOD, value)
        step("rst_int", begin + hold * PERIOD + release_lag, 0.0)
        begin += (hold - RESET_CYCLES + SENSE_CYCLES) * PERIOD
    stop = begin
    sources = "\n".join(f"V{key}_drive {key}_drive 0 {pwl(points)}" for key, points in waves.items())
    return preamble(f"transistor senses {name}", source_stepping=False) + f"""
.include {CHANNEL}
.options klu
Vdd vdd 0 {{vdd}}
Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_RISE - edge / 2} {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
Rclock clock_source clk 200
{sources}
* bitline through the array's Thevenin resistance, reference through its divider's
Rbitline input_drive bl 9.5k
Cbitline bl 0 1p
Vreference reference_source 0 16m
Rreference reference_source ref 10k
Creference ref 0 1p
Rcal cal_drive cal 1k
Rrst_int rst_int_drive rst_int 1k
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
Cq_load q 0 2f
xchannel vdd 0 bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q caber_channel
.control
save clk q rst_int xchannel.xcolumn.v1 xchannel.xcolumn.v2
tran 1n {stop:.9g} 0 1n
wrdata {name}.txt v(clk) v(q) v(rst_int) xchannel.xcolumn.v1 xchannel.xcolumn.v2
.endc
.end
"""


def simulate(senses, supply, folder, name):
    ngspice.run(sense_deck(senses, supply, name), folder, name)
    time, (clock, decision, reset, v1, v2) = ngspice.table(folder / f"{name}.txt", 5)
    counts = decisions.sense_counts(time, clock, decision, reset, supply / 2)
    if len(counts) != len(senses):
        raise RuntimeError(f"{name}: {len(counts)} senses found, {len(senses)} run")
    first_high = decisions.first_high_delays(time, clock, decision, reset, supply / 2)
    released = reset < supply / 2
    margin = min(v1[released].min(), v2[released].min(), supply - v1[released].max(), supply - v2[released].max())
    return counts, margin, first_high


def simulate_apart(senses, supply, folder, names):
    """Each sense in a deck of its own, which starts settled at that sense's sources, run
    side by side on at most PARALLEL_DECKS threads. Returns the counts, the least rail
    margin and the first-high delays, in the order of the senses."""
    if len(names) != len(senses):
        raise ValueError("one name is needed for each sense")
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_DECKS) as pool:
        results = list(pool.map(lambda pair: simulate([pair[0]], supply, folder, pair[1]), zip(senses, names)))
    counts = [result[0][0] for result in results]
    first_high = [result[2][0] for result in results]
    return counts, min(result[1] for result in results), first_high


def reference_sense(supply, folder, code):
    """The reference sensed on transistors at one code; returns the code and its count."""
    counts, _, _ = simulate([(1, REFERENCE_MV, code)], supply, folder, f"reference_code{code}")
    print(f"reference_count_code{code} = {counts[0]}")
    return code, counts[0]


def level_sense_name(level_mv):
    return f"level_{level_mv:g}mv"


def stretch_rows(loop, code):
    """INL over 21 levels (each the mean of INL_SENSES noisy senses) and the least gap between
    the count histograms of neighbouring 1 mV levels, at the kept code."""
    levels = np.linspace(0.0, 20.0, 21)
    counts, _ = loop.senses(np.repeat(levels, INL_SENSES), code, noise_seed=SEEDS["inl"])
    means = counts.reshape(levels.size, INL_SENSES).mean(axis=1)
    counts, _ = loop.senses(np.repeat(levels, HISTOGRAM_SENSES), code, noise_seed=SEEDS["histograms"])
    histograms = counts.reshape(levels.size, HISTOGRAM_SENSES)
    return levels, means, histograms


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    loop, static = corner.prepare(folder, supply)

    model_code, model_reference = loop.search(REFERENCE_MV)
    static_code, _ = static.search(REFERENCE_MV)
    print(f"model_code = {model_code}")
    print(f"model_ref_count = {model_reference}")
    print(f"static_model_code = {static_code}")

    # reference at the model's code, then at the neighbour towards 74 unless the count is 74;
    # the closer kept, the model's code on a tie. A higher code feeds more Ispan and counts less.
    code, count = reference_sense(supply, folder, model_code)
    if count != TARGET:
        neighbour = model_code + 1 if count > TARGET else model_code - 1
        if 0 <= neighbour <= 31:
            other = reference_sense(supply, folder, neighbour)
            if abs(other[1] - TARGET) < abs(count - TARGET):
                code, count = other
    print(f"kept_code = {code}")
    print(f"ref_count = {count}")

    # five levels at the kept code
    measured, margin, first_high = simulate_apart([(0, level, code) for level in LEVELS_MV], supply, folder,
                                                  [level_sense_name(level) for level in LEVELS_MV])
    print(f"first_high_ns = {first_high[LEVELS_MV.index(0.0)] * 1e9:.1f}")
    modelled = corner.print_transfer(loop, code)
    statics = [float(static.count(level, code)) for level in LEVELS_MV]
    for level, count, balance in zip(LEVELS_MV, measured, statics):
        print(f"count_{level:g}mv = {count}")
        print(f"static_count_{level:g}mv = {balance:.2f}")
    print(f"fit_error_counts = {transfer.fit_error(LEVELS_MV, measured):.3f}")
    print(f"reversals = {transfer.reversals(LEVELS_MV, measured)}")
    print(f"rail_margin_v = {margin:.4f}")
    print(f"model_error_counts = {transfer.largest_difference(measured, modelled):.3f}")
    print(f"static_model_error_counts = {transfer.largest_difference(measured, statics):.3f}")

    # stretch rows on the model, with int1's noise
    started = time.process_time()
    levels, means, histograms = stretch_rows(loop, code)
    seconds = time.process_time() - started
    print(f"inl_counts = {transfer.fit_error(levels, means):.3f}")
    print(f"hist_gap_counts = {transfer.histogram_gap(histograms)}")
    print(f"model_cpu_s = {seconds:.1f}")
    np.savetxt(folder / "model_inl.txt", np.column_stack([levels, means]), fmt="%.4f",
               header=f"input mV and the mean count of {INL_SENSES} noisy model senses, code {code}")
    np.savetxt(folder / "model_histograms.txt", histograms, fmt="%d",
               header=f"counts of {HISTOGRAM_SENSES} noisy model senses at 0 to 20 mV in 1 mV steps, code {code}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
