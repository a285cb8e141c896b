"""Block runs at the bench's corner, and the loop model's figures read from them."""

import concurrent.futures
import os
import pathlib

import numpy as np

from . import ngspice
from .loop import LoopParameters, int1_model_fu_hz
from .static import DECISIONS, TARGET, StaticModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INT1_SWEEP_MV = (-3.0, 23.0, 0.5)
SWING_INPUT_MV = 10.0
# a driven output is within its swing while its current stays within this share of its value at vcm
SWING_TOLERANCE = 0.05
SWING_STEP_MV = 10.0
# the swing is read where the output's current has left its value by 5 %, so shorter holds do
SWING_HOLD_S = 0.3e-6
NOISE_BAND_HZ = (1e3, 1e6)
# the flicker part is fitted where the density still falls
FLICKER_FIT_HZ = (1e3, 1e5)
# the model's noise is int1's in both feedback states, weighted by the time q is high at the reference
REFERENCE_DUTY = TARGET / DECISIONS
CAPACITANCE_HZ = 1e6
RELEASE_NS = 50.0
# the levels are read after the reset switches' charge has settled, before the first clock edge
AFTER_RELEASE_NS = 4.0
RESET_CODE = 13


def preamble(title, source_stepping=True):
    """A deck's title and includes. With source_stepping, its operating points go from Newton's
    iteration straight to source stepping, as in the block benches: the bias's beta multiplier
    leaves Newton unconverged, and gmin stepping took two to five times as long."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if source_stepping:
        lines.append(".options gminsteps=0")
    return "\n".join(lines + [""])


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


# The sweeps run as a transient over a staircase, one step a level, and each level is read at the
# end of its hold. signoff runs ngspice in HSPICE compatibility, where a dc sweep solves every
# point from scratch, with gmin stepping where the bias's loops don't converge at once; a
# transient solves each step from the last, over 40 times faster. A hold is three times the
# slowest settling inside int1 (its 2.6 pF source capacitors on about 120 kohm).
STAIR_HOLD_S = 1e-6
STAIR_RAMP_S = 10e-9


def staircase(levels, hold=STAIR_HOLD_S, ramp=STAIR_RAMP_S):
    """A pwl source that starts at the first level and steps through the others, a ramp and a
    hold each; hold is one time or one for each level. Returns the pwl text, the time at the
    end of each level's hold, and the end."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("a staircase needs at least two levels that are numbers")
    holds = np.broadcast_to(np.asarray(hold, dtype=float), levels.shape)
    if not (np.all(holds > 0) and ramp > 0):
        raise ValueError("a staircase needs positive holds and ramp")
    points = [(0.0, levels[0]), (holds[0], levels[0])]
    for level, length in zip(levels[1:], holds[1:]):
        start = points[-1][0]
        points += [(start + ramp, level), (start + ramp + length, level)]
    ends = np.array([time for time, _ in points[1::2]])
    text = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    return f"pwl({text})", ends, points[-1][0]


def read_staircase(path, ends, what):
    """The one vector a staircase deck wrote, read at the end of each hold; a missing, short or
    garbled file fails."""
    time, (values,) = ngspice.table(path, 1)
    if time.size < ends.size or not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise RuntimeError(f"the {what} in {path} holds no usable transient")
    if time[0] > ends[0] or time[-1] < ends[-1] * (1 - 1e-9):
        raise RuntimeError(f"the {what} in {path} does not span its staircase")
    return np.interp(ends, time, values)


def staircase_tran(end, ends):
    """A transient over a whole staircase and a ramp's time beyond, so that the last hold's end
    lies inside it, its steps no longer than a tenth of the shortest hold."""
    shortest = float(np.min(np.diff(np.concatenate([[0.0], ends]))))
    # Gear's integration: the trapezoidal rule rings in the current of a source that holds a
    # node, as the steps grow through a hold (5 % in the feedback's current 2 us after a code step)
    return (f"option method=gear\n"
            f"tran {STAIR_RAMP_S:g} {end + STAIR_RAMP_S:.9g} 0 {min(STAIR_HOLD_S, shortest) / 10:.3g}")


def held_current_control(end, ends, name, sign, path):
    """The control section of a staircase deck that writes the current of Ehold, the source that
    holds an output, as the vector name in nA (sign "-" for the current out of the output)."""
    return f"""save i(ehold)
{staircase_tran(end, ends)}
let {name} = {sign}i(ehold) * 1e9
wrdata {path} {name}
.endc
.end
"""


def int1_current_deck(supply):
    """int1's current out of v1 against its input, v1 held at vcm; writes int1_current.txt."""
    pwl, ends, end = staircase(sweep_points(INT1_SWEEP_MV) * 1e-3)
    return preamble("int1 large-signal current") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd 0 tap vbn vcm vdump caber_buffers
