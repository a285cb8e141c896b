"""Datasheet plots from the model bench's run at the CI corners, with their sources."""

import pathlib
import sys
import tomllib

import numpy as np
from matplotlib import colormaps
from matplotlib.figure import Figure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decisions, ngspice, transfer
from model.bench import HISTOGRAM_SENSES, INL_SENSES, LEVELS_MV, level_sense_name
from model.loop import DECISIONS, PERIOD, WARMUP, LoopModel, LoopParameters

CONFIGURATION = ROOT / "signoff" / "caber_read.toml"
INL_LEVELS_MV = np.arange(21.0)
SENSE_MV = 10.0
SENSITIVITY_MV = (2.0, 10.0, 18.0)
# the held level is read this long before the reset falls, clear of the switches' charge
HELD_BEFORE = 2e-9
SHOWN_BEFORE = 20e-9
SHOWN_AFTER = 400e-9
SWEEPS = [
    ("comparator_offset_mv", "comparator offset (mV)", np.linspace(-10.0, 10.0, 21)),
    ("comparator_hysteresis_mv", "comparator hysteresis (mV)", np.linspace(0.0, 5.0, 11)),
    ("comparator_delay_ns", "comparator delay (ns)", np.concatenate([[0.2], np.arange(0.5, 5.1, 0.5)])),
    ("int1_gain_db", "int1 DC gain (dB)", np.arange(30.0, 91.0, 5.0)),
    ("int2_gain_db", "int2 DC gain (dB)", np.arange(30.0, 91.0, 5.0)),
]
SOURCE = ("transistors are extracted int1, int2 and feedback with schematic bias and comparator, "
          "and the loop model takes its figures from block runs on the same netlists")
SMALL = (6.4, 4.0)
TALL = (6.4, 4.8)


def configured_corners(configuration=CONFIGURATION):
    """Corner names of a configuration and the files it includes, in the order signoff reads them."""
    configuration = pathlib.Path(configuration)
    with open(configuration, "rb") as file:
        values = tomllib.load(file)
    names = []
    if "include" in values:
        names += configured_corners(ROOT / values["include"])
    names += [corner["name"] for corner in values.get("corner", [])]
    return names


def run_file(folder, name):
    path = pathlib.Path(folder) / name
    if not path.is_file() or path.stat().st_size == 0:
        raise RuntimeError(f"{path} is missing or empty")
    return path


def log_figures(folder, names):
    """The figures that the bench printed to its command.log; a missing one fails."""
    path = run_file(folder, "command.log")
    try:
        return ngspice.figures(path.read_text(errors="replace"), names)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: {error}") from None


def read_inl(folder):
    """Levels and mean counts of model_inl.txt, checked against the inl_counts the bench printed."""
    path = run_file(folder, "model_inl.txt")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (INL_LEVELS_MV.size, 2) or not np.allclose(data[:, 0], INL_LEVELS_MV):
        raise RuntimeError(f"{path} does not hold a mean count at each of 0 to 20 mV")
    levels, means = data[:, 0], data[:, 1]
    printed = log_figures(folder, ["inl_counts"])["inl_counts"]
    # the means are written to 4 decimals and the figure to 3
    if abs(np.max(np.abs(transfer.residuals(levels, means))) - printed) > 2e-3:
        raise RuntimeError(f"{path} does not give the inl_counts of {printed:g} that the bench printed")
    return levels, means


def read_histograms(folder):
    path = run_file(folder, "model_histograms.txt")
    counts = np.loadtxt(path, ndmin=2)
    if counts.shape != (INL_LEVELS_MV.size, HISTOGRAM_SENSES):
        raise RuntimeError(f"{path} does not hold {HISTOGRAM_SENSES} counts at each of 0 to 20 mV")
    printed = log_figures(folder, ["hist_gap_counts"])["hist_gap_counts"]
    if transfer.histogram_gap(counts) != printed:
        raise RuntimeError(f"{path} does not give the hist_gap_counts of {printed:g} that the bench printed")
    return counts.astype(int)


def read_parameters(folder):
    path = run_file(folder, "model_parameters.json")
    try:
        return LoopParameters.read(path)
    except ValueError as error:
        raise RuntimeError(str(error)) from None


def sense_waves(time, clock, decision, reset, v1, v2, index):
    """One transistor sense out of a run of several, from SHOWN_BEFORE its release to
    SHOWN_AFTER it: time from the release (s), v1 and v2 less their held level (mV), q as 0
    or 1, with its count. The threshold for every digital signal is the clock's mid level."""
    time = np.asarray(time, dtype=float)
    threshold = (np.min(clock) + np.max(clock)) / 2
    counts = decisions.sense_counts(time, clock, decision, reset, threshold)
    releases = decisions.crossings(time, reset, threshold, False)
    if not 0 <= index < releases.size:
        raise ValueError(f"sense {index} asked for, {releases.size} in the run")
    release = releases[index]
    shown = (time >= release - SHOWN_BEFORE) & (time <= release + SHOWN_AFTER)
    if time[0] > release - SHOWN_BEFORE or time[-1] < release + SHOWN_AFTER:
        raise ValueError("the run does not hold the whole window around the release")
    held = [np.interp(release - HELD_BEFORE, time, wave) for wave in (v1, v2)]
    return {
        "time": time[shown] - release,
        "v1": (np.asarray(v1)[shown] - held[0]) * 1e3,
        "v2": (np.asarray(v2)[shown] - held[1]) * 1e3,
        "q": (np.asarray(decision)[shown] > threshold).astype(float),
        "held": held,
        "count": counts[index],
        "senses": len(counts),
    }


