"""Columns of one bank on one bias, each with its own mismatch and trim, reading a spread of cells."""

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import sys
import time

import numpy as np

from . import ngspice
from .loop import PERIOD, RESET_CYCLES, LoopModel, LoopParameters
from .static import TARGET

# array
READ_MV = 200.0
GROUND_KOHM = 10.0
REFERENCE_MV = 16.0
BANKS = {"large": 100.0, "small": 200.0}
TMR = 0.30

# cell spread, one sigma
P_SPREAD = 0.05
TMR_SPREAD = 0.02

CELLS = 10_000
COLUMNS = (8, 64)
LENGTHS_US = (1, 2, 4)
DECISIONS_PER_US = 100
SEARCH_DECISIONS = 100
# least gap between the states' B - A that a default length must leave in every run
GAP_MV = 1.0

SEEDS = {"cell_resistance": 5101, "cell_state": 5201, "column_mismatch": 5301, "search_noise": 5401,
         "sense_a_noise": 5501, "sense_b_noise": 5601}


def bitline_mv(resistance_kohm):
    """Bitline level of a cell read at READ_MV through its resistance, with GROUND_KOHM to ground."""
    resistance = np.asarray(resistance_kohm, dtype=float)
    if np.any(~np.isfinite(resistance)) or np.any(resistance < 0):
        raise ValueError("a cell's resistance must be a positive number")
    return READ_MV * GROUND_KOHM / (resistance + GROUND_KOHM)


def expected_count(vin_mv, decisions=DECISIONS_PER_US):
    """The trimmed channel's count: 10 + 4 vin[mV] for 100 decisions, in proportion for more."""
    return (10 + 4 * np.asarray(vin_mv, dtype=float)) * decisions / 100


def plain_bits(counts, threshold):
    """AP (1) where the count falls below the threshold, because P reads higher."""
    return (np.asarray(counts) < threshold).astype(int)


def self_referenced_bits(first, second, threshold):
    """AP (1) where the sense after writing P reads at least threshold above the cell as it was."""
    return (np.asarray(second) - np.asarray(first) >= threshold).astype(int)


def misreads(stored, read):
    """(P read as AP, AP read as P)."""
    stored, read = np.asarray(stored), np.asarray(read)
    if stored.shape != read.shape:
        raise ValueError("every stored bit needs one read bit")
    return int(np.sum((stored == 0) & (read == 1))), int(np.sum((stored == 1) & (read == 0)))


