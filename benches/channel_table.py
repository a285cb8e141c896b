"""Counts of a channel run as a short table, read from the run's ngspice log."""

import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROWS = [
    ("trim code after the search", "trim_code"),
    ("reference, 16 mV", "ref_count"),
    ("P 200k", "count_p200k"),
    ("AP 260k", "count_ap260k"),
    ("P 100k", "count_p100k"),
    ("AP 130k", "count_ap130k"),
    ("P - AP, 200k bank", "sep_small_counts"),
    ("P - AP, 100k bank", "sep_large_counts"),
]


def figures(text):
    """The lines 'name = number' of an ngspice log; a name printed twice keeps its last value."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\b", text)}


def table(found):
    missing = [name for _, name in ROWS if name not in found]
    if missing:
        raise KeyError(f"the run printed no {', '.join(missing)}")
    width = max(len(label) for label, _ in ROWS)
    lines = [f"{'':{width}}  count", f"{'-' * width}  -----"]
    lines += [f"{label:{width}}  {found[name]:5.0f}" for label, name in ROWS]
    return "\n".join(lines)


def main(path):
    try:
        with open(path, errors="replace") as log:
            print(table(figures(log.read())))
    except (OSError, KeyError) as error:
        print(f"the channel did not run to its end: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]) if len(sys.argv) == 2 else "usage: channel_table.py RUN_LOG")