Vin bl 0 {pwl}
Vref ref 0 16m
Vcal cal 0 0
Vreset rst_int 0 0
* v1 held at vcm, and pulled is the current int1 draws out of v1 there
Ehold v1 0 vcm 0 1
xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
.control
{held_current_control(end, ends, "pulled", "-", "int1_current.txt")}""", ends


def swing_shifts(supply):
    """Shifts of an output from vcm for the swing sweeps, rail to rail (V)."""
    return sweep_points((-supply / 2 * 1e3, supply / 2 * 1e3, SWING_STEP_MV)) * 1e-3


def int1_swing_deck(supply):
    """int1's current out of v1 at a fixed input with v1 stepped from rail to rail about vcm;
    writes int1_swing.txt."""
    pwl, ends, end = staircase(swing_shifts(supply), hold=SWING_HOLD_S)
    return preamble("int1 swing") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd 0 tap vbn vcm vdump caber_buffers
Vin bl 0 {SWING_INPUT_MV}m
Vref ref 0 16m
Vcal cal 0 0
Vreset rst_int 0 0
Vshift shift 0 {pwl}
Ehold v1 shift vcm 0 1
xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
.control
{held_current_control(end, ends, "pulled", "-", "int1_swing.txt")}""", ends


def int2_deck(supply):
    """int2's current into v2 at a fixed input with v2 stepped from rail to rail about vcm;
    writes int2_swing.txt."""
    pwl, ends, end = staircase(swing_shifts(supply), hold=SWING_HOLD_S)
    return preamble("int2 swing") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd 0 tap vbn vcm vdump caber_buffers
Vreset rst_int 0 0
Vin input 0 {SWING_INPUT_MV}m
Ev1 v1 input vcm 0 1
Vshift shift 0 {pwl}
Ehold v2 shift vcm 0 1
xint2 vdd 0 v1 vcm vdump rst_int v2 vbp vbpc vbn vbnc caber_int2
.control
{held_current_control(end, ends, "pushed", "", "int2_swing.txt")}""", ends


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


def noise_deck(supply):
    """int1's input noise in int1_ac's circuit with q low, then with q high, which lets
    Ispan into v1. Each noise run makes a spectrum plot and a total plot, in turn."""
    start, stop = NOISE_BAND_HZ
    return circuit_of("int1_ac") + f""".control
noise v(v1) vin dec 20 {start:g} {stop:g} 1
let total_uv = inoise_total * 1e6
echo "noise_low_uv = $&total_uv"
setplot noise1
wrdata int1_noise_low.txt inoise_spectrum
alter Vq dc = {supply:g}
alter Vqb dc = 0
noise v(v1) vin dec 20 {start:g} {stop:g} 1
let total_uv = inoise_total * 1e6
echo "noise_high_uv = $&total_uv"
setplot noise3
wrdata int1_noise_high.txt inoise_spectrum
.endc
.end
"""


def phase_deck(frequency_hz):
    """int1's gain and phase from bl to v1 at one frequency, in int1_ac's circuit."""
    return circuit_of("int1_ac") + f""".control
ac lin 1 {frequency_hz:.6g} {frequency_hz:.6g}
let gain = mag(v(v1) / v(bl))
let phase = cph(-v(v1) / v(bl)) * 180 / pi
echo "lag_gain = $&gain"
echo "lag_phase_deg = $&phase"
.endc
.end
"""


# Each code is held 4 us with q high, where I2 is within 0.04 % of its final value after a step
# from the code below; q low steers the same currents to vdump and is held 0.5 us. At tt the
# currents came within 0.06 nA of an operating point at each code.
CODE_HOLD_S = 4e-6
STATE_HOLD_S = 0.5e-6


def feedback_deck(supply):
    """The feedback's currents into v1 and v2 at every code with q high, then low, from one
    transient over a staircase of codes; each is printed as fb_high13 = nA and the like."""
    states = [(code, high) for code in range(32) for high in (1, 0)]
    holds = [CODE_HOLD_S if high else STATE_HOLD_S for _, high in states]
    sources = []
    for bit in range(5):
        pwl, ends, end = staircase([(code >> bit & 1) * supply for code, _ in states], holds)
        sources.append(f"Vt{bit} trim{bit} 0 {pwl}")
    pwl, ends, end = staircase([high * supply for _, high in states], holds)
    sources.append(f"Vq q 0 {pwl}")
    pwl, ends, end = staircase([(1 - high) * supply for _, high in states], holds)
    sources.append(f"Vqb qb 0 {pwl}")
    lines = [preamble("feedback currents at every code"), """
Vdd vdd 0 {vdd}
xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd 0 tap vbn vcm vdump caber_buffers
Ev1 v1 0 vcm 0 1
Ev2 v2 0 vcm 0 1"""] + sources + ["""xfeedback vdd 0 v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback
.control
save i(ev1) i(ev2)""", staircase_tran(end, ends)]
    for (code, high), time in zip(states, ends):
        state = "high" if high else "low"
        # currents into v1 and v2 from the feedback, positive in
        for source, name in (("ev1", "fb"), ("ev2", "second")):
            lines.append(f"meas tran into find i({source}) at={time:.9g}")
            lines.append("let into = into * 1e9")
            lines.append(f'echo "{name}_{state}{code} = $&into"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reset_deck(supply):
    trims = " ".join(f"trim{bit}" for bit in range(5))
    sources = "\n".join(f"Vt{bit} trim{bit} 0 {(RESET_CODE >> bit & 1) * supply:g}" for bit in range(5))
    release, after = RELEASE_NS, RELEASE_NS + AFTER_RELEASE_NS
    return preamble("reset release with the feedback dumped") + f"""
