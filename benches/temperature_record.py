"""Code and record of the temperature run, read from the ngspice logs of its two steps."""

import re
import sys

from benches.channel_table import figures

REFERENCE_LOW = 72
REFERENCE_HIGH = 76
SMALL_GAP_MIN = 5

# A kept code raises ready a few cycles after its check, a search at least five senses later.
SEARCH_AFTER_US = 1.0

RESTORE_FIGURES = [
    "restored_code",
    "check_count",
    "ready_after_check_us",
    "trim_code",
    "ref_count",
    "count_p200k",
    "count_ap260k",
    "sep_small_counts",
    "count_p100k",
    "count_ap130k",
    "sep_large_counts",
]

RUN = """\
Temperature run of the trim (design review, DR-6). Written by make temperature
(records/temperature.sh) from the logs of its two steps. Outside CI.

Both steps simulate the whole channel at tt and 1.8 V: caber_channel with the logic
caber_control in Icarus through d_cosim, from the operating point and 1 us of reset.
  step 1, corner tt_cold (0 C), benches/temperature_search.sp: the start-up search
    on the 16 mV reference.
  step 2, corner tt_hot (70 C), benches/temperature_restore.sp: trim_load high with
    trim_in at the code of step 1, the logic's restore check and whatever it does
    next, then one sense each of P 200k, AP 260k, P 100k and AP 130k.
Netlists as signoff sim reported them (a drawn block not named ran from its extraction):
  step 1: {search_netlists}
  step 2: {restore_netlists}
"""


def search_code(text):
    """The trim code that the search kept, from the first step's log."""
    found = figures(text)
    if "trim_code" not in found:
        raise ValueError("the search printed no trim_code")
    value = found["trim_code"]
    code = round(value)
    if abs(value - code) > 0.25 or not 0 <= code <= 31:
        raise ValueError(f"trim_code {value} is not a 5-bit code")
    return code


def netlists(output):
    """The netlist note of a signoff sim run, such as 'Schematic of caber_bias, caber_comparator'."""
    note = re.search(r"Not a sign-off\. (.*?); runs in", output)
    return note.group(1) if note else "no netlist note in the output"


def shown(found, name):
    return f"{found[name]:.0f}" if name in found else "missing"


def judged(found, name, test):
    if name not in found:
        return "not shown, the figure is missing"
    return "met" if test(found[name]) else "missed"


def record(search_text, restore_text, search_output="", restore_output=""):
    """The record's text. A missed or missing figure is written as such; a second step
    that printed none of its figures did not run and raises ValueError."""
    code = search_code(search_text)
    start = figures(search_text)
    found = {name: value for name, value in figures(restore_text).items() if name in RESTORE_FIGURES}
    if not found:
        raise ValueError("the second step printed none of its figures")

    if "ready_after_check_us" in found:
        searched = "yes" if found["ready_after_check_us"] > SEARCH_AFTER_US else "no"
        searched += f" (ready {found['ready_after_check_us']:.2f} us after the check ended)"
    else:
        searched = "missing"
    rows = [
        ("0 C", "trim code after the search", str(code)),
        ("0 C", "reference count", shown(start, "ref_count")),
        ("70 C", "code restored with trim_load", shown(found, "restored_code")),
        ("70 C", "restore check's reference count", shown(found, "check_count")),
        ("70 C", "search after the check", searched),
        ("70 C", "trim code kept", shown(found, "trim_code")),
        ("70 C", "reference count", shown(found, "ref_count")),
        ("70 C", "P 200k / AP 260k", f"{shown(found, 'count_p200k')} / {shown(found, 'count_ap260k')}"),
        ("70 C", "small-bank gap", shown(found, "sep_small_counts")),
        ("70 C", "P 100k / AP 130k", f"{shown(found, 'count_p100k')} / {shown(found, 'count_ap130k')}"),
        ("70 C", "large-bank gap", shown(found, "sep_large_counts")),
    ]
    checks = [
        ("the restore check searches again",
         judged(found, "ready_after_check_us", lambda after: after > SEARCH_AFTER_US)),
        (f"reference at 70 C within {REFERENCE_LOW} to {REFERENCE_HIGH}",
         judged(found, "ref_count", lambda count: REFERENCE_LOW <= count <= REFERENCE_HIGH)),
        (f"small-bank gap at 70 C at least {SMALL_GAP_MIN}",
         judged(found, "sep_small_counts", lambda gap: gap >= SMALL_GAP_MIN)),
    ]

    width = max(len(label) for _, label, _ in rows)
    lines = [RUN.format(search_netlists=netlists(search_output), restore_netlists=netlists(restore_output))]
    lines += [f"{'':4}  {'figure':{width}}  value", f"{'-' * 4}  {'-' * width}  -----"]
    lines += [f"{temperature:4}  {label:{width}}  {value}" for temperature, label, value in rows]
    lines.append("")
    width = max(len(label) for label, _ in checks)
    lines += [f"{label:{width}}  {verdict}" for label, verdict in checks]
    return "\n".join(lines) + "\n"


def read(path):
    with open(path, errors="replace") as log:
        return log.read()


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "code":
            print(search_code(read(argv[1])))
        elif len(argv) == 5 and argv[0] == "record":
            print(record(*(read(path) for path in argv[1:])), end="")
        else:
            print("usage: temperature_record code SEARCH_LOG\n"
                  "       temperature_record record SEARCH_LOG RESTORE_LOG SEARCH_OUTPUT RESTORE_OUTPUT",
                  file=sys.stderr)
            return 2
    except (OSError, ValueError) as error:
        print(f"the temperature run did not run to its end: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
