import pathlib

import pytest

from layout import merge_parallel

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "merge_parallel_input.spice"


def merged():
    return merge_parallel.merge(CASE.read_text().splitlines())


def test_parallel_fingers_become_one_device_with_their_mean_junctions():
    lines = [line for line in merged() if line.startswith("X0 ")]
    assert lines == ["X0 a b c vss sky130_fd_pr__nfet_01v8 ad=2 as=2 pd=6 ps=6 w=1 l=0.5 m=3 mult=3"]


def test_a_different_width_and_other_elements_stay_apart():
    text = "\n".join(merged())
    assert "X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=2 l=0.5\n" in text + "\n"
    assert "X4 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text


def test_capacitors_between_the_same_nets_add_and_shorted_ones_go():
    capacitors = [line for line in merged() if line.startswith("C")]
    assert capacitors == ["Cm0 a b 3e-15", "Cm1 c vss 4e-15"]


@pytest.mark.parametrize("broken", ["X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 w=1 l", "Q1 a b c npn", "Cw0 a b"])
def test_a_line_it_cannot_read_fails(broken):
    lines = CASE.read_text().splitlines()
    lines.insert(2, broken)
    with pytest.raises(ValueError):
        merge_parallel.merge(lines)


def test_a_netlist_without_its_end_fails():
    with pytest.raises(ValueError):
        merge_parallel.merge(CASE.read_text().splitlines()[:-1])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_parallel.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
