"""Block runs at the bench's corner, and the loop model's figures read from them."""

import concurrent.futures
import os
import pathlib

import numpy as np

from . import ngspice
from .loop import LoopParameters
from .static import StaticModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INT1_SWEEP_MV = (-3.0, 23.0, 0.5)
SWING_INPUT_MV = 10.0
# a driven output is within its swing while its current stays within this share of its value at vcm
SWING_TOLERANCE = 0.05
SWING_STEP_MV = 10.0
NOISE_BAND_HZ = (1e3, 1e6)
# the flicker part is fitted where the density still falls
FLICKER_FIT_HZ = (1e3, 1e5)
CAPACITANCE_HZ = 10e6
RELEASE_NS = 50.0
# the levels are read after the reset switches' charge has settled, before the first clock edge
AFTER_RELEASE_NS = 4.0
RESET_CODE = 13


def preamble(title):
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", ""])


def project_deck(name):
    """A block bench of the project as signoff runs it, its title line first."""
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    return preamble(title) + body


def circuit_of(name):
    """The circuit of a project bench without its control section."""
    text = project_deck(name)
    if ".control" not in text:
        raise RuntimeError(f"{name} has no control section")
    return text.split(".control", 1)[0]


def sweep_points(sweep):
    start, stop, step = sweep
    return np.arange(start, stop + step / 2, step)


def int1_deck(supply):
    start, stop, step = INT1_SWEEP_MV
    return preamble("int1 large-signal current and swing") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias
Vin bl 0 0
Vref ref 0 16m
Vcal cal 0 0
Vreset rst_int 0 0
* v1 held at vcm plus a shift, and pulled is the current int1 draws out of v1 there
Vshift shift 0 0
Ehold v1 shift vcm 0 1
xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
.control
dc Vin {start}m {stop}m {step}m
let pulled = -i(ehold) * 1e9
wrdata int1_current.txt pulled
alter Vin dc = {SWING_INPUT_MV}m
dc Vshift {-supply / 2:g} {supply / 2:g} {SWING_STEP_MV:g}m
let pulled = -i(ehold) * 1e9
wrdata int1_swing.txt pulled
.endc
.end
"""


def int2_deck(supply):
    return preamble("int2 swing") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias
Vreset rst_int 0 0
Vin input 0 {SWING_INPUT_MV}m
Ev1 v1 input vcm 0 1
Vshift shift 0 0
Ehold v2 shift vcm 0 1
xint2 vdd 0 v1 vcm vdump rst_int v2 vbp vbpc vbn vbnc caber_int2
.control
dc Vshift {-supply / 2:g} {supply / 2:g} {SWING_STEP_MV:g}m
let pushed = i(ehold) * 1e9
wrdata int2_swing.txt pushed
.endc
.end
"""


def capacitance_deck(bench, node, probe):
    """The capacitance on an integrator's output in a project bench's circuit, from a test
    current at a frequency where the output is a capacitor; the bench's own input is quiet."""
    return circuit_of(bench) + f"""{probe}
.control
alter @vin[acmag] = 0
alter @{probe.split()[0].lower()}[acmag] = 1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let farad = 1 / (2 * pi * {CAPACITANCE_HZ:g} * mag(v({node})))
let phase = cph(v({node})) * 180 / pi
let picofarad = farad * 1e12
echo "cap_pf = $&picofarad"
echo "cap_phase_deg = $&phase"
.endc
.end
"""


