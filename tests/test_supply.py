import pathlib

import numpy as np
import pytest

from model import supply
from model.static import StaticModel

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LEVELS = np.arange(-3.0, 23.5, 0.5)


def static(ispan_scale=1.0):
    """int1 pulls 20 nA/mV, and Ispan steps 10 nA a code from 400 nA, so code 10 reads 74 at scale 1."""
    ispan = ispan_scale * (400.0 + 10.0 * np.arange(32))
    return StaticModel(LEVELS, 20.0 * LEVELS, ispan, ispan / 10)


def test_drift_of_a_scale_that_rises_with_the_supply():
    directions, worst = supply.drift({1.62: static(), 1.98: static(1.04)})
    low, high = directions
    assert (low["code"], low["count"]) == (10, pytest.approx(74.0))
    assert low["moved"] == pytest.approx(71.54, abs=0.01)
    assert (high["code"], high["count"]) == (8, pytest.approx(74.10, abs=0.01))
    assert high["moved"] == pytest.approx(76.67, abs=0.01)
    assert worst == pytest.approx(2.56, abs=0.01)


def test_drift_takes_the_larger_direction_in_either_order():
    forward = supply.drift({1.62: static(), 1.98: static(1.04)})
    backward = supply.drift({1.98: static(1.04), 1.62: static()})
    assert forward[1] == backward[1] == pytest.approx(2.56, abs=0.01)
    assert forward[0][1]["searched"] == 1.98
    assert backward[0][0]["searched"] == 1.98
    # a scale that falls instead makes the other direction the larger one
    _, falling = supply.drift({1.62: static(), 1.98: static(0.96)})
    assert falling == pytest.approx(2.67, abs=0.01)


def test_no_drift_when_the_scale_holds():
    assert supply.drift({1.62: static(), 1.98: static()})[1] == pytest.approx(0.0, abs=1e-9)


def test_drift_needs_two_supplies():
    with pytest.raises(ValueError):
        supply.drift({1.62: static()})


def test_gm1_from_the_sweep():
    assert supply.gm1_us(LEVELS, 20.0 * LEVELS + 3.0) == pytest.approx(20.0)


def test_supply_is_written_into_the_deck():
    assert supply.at_supply("Vdd vdd 0 {vdd}\nVq q 0 {vdd}\n", 1.98) == "Vdd vdd 0 1.98\nVq q 0 1.98\n"
    with pytest.raises(RuntimeError):
        supply.at_supply("Vdd vdd 0 1.8\n", 1.62)


def feedback_log(skip=None):
    lines = []
    for code in range(32):
        for state, current in (("high", 400.0 + 10.0 * code), ("low", -40.0 - code)):
            if (state, code) != skip:
                lines.append(f"fb_{state}{code} = {current:g}")
    return "\n".join(lines) + "\n"


def test_feedback_currents_from_a_log():
    ispan, isink = supply.feedback_currents(feedback_log())
    assert ispan[13] == pytest.approx(400.0 + 130.0 + 53.0)
    assert isink[13] == pytest.approx(53.0)


def test_feedback_log_with_a_missing_code_fails():
    with pytest.raises(RuntimeError, match="fb_low17"):
        supply.feedback_currents(feedback_log(skip=("low", 17)))


def test_garbled_feedback_log_fails():
    with pytest.raises(RuntimeError):
        supply.feedback_currents((CASES / "supply_feedback_garbled.log").read_text())


def staircase_file(path, levels, ends, cut=None):
    """A wrdata file of a staircase deck: the current steps to each level at the start of its
    hold, with a point at the middle and the end of every hold."""
    rows = []
    for index, (level, end) in enumerate(zip(levels, ends)):
        for time in (end - 0.5e-6, end):
            rows.append(f"{time:.9e} {level:.6e}")
    path.write_text("\n".join(rows[:cut]) + "\n")
    return path


def test_int1_current_read_at_the_end_of_each_hold(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    _, ends = supply.int1_current_deck(1.62)
    path = staircase_file(tmp_path / "int1_current.txt", 20.0 * LEVELS, ends)
    input_mv, pulled = supply.int1_current(path, ends)
    assert np.array_equal(input_mv, LEVELS)
    assert pulled == pytest.approx(20.0 * LEVELS)


def test_short_int1_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    _, ends = supply.int1_current_deck(1.62)
    path = staircase_file(tmp_path / "int1_current.txt", 20.0 * LEVELS, ends, cut=-5)
    with pytest.raises(RuntimeError):
        supply.int1_current(path, ends)
    with pytest.raises(RuntimeError):
        supply.int1_current(CASES / "supply_int1_short.txt", ends)


def test_missing_int1_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    _, ends = supply.int1_current_deck(1.62)
    with pytest.raises(OSError):
        supply.int1_current(tmp_path / "int1_current.txt", ends)


def test_int1_deck_holds_its_current_sweep_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck, ends = supply.int1_current_deck(1.62)
    assert "wrdata int1_current.txt" in deck and "int1_swing" not in deck
    assert deck.endswith(".endc\n.end\n") and "{vdd}" not in deck
    assert len(ends) == LEVELS.size and "\ntran " in deck and "\ndc " not in deck