def best_threshold(stored, figures, read):
    """The whole-number threshold with the fewest misreads, and that number.

    read(figures, threshold) gives the bits. Of the thresholds that tie, we keep the middle of
    the longest run of neighbours (the lower middle, and the lower run of two as long), so the
    threshold sits in the middle of the widest gap.
    """
    figures = np.asarray(figures)
    if figures.size == 0 or not np.all(np.isfinite(figures)):
        raise ValueError("a threshold needs figures that are numbers")
    candidates = np.arange(int(np.floor(figures.min())), int(np.ceil(figures.max())) + 2)
    errors = np.array([sum(misreads(stored, read(figures, threshold))) for threshold in candidates])
    fewest = np.flatnonzero(errors == errors.min())
    runs = np.split(fewest, np.flatnonzero(np.diff(fewest) > 1) + 1)
    widest = max(runs, key=len)
    return int(candidates[widest[(widest.size - 1) // 2]]), int(errors.min())


def search_side_by_side(sense, columns, target=TARGET):
    """The logic's search in every column at once: sense(codes) returns each column's count.

    Five steps on 'count >= target' from the top bit, then the neighbour, and the code closer
    to the target is kept, the lower one on a tie. Columns at an end keep their code.
    """
    code = np.full(columns, 0b10000)
    for bit in range(4, -1, -1):
        count = np.asarray(sense(code))
        if bit:
            code = np.where(count >= target, code, code & ~(1 << bit)) | 1 << (bit - 1)
    saved_code, saved_count = code, count
    at_end = np.where(count >= target, code == 31, code == 0)
    neighbour = np.clip(np.where(count >= target, code + 1, code - 1), 0, 31)
    count = np.asarray(sense(neighbour))
    distance, saved_distance = np.abs(count - target), np.abs(saved_count - target)
    closer = (distance < saved_distance) | ((distance == saved_distance) & (neighbour < saved_code))
    keep = closer & ~at_end
    return np.where(keep, neighbour, saved_code), np.where(keep, count, saved_count)


@dataclasses.dataclass
class Spread:
    """One-sigma mismatch of the column's blocks, from mismatch samples at tt."""

    int1_offset_mv: float
    ispan_relative: float
    comparator_offset_mv: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"the spread {field.name} must be a positive number, not {value}")


@dataclasses.dataclass
class Columns:
    int1_offset_mv: np.ndarray
    ispan_gain: np.ndarray
    comparator_shift_mv: np.ndarray

    @classmethod
    def draw(cls, count, spread, seed):
        random = np.random.default_rng(seed)
        return cls(int1_offset_mv=spread.int1_offset_mv * random.standard_normal(count),
                   ispan_gain=1 + spread.ispan_relative * random.standard_normal(count),
                   comparator_shift_mv=spread.comparator_offset_mv * random.standard_normal(count))

    def of(self, column):
        """Each figure at the columns given, one for each sense."""
        return dict(int1_offset_mv=self.int1_offset_mv[column], ispan_gain=self.ispan_gain[column],
                    comparator_shift_mv=self.comparator_shift_mv[column])


@dataclasses.dataclass
class Cells:
    p_kohm: np.ndarray
    ap_kohm: np.ndarray
    stored: np.ndarray           # 1 for AP

    @classmethod
    def draw(cls, count, p_kohm, resistance_seed, state_seed):
        random = np.random.default_rng(resistance_seed)
        p = p_kohm * (1 + P_SPREAD * random.standard_normal(count))
        tmr = TMR + TMR_SPREAD * random.standard_normal(count)
        stored = np.random.default_rng(state_seed).integers(0, 2, count)
        return cls(p_kohm=p, ap_kohm=p * (1 + tmr), stored=stored)

    def resistance_kohm(self):
        return np.where(self.stored == 1, self.ap_kohm, self.p_kohm)


def trim(model, columns):
    """Each column's code from its own search on the reference, at 100 decisions with noise."""
    size = columns.ispan_gain.size
    steps = iter(range(6))

    def sense(codes):
        seed = [SEEDS["search_noise"], size, next(steps)]
        return model.senses(np.full(size, REFERENCE_MV), codes, noise_seed=seed, decisions=SEARCH_DECISIONS,
                            **columns.of(np.arange(size)))[0]

    return search_side_by_side(sense, size)


def read_bank(model, spread, bank, size):
    """Both senses of every cell of one bank at each length, over size columns.

    Cell i sits in column i mod size. Sense A reads the cell as it is, which is also the plain
    read, and sense B reads it after it is written P. Both step off the reference.
    """
    columns = Columns.draw(size, spread, [SEEDS["column_mismatch"], size])
    codes, references = trim(model, columns)
    cells = Cells.draw(CELLS, BANKS[bank], [SEEDS["cell_resistance"], int(BANKS[bank])],
                       [SEEDS["cell_state"], int(BANKS[bank])])
    column = np.arange(CELLS) % size
    mismatch = columns.of(column)
    senses = {}
    for length in LENGTHS_US:
        decisions = length * DECISIONS_PER_US
        common = dict(decisions=decisions, previous_mv=REFERENCE_MV, **mismatch)
        first, _ = model.senses(bitline_mv(cells.resistance_kohm()), codes[column],
                                noise_seed=[SEEDS["sense_a_noise"], size, decisions, int(BANKS[bank])], **common)
        second, _ = model.senses(bitline_mv(cells.p_kohm), codes[column],
                                 noise_seed=[SEEDS["sense_b_noise"], size, decisions, int(BANKS[bank])], **common)
        senses[length] = (first, second)
    return dict(bank=bank, size=size, codes=codes, references=references, stored=cells.stored, senses=senses)


def step_error(model, decisions):
    """Noiseless count of a sense stepped off the reference less one held at its level, at each
    bank's P and AP, on the nominal column at its own code."""
    code, _ = model.search(REFERENCE_MV)
    levels = [float(bitline_mv(p * factor)) for p in BANKS.values() for factor in (1, 1 + TMR)]
    stepped, _ = model.senses(levels, code, decisions=decisions, previous_mv=REFERENCE_MV)
    held, _ = model.senses(levels, code, decisions=decisions)
    return levels, stepped - held


def sample_figures(folder, figure):
    """The figure from each mismatch sample's log in a bench's run folder; every sample must have it."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("tt_sample_*/run.log"))
    samples = sorted(folder.glob("tt_sample_*"))
    if len(samples) < 2:
        raise ValueError(f"{folder} holds fewer than two mismatch samples")
    if len(logs) != len(samples):
        raise ValueError(f"{folder}: {len(samples) - len(logs)} samples have no run.log")
    values = []
    for log in logs:
        try:
            values.append(ngspice.figures(log.read_text(errors="replace"), [figure])[figure])
        except RuntimeError:
            raise ValueError(f"{log} holds no figure {figure}") from None
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{folder}: {figure} is not a number in every sample")
    return values


def netlists(folder):
    """(extracted, schematic) cells of a bench run, from the cells file signoff writes beside it."""
    path = pathlib.Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing") from None
    cells = re.findall(r"^\* (caber_\w+)$", text, re.MULTILINE)
    extracted = re.findall(r"^\* (caber_\w+), extracted by the project$", text, re.MULTILINE)
    if not cells:
        raise ValueError(f"{path} names no cell")
    return extracted, [cell for cell in cells if cell not in extracted]


def describe(folder):
    extracted, schematic = netlists(folder)
    parts = []
    if extracted:
        parts.append(f"extracted {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic {', '.join(schematic)}")
    return "; ".join(parts)


def spread_from_runs(int1_folder, comparator_folder, feedback_folder, code):
    offsets = sample_figures(int1_folder, "offset_mv")
    comparator = sample_figures(comparator_folder, "offset_mv")
    ispan = sample_figures(feedback_folder, f"ispan_na_{code}")
    if np.any(ispan <= 0):
        raise ValueError(f"{feedback_folder}: Ispan at code {code} must be positive in every sample")
    spread = Spread(int1_offset_mv=float(np.std(offsets, ddof=1)),
                    ispan_relative=float(np.std(ispan, ddof=1) / np.mean(ispan)),
                    comparator_offset_mv=float(np.std(comparator, ddof=1)))
    return spread, {"int1": offsets, "comparator": comparator, "ispan": ispan}


def gap_counts(stored, first, second):
    """Least B - A of an AP cell less the greatest B - A of a P cell."""
    stored, difference = np.asarray(stored), np.asarray(second) - np.asarray(first)
    if not (np.any(stored == 0) and np.any(stored == 1)):
        raise ValueError("a gap needs cells of both states")
    return int(difference[stored == 1].min() - difference[stored == 0].max())


def choose_length(runs, thresholds):
    """The shortest length at which no run misreads a cell self-referenced and every run leaves
    a gap of GAP_MV between the states. None when no length does."""
    for length in LENGTHS_US:
        counts_per_mv = 4 * length * DECISIONS_PER_US / 100
        for run in runs:
            first, second = run["senses"][length]
            wrong = sum(misreads(run["stored"], self_referenced_bits(first, second, thresholds[length])))
            if wrong or gap_counts(run["stored"], first, second) < GAP_MV * counts_per_mv:
                break
        else:
            return length
    return None


def report(model, blocks_folder, spread, samples, folders, runs, commit, seconds, jobs):
    lines = []
    out = lines.append
    code, reference = model.search(REFERENCE_MV)

    out(f"Bank model: columns on one bias, each with its own mismatch and trim, reading {CELLS:,}")
    out("cells of each bank plainly and self-referenced. Written by make bank-model on the loop")
    out("model from block runs at tt, 1.8 V, 27 C. Outside CI.")
    out("")
    out(f"Commit {commit}.")
    out(f"Block figures: {blocks_folder}/model_parameters.json")
    out("  signoff sim signoff/caber_read.toml loop --corner tt --samples 0")
    out(f"  {describe(blocks_folder)}. Nominal column: code {code}, reference {reference}.")
    names = {"int1": ("int1_ac", "offset_mv"), "comparator": ("comparator", "offset_mv"),
             "ispan": ("feedback_dc", f"ispan_na_{code}")}
    for key, (bench, figure) in names.items():
        values = samples[key]
        out(f"{bench}: {figure} over {values.size} mismatch samples, mean {values.mean():.4g}, "
            f"sigma {np.std(values, ddof=1):.4g}")
        out(f"  signoff sim signoff/caber_read.toml {bench} --corner tt --samples {values.size} -j 2")
        sample_folder = sorted(pathlib.Path(folders[key]).glob("tt_sample_*"))[0]
        out(f"  {folders[key]}, {describe(sample_folder)}")
    out("Every sample draws the bias's mismatch as well, which the columns of one bank share, so the")
    out("spread of Ispan is an upper bound for its spread from column to column.")
    out("")
    out("Column mismatch, one sigma, each drawn from a normal distribution:")
    out(f"  int1 offset {spread.int1_offset_mv:.3f} mV, Ispan gain {spread.ispan_relative * 100:.3f} %, "
        f"comparator offset {spread.comparator_offset_mv:.3f} mV")
    out("Cells: P resistance 100 kohm (large bank) or 200 kohm (small bank) with a spread of "
        f"{P_SPREAD * 100:g} % across")
    out(f"  the array, TMR {TMR * 100:g} % with a spread of {TMR_SPREAD * 100:g} % (absolute) from cell to cell, "
        "each bit P or AP")
    out(f"  with even odds. vin = {READ_MV:g} mV * {GROUND_KOHM:g}k / (R + {GROUND_KOHM:g}k), "
        "so P reads higher. Cell i sits in column i mod N.")
    out(f"Seeds: {', '.join(f'{name} {seed}' for name, seed in SEEDS.items())}.")
    out("")

    out("Trim, each column's own search on the reference at 100 decisions, with int1's noise:")
    for run in runs:
        if run["bank"] == "large":
            codes, references = run["codes"], run["references"]
            out(f"  {run['size']:2d} columns: codes {codes.min()} to {codes.max()}, "
                f"reference counts {references.min()} to {references.max()}")
    out("")

    left = np.exp(-RESET_CYCLES * PERIOD / model.tau1) if model.tau1 > 0 else 0.0
    out(f"Step error. int1's lag is {model.tau1 * 1e9:.1f} ns, so {left * 100:.1f} % of the step off the reference")
    out("is left at the release. Count stepped off 16 mV less count held, noiseless, nominal column:")
    for length in LENGTHS_US:
        levels, error = step_error(model, length * DECISIONS_PER_US)
        out(f"  {length} us: " + ", ".join(f"{level:.2f} mV {value:+d}" for level, value in zip(levels, error)))
    out("")

    thresholds = {}
    for length in LENGTHS_US:
        stored = np.concatenate([run["stored"] for run in runs])
        differences = np.concatenate([run["senses"][length][1] - run["senses"][length][0] for run in runs])
        thresholds[length], _ = best_threshold(stored, differences, lambda d, t: (d >= t).astype(int))
    default = choose_length(runs, thresholds)

    out(f"Misreads out of {CELLS:,} cells (P read as AP / AP read as P). Sense A of the self-referenced")
    out("read is also the plain read. The plain threshold is the whole count below which a cell")
    out("reads AP, with the fewest misreads on that run's own cells, so it is the best that a fixed")
    out("threshold does on them. The self-referenced threshold on B - A is chosen the same way on")
    out("all runs of a length together, because the logic keeps one for both banks. Of thresholds")
    out("that tie, the middle of the widest run is kept. The gap is the least B - A of an AP cell")
    out("less the greatest of a P cell, in counts and in mV.")
    out("")
    out("bank   columns  length  plain threshold  plain P/AP  self threshold  self P/AP  gap  gap mV")
    out("-----  -------  ------  ---------------  ----------  --------------  ---------  ---  ------")
    for run in runs:
        for length in LENGTHS_US:
            first, second = run["senses"][length]
            plain, _ = best_threshold(run["stored"], first, plain_bits)
            wrong_p, wrong_ap = misreads(run["stored"], plain_bits(first, plain))
            self_p, self_ap = misreads(run["stored"], self_referenced_bits(first, second, thresholds[length]))
            gap = gap_counts(run["stored"], first, second)
            out(f"{run['bank']:5s}  {run['size']:7d}  {length:4d} us  {plain:15d}  {wrong_p:4d} / {wrong_ap:3d}  "
                f"{thresholds[length]:14d}  {self_p:3d} / {self_ap:3d}  {gap:3d}  {gap / (4 * length):6.2f}")
    out("")
    if default is None:
        out(f"No length reads every cell self-referenced with a gap of {GAP_MV:g} mV in every run.")
    else:
        out(f"Default length {default} us, the shortest at which the self-referenced read misreads no cell")
        out(f"and leaves a gap of at least {GAP_MV:g} mV in every run, with B - A >= {thresholds[default]} counts "
            "read as AP.")
        out("The gap keeps half a millivolt on each side of the threshold for cells and draws of noise")
        out(f"beyond these {CELLS:,}.")
    out(f"Model run {seconds:.0f} s on {jobs} processes.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bank", description=__doc__)
    parser.add_argument("blocks", help="loop bench run folder at tt, with model_parameters.json")
    parser.add_argument("int1", help="int1_ac run folder with mismatch samples")
    parser.add_argument("comparator", help="comparator run folder with mismatch samples")
    parser.add_argument("feedback", help="feedback_dc run folder with mismatch samples")
    parser.add_argument("--commit", default="unknown", help="commit the runs were made on")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="processes for the banks")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        parameters = LoopParameters.read(pathlib.Path(arguments.blocks) / "model_parameters.json")
        model = LoopModel(parameters)
        code, _ = model.search(REFERENCE_MV)
        spread, samples = spread_from_runs(arguments.int1, arguments.comparator, arguments.feedback, code)
        folders = {"int1": arguments.int1, "comparator": arguments.comparator, "ispan": arguments.feedback}
        work = [(bank, size) for bank in BANKS for size in COLUMNS]
        with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
            runs = list(pool.map(read_bank, [model] * len(work), [spread] * len(work),
                                 *zip(*work)))
        print(report(model, arguments.blocks, spread, samples, folders, runs, arguments.commit,
                     time.time() - started, arguments.jobs), end="")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"bank model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