Vdd vdd 0 {{vdd}}
xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd 0 tap vbn vcm vdump caber_buffers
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


def duty_noise(low_density, high_density, low_total, high_total, duty=REFERENCE_DUTY):
    """Density and total of int1's input noise over a sense whose q is high a share duty of
    the time: each state's noise power weighted by its time. Densities in V/sqrt(Hz) at the
    same frequencies, totals in V."""
    low, high = np.asarray(low_density, dtype=float), np.asarray(high_density, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise ValueError("both noise spectra need a density at each of the same frequencies")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(low > 0) and np.all(high > 0)):
        raise ValueError("noise density must be a positive number everywhere")
    if not all(np.isfinite(total) and total > 0 for total in (low_total, high_total)):
        raise ValueError("the noise totals must be positive numbers")
    if not 0 <= duty <= 1:
        raise ValueError("the duty must lie between 0 and 1")
    density = np.sqrt(duty * high ** 2 + (1 - duty) * low ** 2)
    total = float(np.sqrt(duty * high_total ** 2 + (1 - duty) * low_total ** 2))
    return density, total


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

    deck, ends = int1_current_deck(supply)
    ngspice.run(deck, folder, "int1_current")
    input_mv = sweep_points(INT1_SWEEP_MV)
    pulled = read_staircase(folder / "int1_current.txt", ends, "int1 sweep")
    shift = swing_shifts(supply)
    deck, ends = int1_swing_deck(supply)
    ngspice.run(deck, folder, "int1_swing")
    int1_swing = swing_limits(shift, read_staircase(folder / "int1_swing.txt", ends, "int1 swing"))

    deck, ends = int2_deck(supply)
    ngspice.run(deck, folder, "int2_swing")
    int2_swing = swing_limits(shift, read_staircase(folder / "int2_swing.txt", ends, "int2 swing"))

    int1 = ngspice.figures(ngspice.run(project_deck("int1_ac"), folder, "int1_ac"), ["gain_db", "fu_mhz", "pm_deg"])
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

    model_fu_hz = int1_model_fu_hz(input_mv, pulled, capacitance["int1"])
    lag = ngspice.figures(ngspice.run(phase_deck(model_fu_hz), folder, "int1_phase"), ["lag_gain", "lag_phase_deg"])

    noise = ngspice.figures(ngspice.run(noise_deck(supply), folder, "int1_noise"), ["noise_low_uv", "noise_high_uv"])
    frequency, (low_density,) = ngspice.table(folder / "int1_noise_low.txt", 1)
    high_frequency, (high_density,) = ngspice.table(folder / "int1_noise_high.txt", 1)
    if not np.array_equal(frequency, high_frequency):
        raise RuntimeError("int1's two noise runs gave different frequencies")
    density, total = duty_noise(low_density, high_density, noise["noise_low_uv"] * 1e-6, noise["noise_high_uv"] * 1e-6)
    white, flicker = split_noise(frequency, density, total)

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
        input_mv=input_mv, int1_na=pulled, int1_gain_db=int1["gain_db"], int1_model_fu_mhz=model_fu_hz * 1e-6,
        int1_model_pm_deg=180 + lag["lag_phase_deg"], int1_swing_mv=int1_swing, int1_cap_pf=capacitance["int1"],
        int2_cap_pf=capacitance["int2"], int2_gain_db=int2["gain_db"],
        int2_fu_mhz=int2["fu_mhz"], int2_pm_deg=int2["pm_deg"], int2_swing_mv=int2_swing,
        reset_v1_mv=reset["v1"], reset_v2_mv=reset["v2"], comparator_offset_mv=comparator["offset_mv"],
        comparator_hysteresis_mv=comparator["hysteresis_mv"], comparator_delay_ns=comparator["delay_ns"],
        ispan_na=ispan, isink_na=isink, i2_na=i2, thermal_v2_per_hz=white, flicker_v2=flicker)
    figures["int1_noise_low_uv"] = noise["noise_low_uv"]
    figures["int1_noise_high_uv"] = noise["noise_high_uv"]
    figures["model_noise_uv"] = total * 1e6
    figures["int1_ac_fu_mhz"] = int1["fu_mhz"]
    figures["int1_model_fu_mhz"] = model_fu_hz * 1e-6
    figures["int1_model_pm_deg"] = 180 + lag["lag_phase_deg"]
    # an integrator of gm1 on C1 has a gain of exactly 1 there
    figures["int1_gain_at_model_fu"] = lag["lag_gain"]
    figures["model_thermal_uv"] = band_rms(white, 0.0) * 1e6
    figures["model_flicker_uv"] = band_rms(0.0, flicker) * 1e6
    return parameters, StaticModel(input_mv, pulled, ispan, isink), figures
