"""Running ngspice decks for the model's block runs, one thread and one folder each."""

import pathlib
import re
import subprocess

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(deck_text, folder, name, minutes=30):
    """Run a deck in batch mode and return its standard output; any error fails.

    ngspice takes its start-up file from SPICE_USERINIT_DIR, which signoff sets for the
    kit (one thread, HSPICE compatibility for the models).
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.stderr"
    # The two streams go to separate files. Merged, a note such as the start of gmin
    # stepping could land in the middle of an echoed figure's line.
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                              timeout=minutes * 60, check=False)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(error|could not find|doanalyses: |timestep too small).*$",
                        text + "\n" + notes.read_text(errors="replace"))
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {deck}: {trouble[0] if trouble else 'exit ' + str(done.returncode)}")
    return text


def values(text, prefix, expected=()):
    """The lines 'prefix_key = number' that a deck echoed, as a dictionary.

    Every key in expected must be there, and a missing one is named in the error.
    """
    found = {}
    for key, value in re.findall(rf"(?m)^{prefix}_(\w+) = ({NUMBER})\s*$", text):
        found[key] = float(value)
    if not found:
        raise RuntimeError(f"the deck printed no {prefix}_ values")
    missing = [f"{prefix}_{key}" for key in expected if key not in found]
    if missing:
        raise RuntimeError(f"the deck did not print {', '.join(missing)}")
    return found


def figures(text, names):
    """The lines 'name = number' that a deck echoed or measured for each of the names; a
    missing one fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{name}\s+=\s+({NUMBER})\s*$", text)
        if not matches:
            raise RuntimeError(f"the deck did not print {name}")
        found[name] = float(matches[-1])
    return found


def table(path, columns):
    """Read a wrdata file, which repeats the time column before every vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise RuntimeError(f"{path} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
