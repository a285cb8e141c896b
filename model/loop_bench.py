"""Loop bench: block runs at the corner and the loop model alone, with no transistor sense."""

import os
import pathlib
import sys
import time

from . import corner, transfer


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    budget = corner.offset_budget_mv()
    ends = corner.comparator_offset_ends_mv()
    loop, _ = corner.prepare(folder, supply)

    started = time.process_time()
    code, reference = loop.search(corner.REFERENCE_MV)
    print(f"model_code = {code}")
    print(f"model_ref_count = {reference}")
    print(f"spare_codes = {corner.spare_codes(loop, budget)}")

    counts = corner.print_transfer(loop, code)
    print(f"model_fit_error_counts = {transfer.fit_error(corner.LEVELS_MV, counts):.3f}")
    print(f"model_reversals = {transfer.reversals(corner.LEVELS_MV, counts)}")

    levels = corner.LEVELS_MV + [corner.REFERENCE_MV]
    print(f"comparator_offset_counts = {corner.offset_count_change(loop, code, ends, levels)}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