def corner_runs(run, corners):
    folders = {}
    for corner in corners:
        folder = pathlib.Path(run) / "spec" / "model" / corner
        if not folder.is_dir():
            raise RuntimeError(f"{folder} is missing: the model bench did not run at {corner}")
        folders[corner] = folder
    return folders


def count_names(prefix):
    return [f"{prefix}{level:g}mv" for level in LEVELS_MV]


def plot_transfer(folders, output):
    figure = Figure(TALL)
    top, bottom = figure.subplots(2, 1, sharex=True, height_ratios=(2, 1))
    levels = np.asarray(LEVELS_MV)
    ideal = 10 + 4 * levels
    top.plot(levels, ideal, color="0.6", linewidth=1, label="10 + 4/mV")
    bottom.axhline(0, color="0.6", linewidth=1)
    codes = []
    for colour, (corner, folder) in zip(colormaps["tab10"].colors, folders.items()):
        found = log_figures(folder, count_names("count_") + count_names("model_count_") + ["kept_code"])
        measured = np.array([found[name] for name in count_names("count_")])
        modelled = np.array([found[name] for name in count_names("model_count_")])
        codes.append(f"{corner} {found['kept_code']:.0f}")
        for axes, offset in ((top, 0), (bottom, ideal)):
            axes.plot(levels, measured - offset, "o", color=colour, label=corner if axes is top else None)
            axes.plot(levels, modelled - offset, "--", color=colour, linewidth=1)
    top.plot([], [], "k--", linewidth=1, label="loop model")
    top.set_ylabel("count")
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_ylabel("count less ideal")
    bottom.set_xlabel("input (mV)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Transfer at the kept code, transistors (dots) and loop model (dashes)", fontsize=10)
    save(figure, output / "transfer.png")
    return (f"model bench at each corner, transistor senses at 0 to 20 mV at the kept code "
            f"({', '.join(codes)}) and the loop model's noiseless counts at the same code; {SOURCE}")


def plot_inl(folders, output):
    figure = Figure(SMALL)
    axes = figure.subplots()
    for colour, (corner, folder) in zip(colormaps["tab10"].colors, folders.items()):
        levels, means = read_inl(folder)
        axes.plot(levels, transfer.residuals(levels, means), "o-", color=colour, markersize=3, label=corner)
    axes.axhline(0, color="0.6", linewidth=1)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("INL (counts)")
    axes.set_title(f"Loop model INL, mean of {INL_SENSES} noisy senses a level", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, output / "inl.png")
    return (f"loop model at each corner, mean count of {INL_SENSES} senses with int1's noise at each of 21 levels "
            "(model_inl.txt), less its least-squares line; no transistor sense")


