from pathlib import Path

import pytest

from benches import temperature_record

CASES = Path(__file__).parent / "cases"
SEARCH = (CASES / "temperature_search.log").read_text()
RESTORE = (CASES / "temperature_restore.log").read_text()
OUTPUT = (CASES / "temperature_search.txt").read_text()


def rows(text):
    """Figure and value by label, from the record's table and checks."""
    table = {}
    for line in text.splitlines():
        parts = [part.strip() for part in line.split("  ") if part.strip()]
        if len(parts) >= 2:
            table[parts[-2]] = parts[-1]
    return table


def test_code_of_the_search():
    assert temperature_record.search_code(SEARCH) == 14


def test_garbled_or_missing_code_fails(tmp_path):
    with pytest.raises(ValueError, match="no trim_code"):
        temperature_record.search_code(SEARCH.replace("trim_code", "trim"))
    with pytest.raises(ValueError, match="not a 5-bit code"):
        temperature_record.search_code(SEARCH.replace("1.400000e+01", "1.350000e+01"))
    with pytest.raises(ValueError, match="not a 5-bit code"):
        temperature_record.search_code(SEARCH.replace("1.400000e+01", "3.200000e+01"))
    assert temperature_record.main(["code", str(tmp_path / "absent.log")]) == 1
    assert temperature_record.main(["code"]) == 2


def test_record_of_a_run_that_searched_again():
    found = rows(temperature_record.record(SEARCH, RESTORE, OUTPUT, OUTPUT))
    assert found["trim code after the search"] == "14"
    assert found["restore check's reference count"] == "61"
    assert found["search after the check"].startswith("yes")
    assert found["trim code kept"] == "11"
    assert found["P 200k / AP 260k"] == "50 / 42"
    assert found["small-bank gap"] == "8"
    assert found["the restore check searches again"] == "met"
    assert found["reference at 70 C within 72 to 76"] == "met"
    assert found["small-bank gap at 70 C at least 5"] == "met"
    assert "step 2: Schematic of caber_bias, caber_comparator" in temperature_record.record(SEARCH, RESTORE, OUTPUT, OUTPUT)


@pytest.mark.parametrize("reference, verdict", [("71", "missed"), ("72", "met"), ("76", "met"), ("77", "missed")])
def test_reference_window(reference, verdict):
    restore = RESTORE.replace("7.500000e+01", reference)
    assert rows(temperature_record.record(SEARCH, restore))["reference at 70 C within 72 to 76"] == verdict


def test_kept_code_and_small_gap_are_misses():
    restore = RESTORE.replace("ready_after_check_us = 9.67", "ready_after_check_us = 0.02")
    restore = restore.replace("sep_small_counts = 8", "sep_small_counts = 4")
    found = rows(temperature_record.record(SEARCH, restore))
    assert found["search after the check"].startswith("no")
    assert found["the restore check searches again"] == "missed"
    assert found["small-bank gap at 70 C at least 5"] == "missed"
    assert rows(temperature_record.record(SEARCH, RESTORE.replace("= 8", "= -8")))["small-bank gap"] == "-8"


def test_missed_figure_is_written_and_a_dead_run_fails(tmp_path):
    restore = "\n".join(line for line in RESTORE.splitlines() if not line.startswith(("count_p100k", "sep_small")))
    found = rows(temperature_record.record(SEARCH, restore))
    assert found["P 100k / AP 130k"] == "missing / 68"
    assert found["small-bank gap at 70 C at least 5"] == "not shown, the figure is missing"
    assert "no netlist note" in temperature_record.record(SEARCH, RESTORE)
    with pytest.raises(ValueError, match="none of its figures"):
        temperature_record.record(SEARCH, "Error: simulation interrupted\n")
    search, restore = tmp_path / "search.log", tmp_path / "restore.log"
    search.write_text(SEARCH)
    restore.write_text("No. of Data Rows : 12\n")
    assert temperature_record.main(["record", str(search), str(restore), str(search), str(search)]) == 1
    restore.write_text(RESTORE)
    assert temperature_record.main(["record", str(search), str(restore), str(search), str(search)]) == 0