def noise_deck():
    start, stop = NOISE_BAND_HZ
    return circuit_of("int1_ac") + f""".control
noise v(v1) vin dec 20 {start:g} {stop:g} 1
setplot noise1
wrdata int1_noise.txt inoise_spectrum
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
            # currents into v1 and v2 from the feedback, positive in
            lines.append("let into = i(ev1) * 1e9")
            lines.append(f'echo "fb_{state}{code} = $&into"')
            lines.append("let into = i(ev2) * 1e9")
            lines.append(f'echo "second_{state}{code} = $&into"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reset_deck(supply):
    trims = " ".join(f"trim{bit}" for bit in range(5))
    sources = "\n".join(f"Vt{bit} trim{bit} 0 {(RESET_CODE >> bit & 1) * supply:g}" for bit in range(5))
    release, after = RELEASE_NS, RELEASE_NS + AFTER_RELEASE_NS
    return preamble("reset release with the feedback dumped") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias
Vin source 0 {SWING_INPUT_MV}m
Rbitline source bl 9.5k
Cbitline bl 0 1p
Vref ref 0 16m
Vcal cal 0 0
* rst_int as the sense decks drive it, a 100 ps edge through 1 kohm
Vreset reset_drive 0 pwl(0 {supply:g} {release}n {supply:g} {release + 0.1}n 0)
Rreset reset_drive rst_int 1k
Vq q 0 0
Vqb qb 0 {{vdd}}
Vclock clk 0 0
{sources}
xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
xint2 vdd 0 v1 vcm vdump rst_int v2 vbp vbpc vbn vbnc caber_int2
xcomparator vdd 0 clk v2 vcm comparator_q comparator_qb vbn caber_comparator
xfeedback vdd 0 v1 v2 vdump q qb {trims} vbp vbpc vbn vbnc caber_feedback
.control
save v1 v2 vcm
tran 0.05n {after + 0.5}n
meas tran first find v(v1) at={after}n
meas tran second find v(v2) at={after}n
meas tran common find v(vcm) at={after}n
let first_mv = (first - common) * 1e3
let second_mv = (second - common) * 1e3
echo "reset_v1 = $&first_mv"
echo "reset_v2 = $&second_mv"
.endc
.end
"""


def swing_limits(shift_v, current_na):
    """Lowest and highest shift from vcm (mV) over which the current stays within
    SWING_TOLERANCE of its value at vcm, on the run of points that holds vcm."""
    shift_v, current_na = np.asarray(shift_v, dtype=float), np.asarray(current_na, dtype=float)
    if shift_v.ndim != 1 or shift_v.shape != current_na.shape or shift_v.size < 3:
        raise ValueError("a swing sweep needs a current at each of at least three shifts")
    if not (np.all(np.isfinite(current_na)) and np.all(np.diff(shift_v) > 0)):
        raise ValueError("a swing sweep must rise and hold numbers")
    if not shift_v[0] < 0 < shift_v[-1]:
        raise ValueError("a swing sweep must hold vcm")
    centre = float(np.interp(0.0, shift_v, current_na))
    if centre == 0:
        raise ValueError("no current at vcm to hold the swing against")
    inside = np.abs(current_na - centre) <= SWING_TOLERANCE * abs(centre)
    middle = int(np.searchsorted(shift_v, 0.0))
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    high = middle - 1
    while high < shift_v.size - 1 and inside[high + 1]:
        high += 1
    if high <= low or not (shift_v[low] < 0 < shift_v[high]):
        raise ValueError("the output leaves its swing at vcm")
    return float(shift_v[low] * 1e3), float(shift_v[high] * 1e3)