def plot_histograms(folder, output):
    counts = read_histograms(folder)
    figure = Figure(SMALL)
    axes = figure.subplots()
    colours = colormaps["viridis"](np.linspace(0, 0.9, counts.shape[0]))
    for level, row, colour in zip(INL_LEVELS_MV, counts, colours):
        values, tally = np.unique(row, return_counts=True)
        axes.bar(values, tally, width=0.9, color=colour)
        axes.text(values[np.argmax(tally)], tally.max() + 1, f"{level:g}", ha="center", fontsize=7)
    axes.set_xlabel("count")
    axes.set_ylabel(f"senses of {HISTOGRAM_SENSES}")
    axes.set_title(f"Loop model counts at 0 to 20 mV in 1 mV steps, tt (gap {transfer.histogram_gap(counts)})",
                   fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    save(figure, output / "histograms.png")
    return (f"loop model at tt, {HISTOGRAM_SENSES} senses with int1's noise at each level "
            "(model_histograms.txt), labelled in mV over each peak; no transistor sense")


def plot_sense(folder, output):
    found = log_figures(folder, ["kept_code", f"count_{SENSE_MV:g}mv", f"model_count_{SENSE_MV:g}mv"])
    code = int(found["kept_code"])
    sense_file = f"{level_sense_name(SENSE_MV)}.txt"
    time, columns = ngspice.table(run_file(folder, sense_file), 5)
    measured = sense_waves(time, *columns, 0)
    if measured["senses"] != 1 or measured["count"] != found[f"count_{SENSE_MV:g}mv"]:
        raise RuntimeError(f"{folder}/{sense_file} does not give the count that the bench printed")
    counts, _, waves = LoopModel(read_parameters(folder)).senses([SENSE_MV], code, keep_waves=True)
    if counts[0] != found[f"model_count_{SENSE_MV:g}mv"]:
        raise RuntimeError(f"{folder}: the loop model does not give the model_count_{SENSE_MV:g}mv it printed")
    waves = waves[waves[:, 0] <= SHOWN_AFTER]

    figure = Figure(TALL)
    axes = figure.subplots(3, 2, sharex=True, sharey="row", height_ratios=(2, 2, 1))
    runs = (("transistors", measured["time"], measured["v1"], measured["v2"], measured["q"]),
            ("loop model", waves[:, 0], waves[:, 1], waves[:, 2], waves[:, 3]))
    for column, (title, seconds, v1, v2, q) in enumerate(runs):
        nanoseconds = seconds * 1e9
        axes[0, column].plot(nanoseconds, v1, linewidth=0.8)
        axes[1, column].plot(nanoseconds, v2, linewidth=0.8, color="tab:orange")
        axes[2, column].step(nanoseconds, q, where="post", linewidth=0.8, color="tab:green")
        axes[0, column].set_title(title, fontsize=10)
        axes[2, column].set_xlabel("time from release (ns)")
        for row in axes[:, column]:
            row.grid(alpha=0.3)
    axes[0, 0].set_ylabel("v1 (mV)")
    axes[1, 0].set_ylabel("v2 (mV)")
    axes[2, 0].set_ylabel("q")
    figure.suptitle(f"One sense at {SENSE_MV:g} mV, tt, code {code}", fontsize=10)
    save(figure, output / "sense.png")
    held = ", ".join(f"{volts:.4f} V" for volts in measured["held"])
    return (f"tt, sense at {SENSE_MV:g} mV and code {code}, first {SHOWN_AFTER * 1e9:.0f} ns of the "
            f"{(WARMUP + DECISIONS) * PERIOD * 1e9:.0f} ns sense. Left: transistor run ({sense_file}), "
            f"v1 and v2 less their level {HELD_BEFORE * 1e9:g} ns before the release ({held}), which is vdump. "
            f"Right: the loop model with the run's block figures, v1 and v2 about vcm, q as the feedback feels "
            f"it; {SOURCE}")


def sensitivity(parameters, code, name, values, levels=SENSITIVITY_MV):
    """Noiseless model counts at each level with one block figure set to each value, the rest held."""
    rows = []
    for value in values:
        counts, _ = LoopModel(parameters.replace(**{name: float(value)})).senses(list(levels), code)
        rows.append(counts)
    return np.array(rows)


def plot_sensitivity(folder, output):
    parameters = read_parameters(folder)
    code = int(log_figures(folder, ["kept_code"])["kept_code"])
    own, _ = LoopModel(parameters).senses(list(SENSITIVITY_MV), code)
    figure = Figure(TALL)
    axes = figure.subplots(2, 3, sharey=True)
    for panel, (name, label, values) in zip(axes.flat, SWEEPS):
        counts = sensitivity(parameters, code, name, values)
        for level, column, start in zip(SENSITIVITY_MV, counts.T, own):
            panel.plot(values, column - start, "o-", markersize=2.5, linewidth=1, label=f"{level:g} mV ({start})")
        panel.axvline(getattr(parameters, name), color="0.5", linewidth=0.8, linestyle=":")
        panel.set_xlabel(label, fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(alpha=0.3)
    for panel in axes[:, 0]:
        panel.set_ylabel("count change", fontsize=8)
    axes[0, 0].set_ylim(min(-3, axes[0, 0].get_ylim()[0]), max(3, axes[0, 0].get_ylim()[1]))
    handles, names = axes.flat[0].get_legend_handles_labels()
    axes.flat[-1].axis("off")
    axes.flat[-1].legend(handles, names, loc="center", fontsize=8, title="input (count)", title_fontsize=8)
    figure.suptitle(f"Loop model at tt, code {code}, one block figure swept", fontsize=10)
    save(figure, output / "sensitivity.png")
    figures = ", ".join(f"{label.split(' (')[0]} {getattr(parameters, name):.3g}" for name, label, _ in SWEEPS)
    return (f"loop model at tt with the run's block figures (model_parameters.json) and no noise, at code {code}; "
            f"one figure swept at a time, the count shown less the count with the run's own figures, "
            f"and the dotted line marking the run's own value ({figures})")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None, "Source": "doc/plots.py, run by make datasheet"})


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    try:
        folders = corner_runs(run, configured_corners())
        output.mkdir(parents=True, exist_ok=True)
        captions = {
            "transfer.png": plot_transfer(folders, output),
            "inl.png": plot_inl(folders, output),
            "histograms.png": plot_histograms(folders["tt"], output),
            "sense.png": plot_sense(folders["tt"], output),
            "sensitivity.png": plot_sensitivity(folders["tt"], output),
        }
    except (RuntimeError, ValueError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    print(f"Plots from the model bench run in {run} at {', '.join(folders)}.")
    for name, caption in captions.items():
        print(f"{name}: {caption}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
