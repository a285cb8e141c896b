"""Model bench: block runs at the corner, the search on the static model, then transistors.

Run by signoff once for each corner, with the corner's header and the cells' netlist.
"""

import os
import pathlib
import sys
import tomllib

import numpy as np

from . import decisions, ngspice, transfer
from .static import TARGET, StaticModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "caber_channel.spice"
LEVELS_MV = [0.0, 5.0, 10.0, 15.0, 20.0]
INT1_SWEEP_MV = (-3.0, 23.0, 0.5)
REFERENCE_MV = 16.0
PERIOD = 10e-9
FIRST_RISE = 2e-9
RESET_CYCLES = 8
SETTLE_CYCLES = 100
SENSE_CYCLES = 160
CONFIGURATION = ROOT / "signoff" / "caber_read.toml"
OFFSET_ROW = "int1_offset_3sigma"


def offset_budget_mv(configuration=CONFIGURATION):
    """The int1 offset that the trim must absorb: the limit of the row on int1's offset."""
    with open(configuration, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    limits = [row["max"] for row in rows if row.get("name") == OFFSET_ROW and "max" in row]
    if len(limits) != 1:
        raise RuntimeError(f"{configuration} has no single row {OFFSET_ROW} with a max")
    return float(limits[0])


def spare_codes(model, offset_mv):
    """Codes left at the nearer end of 0 to 31 after searching the reference with int1's
    offset at +offset_mv and at -offset_mv, the fewer of the two."""
    spare = []
    for shift in (offset_mv, -offset_mv):
        code, _ = model.search(REFERENCE_MV + shift)
        spare.append(min(code, 31 - code))
    return min(spare)


def preamble(title):
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""])


def int1_deck():
    start, stop, step = INT1_SWEEP_MV
    return preamble("int1 large-signal current") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias
Vin bl 0 0
Vref ref 0 16m
Vcal cal 0 0
Vreset rst_int 0 0
* v1 held at vcm, so the current is int1's output at its operating point
Ehold v1 0 vcm 0 1
xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
.control
dc Vin {start}m {stop}m {step}m
let pulled = -i(ehold) * 1e9
wrdata int1_current.txt pulled
.endc
.end
"""


def feedback_deck(supply):
    lines = [preamble("feedback currents at every code"), """
Vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias
Ev1 v1 0 vcm 0 1
Ev2 v2 0 vcm 0 1
Vq q 0 {vdd}
Vqb qb 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
xfeedback vdd 0 v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback
.control"""]
    for code in range(32):
        for bit in range(5):
            lines.append(f"alter Vt{bit} dc = {(code >> bit & 1) * supply:g}")
        for state, high in (("high", 1), ("low", 0)):
            lines.append(f"alter Vq dc = {high * supply:g}")
            lines.append(f"alter Vqb dc = {(1 - high) * supply:g}")
            lines.append("op")
            # current into v1 from the feedback, positive in
            lines.append("let into = i(ev1) * 1e9")
            lines.append(f'echo "fb_{state}{code} = $&into"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
    return preamble(f"transistor senses {name}") + f"""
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
save clk q rst_int xchannel.v1 xchannel.v2
tran 1n {stop:.9g} 0 1n
wrdata {name}.txt v(clk) v(q) v(rst_int) xchannel.v1 xchannel.v2
.endc
.end
"""


def block_model(folder, supply):
    ngspice.run(int1_deck(), folder, "int1_current")
    _, (pulled,) = ngspice.table(folder / "int1_current.txt", 1)
    start, stop, step = INT1_SWEEP_MV
    input_mv = np.arange(start, stop + step / 2, step)
    if pulled.size != input_mv.size:
        raise RuntimeError("the int1 sweep gave the wrong number of points")
    expected = [f"{state}{code}" for code in range(32) for state in ("high", "low")]
    currents = ngspice.values(ngspice.run(feedback_deck(supply), folder, "feedback_codes"), "fb", expected)
    high = np.array([currents[f"high{code}"] for code in range(32)])
    low = np.array([currents[f"low{code}"] for code in range(32)])
    return StaticModel(input_mv, pulled, high - low, -low)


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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    budget = offset_budget_mv()
    model = block_model(folder, supply)
    model_code, model_reference = model.search(REFERENCE_MV)
    print(f"model_code = {model_code}")
    print(f"model_ref_count = {float(model_reference):.2f}")
    print(f"spare_codes = {spare_codes(model, budget)}")

    # reference at the model's code and both neighbours, the closest kept
    codes = [code for code in (model_code - 1, model_code, model_code + 1) if 0 <= code <= 31]
    counts, _, _ = simulate([(1, REFERENCE_MV, code) for code in codes], supply, folder, "reference_senses")
    distance = [abs(count - TARGET) for count in counts]
    best = min(range(len(codes)), key=lambda index: (distance[index], codes[index] != model_code))
    code = codes[best]
    print(f"kept_code = {code}")
    print(f"ref_count = {counts[best]}")

    # five levels at the kept code
    measured, margin, first_high = simulate([(0, level, code) for level in LEVELS_MV], supply, folder, "level_senses")
    print(f"first_high_ns = {first_high[LEVELS_MV.index(0.0)] * 1e9:.1f}")
    modelled = [float(model.count(level, code)) for level in LEVELS_MV]
    for level, count, expected in zip(LEVELS_MV, measured, modelled):
        print(f"count_{level:g}mv = {count}")
        print(f"model_count_{level:g}mv = {expected:.2f}")
    print(f"fit_error_counts = {transfer.fit_error(LEVELS_MV, measured):.3f}")
    print(f"reversals = {transfer.reversals(LEVELS_MV, measured)}")
    print(f"rail_margin_v = {margin:.4f}")
    print(f"model_error_counts = {transfer.largest_difference(measured, modelled):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