def split_noise(frequency_hz, density_v_per_rthz, total_v, band_hz=NOISE_BAND_HZ, fit_hz=FLICKER_FIT_HZ):
    """White and 1/f parts of an input-referred noise density: K from a least-squares fit of
    S(f) = S0 + K/f where the density still falls, and S0 so that the two together give the
    .noise total over the band. int1's density rises again above a few hundred kHz, so a
    white level fitted low in the band would miss a third of the total. Returns (S0, K)."""
    frequency, density = np.asarray(frequency_hz, dtype=float), np.asarray(density_v_per_rthz, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("noise needs one density at each frequency")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("noise density must be a positive number everywhere")
    if not (np.isfinite(total_v) and total_v > 0):
        raise ValueError("the noise total must be a positive number")
    keep = (frequency >= fit_hz[0] * 0.999) & (frequency <= fit_hz[1] * 1.001)
    if np.count_nonzero(keep) < 4:
        raise ValueError("too few noise points in the fit band")
    power = density[keep] ** 2
    basis = np.column_stack([np.ones(power.size), 1 / frequency[keep]]) / power[:, None]
    (_, flicker), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    low, high = band_hz
    flicker = min(max(float(flicker), 0.0), total_v ** 2 / np.log(high / low))
    white = (total_v ** 2 - flicker * np.log(high / low)) / (high - low)
    return float(white), flicker


def band_rms(white, flicker, band_hz=NOISE_BAND_HZ):
    """rms of S0 + K/f over a band, in V."""
    low, high = band_hz
    return float(np.sqrt(white * (high - low) + flicker * np.log(high / low)))


def run(folder, supply):
    """Every block run of the model at the corner; returns (loop parameters, static model, figures)."""
    folder = pathlib.Path(folder)
    figures = {}
    # the comparator's transient takes longest, so it runs beside the others
    pool = concurrent.futures.ThreadPoolExecutor(1)
    comparator_run = pool.submit(ngspice.run, project_deck("comparator"), folder, "comparator")

    ngspice.run(int1_deck(supply), folder, "int1_blocks")
    input_mv = sweep_points(INT1_SWEEP_MV)
    pulled = _column(folder / "int1_current.txt", input_mv.size, "int1 sweep")
    shift = sweep_points((-supply / 2 * 1e3, supply / 2 * 1e3, SWING_STEP_MV)) * 1e-3
    int1_swing = swing_limits(shift, _column(folder / "int1_swing.txt", shift.size, "int1 swing"))

    ngspice.run(int2_deck(supply), folder, "int2_blocks")
    int2_swing = swing_limits(shift, _column(folder / "int2_swing.txt", shift.size, "int2 swing"))

    int1 = ngspice.figures(ngspice.run(project_deck("int1_ac"), folder, "int1_ac"),
                           ["gain_db", "fu_mhz", "pm_deg", "noise_uv"])
    int2 = ngspice.figures(ngspice.run(project_deck("int2_ac"), folder, "int2_ac"), ["gain_db", "fu_mhz", "pm_deg"])

    capacitance = {}
    for name, bench, node, probe in (("int1", "int1_ac", "v1", "Iprobe 0 v1 dc 0 ac 0"),
                                     ("int2", "int2_ac", "v2", "Iprobe 0 v2 dc 0 ac 0")):
        text = ngspice.run(capacitance_deck(bench, node, probe), folder, f"{name}_capacitance")
        found = ngspice.figures(text, ["cap_pf", "cap_phase_deg"])
        # a capacitor puts v 90 degrees behind the current
        if abs(found["cap_phase_deg"] + 90) > 10:
            raise RuntimeError(f"{name}'s output is not a capacitor at {CAPACITANCE_HZ:g} Hz "
                               f"(phase {found['cap_phase_deg']:.1f} degrees)")
        capacitance[name] = found["cap_pf"]

    ngspice.run(noise_deck(), folder, "int1_noise")
    frequency, (density,) = ngspice.table(folder / "int1_noise.txt", 1)
    white, flicker = split_noise(frequency, density, int1["noise_uv"] * 1e-6)

    expected = [f"{state}{code}" for code in range(32) for state in ("high", "low")]
    text = ngspice.run(feedback_deck(supply), folder, "feedback_codes")
    into_v1 = ngspice.values(text, "fb", expected)
    into_v2 = ngspice.values(text, "second", expected)
    ispan = np.array([into_v1[f"high{code}"] - into_v1[f"low{code}"] for code in range(32)])
    isink = np.array([-into_v1[f"low{code}"] for code in range(32)])
    i2 = np.array([into_v2[f"high{code}"] - into_v2[f"low{code}"] for code in range(32)])

    reset = ngspice.values(ngspice.run(reset_deck(supply), folder, "reset_level"), "reset", ["v1", "v2"])
    comparator = ngspice.figures(comparator_run.result(), ["offset_mv", "hysteresis_mv", "delay_ns"])
    pool.shutdown()

    parameters = LoopParameters(
        input_mv=input_mv, int1_na=pulled, int1_gain_db=int1["gain_db"], int1_fu_mhz=int1["fu_mhz"],
        int1_pm_deg=int1["pm_deg"], int1_swing_mv=int1_swing, int1_cap_pf=capacitance["int1"],
        int2_cap_pf=capacitance["int2"], int2_gain_db=int2["gain_db"],
        int2_fu_mhz=int2["fu_mhz"], int2_pm_deg=int2["pm_deg"], int2_swing_mv=int2_swing,
        reset_v1_mv=reset["v1"], reset_v2_mv=reset["v2"], comparator_offset_mv=comparator["offset_mv"],
        comparator_hysteresis_mv=comparator["hysteresis_mv"], comparator_delay_ns=comparator["delay_ns"],
        ispan_na=ispan, isink_na=isink, i2_na=i2, thermal_v2_per_hz=white, flicker_v2=flicker)
    figures["int1_noise_uv"] = int1["noise_uv"]
    figures["model_thermal_uv"] = band_rms(white, 0.0) * 1e6
    figures["model_flicker_uv"] = band_rms(0.0, flicker) * 1e6
    return parameters, StaticModel(input_mv, pulled, ispan, isink), figures


def _column(path, points, what):
    _, (values,) = ngspice.table(path, 1)
    if values.size != points:
        raise RuntimeError(f"the {what} gave {values.size} points, not {points}")
    return values
