import pytest

from benches import channel_table

LOG = """Circuit: caber-read channel
trim_code           =  1.300000e+01
ref_count           =  7.400000e+01
count_p200k         =  4.800000e+01
count_ap260k        =  3.900000e+01
count_p100k         =  8.300000e+01
count_ap130k        =  6.800000e+01
sep_small_counts = 9
sep_large_counts = 15
"""


def test_table_holds_each_count():
    rows = {line[:26].strip(): line[26:].strip() for line in channel_table.table(channel_table.figures(LOG)).splitlines()}
    assert rows["reference, 16 mV"] == "74"
    assert rows["AP 260k"] == "39"
    assert rows["P 200k"] == "48"
    assert rows["P - AP, 100k bank"] == "15"


def test_a_run_cut_short_names_what_is_missing(tmp_path):
    with pytest.raises(KeyError, match="count_ap130k"):
        channel_table.table(channel_table.figures(LOG.replace("count_ap130k", "other")))
    cut = tmp_path / "run.log"
    cut.write_text(LOG.splitlines()[1] + "\n")
    assert channel_table.main(str(cut)) == 1
    assert channel_table.main(str(tmp_path / "absent.log")) == 1
