import json

import numpy as np
import pytest

from model import drift
from model.loop import LoopParameters

LEVELS = np.arange(-3.0, 23.5, 0.5)
CODES = np.arange(32)
HEADER = "* tt_cold\n.option seed=1\n.temp 0\n.param vdd=1.8\n"
CELLS = "* The cells of bench model\n* caber_int1, extracted by the project\n* caber_int1\n* caber_bias\n"


def made_up(scale, gain_db, swing_mv):
    return LoopParameters(
        input_mv=LEVELS, int1_na=20.0 * scale * LEVELS, int1_gain_db=gain_db, int1_model_fu_mhz=1.6, int1_model_pm_deg=70.0,
        int1_swing_mv=swing_mv, int1_cap_pf=1.3, int2_cap_pf=0.9, int2_gain_db=73.0, int2_fu_mhz=3.3,
        int2_pm_deg=75.0, int2_swing_mv=(-600.0, 500.0), reset_v1_mv=3.0, reset_v2_mv=4.0,
        comparator_offset_mv=0.0, comparator_hysteresis_mv=0.05, comparator_delay_ns=0.5,
        ispan_na=scale * (400.0 + 10.0 * CODES), isink_na=scale * (40.0 + CODES), i2_na=scale * (300.0 + 8.0 * CODES),
        thermal_v2_per_hz=4e-15, flicker_v2=2.6e-12)


COLD = made_up(1.0, 80.0, (-500.0, 700.0))
HOT = made_up(1.2, 70.0, (-400.0, 600.0))
LOGIC = drift.logic_parameters(drift.CONTROL.read_text())


def same(first, second):
    return all(np.allclose(value, second.as_dict()[name]) for name, value in first.as_dict().items())


def test_interpolation_at_the_ends_and_the_midpoint():
    assert same(drift.interpolate(COLD, HOT, 0.0, 70.0, 0.0), COLD)
    assert same(drift.interpolate(COLD, HOT, 0.0, 70.0, 70.0), HOT)
    assert not same(drift.interpolate(COLD, HOT, 0.0, 70.0, 35.0), HOT)
    middle = drift.interpolate(COLD, HOT, 0.0, 70.0, 35.0)
    assert middle.int1_gain_db == pytest.approx(75.0)
    assert middle.int1_swing_mv == pytest.approx((-450.0, 650.0))
    assert isinstance(middle.int1_swing_mv, tuple)
    assert middle.ispan_na[3] == pytest.approx(1.1 * 430.0)
    assert middle.int1_na[-1] == pytest.approx(22.0 * 23.0)
    # a quarter of the way, not the midpoint
    assert drift.interpolate(COLD, HOT, 0.0, 70.0, 17.5).int1_gain_db == pytest.approx(77.5)


@pytest.mark.parametrize("cold_c, hot_c, temperature_c", [(0.0, 70.0, -1.0), (0.0, 70.0, 71.0), (70.0, 0.0, 35.0)])
def test_interpolation_refuses_to_extrapolate(cold_c, hot_c, temperature_c):
    with pytest.raises(ValueError):
        drift.interpolate(COLD, HOT, cold_c, hot_c, temperature_c)


def test_interpolation_refuses_unequal_sweeps():
    short = COLD.replace(input_mv=LEVELS[:-1], int1_na=COLD.int1_na[:-1])
    with pytest.raises(ValueError, match="input_mv"):
        drift.interpolate(short, HOT, 0.0, 70.0, 35.0)


def test_logic_parameters_follow_the_rtl():
    assert LOGIC == {"TARGET": 74, "RESTORE_SLACK": 1, "TRACK_CYCLES": 2 ** 20, "TRACK_LOW": 72, "TRACK_HIGH": 76}


@pytest.mark.parametrize("change", [("TRACK_LOW     = 72", "TRACK_LOWER   = 72"),
                                    ("TRACK_HIGH    = 76", "TRACK_HIGH    = seventy"),
                                    ("TRACK_HIGH    = 76", "TRACK_HIGH    = 70")])
def test_garbled_logic_parameters_fail(change):
    text = drift.CONTROL.read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        drift.logic_parameters(text.replace(*change))


@pytest.mark.parametrize("code, count, after", [(14, 70, 13), (14, 78, 15), (14, 74, 14), (14, 72, 14), (14, 76, 14),
                                                (14, 71, 13), (14, 77, 15), (0, 70, 0), (31, 78, 31), (1, 60, 0),
                                                (30, 90, 31)])
def test_tracking_rule(code, count, after):
    assert drift.track(code, count, LOGIC["TRACK_LOW"], LOGIC["TRACK_HIGH"]) == after


@pytest.mark.parametrize("count, kept", [(73, True), (74, True), (75, True), (72, False), (76, False), (69, False)])
def test_restore_check(count, kept):
    assert drift.keeps_restored(count, LOGIC["TARGET"], LOGIC["RESTORE_SLACK"]) is kept


class Scripted(drift.Drift):
    """A reference that falls 0.1 count a kelvin and rises 2 counts a code step down."""

    def __init__(self):
        super().__init__(None, None, LOGIC)

    def senses(self, temperature_c, code, seed):
        return dict(temperature=temperature_c, code=code, reference=int(round(74 - 0.1 * temperature_c + 2 * (15 - code))))


def test_ramp_moves_the_code_after_each_tracking_sense():
    rows = Scripted().ramp([10.0, 20.0, 30.0, 40.0], 15, seed=1)
    assert [row["reference"] for row in rows] == [73, 72, 71, 72]
    assert [row["code"] for row in rows] == [15, 15, 15, 14]
    assert [row["next_code"] for row in rows] == [15, 15, 14, 14]
    fixed = Scripted().ramp([10.0, 20.0, 30.0, 40.0], 15, seed=1, tracking=False)
    assert [row["next_code"] for row in fixed] == [15, 15, 15, 15]
    assert fixed[-1]["reference"] == 70


def test_ramp_goes_up_and_back():
    temperatures = drift.ramp_temperatures(0.0, 70.0, 1.0)
    assert len(temperatures) == 140
    assert (temperatures[0], temperatures[69], temperatures[70], temperatures[-1]) == (1.0, 70.0, 69.0, 0.0)


def test_hold_limit_in_both_directions():
    assert drift.hold_limit([0.0, 1.0, 2.0, 3.0, 4.0], [74, 73, 72, 71, 70], 72, 76) == 2.0
    assert drift.hold_limit([70.0, 69.0, 68.0, 67.0], [74, 75, 76, 77], 72, 76) == 68.0
    assert drift.hold_limit([0.0, 1.0, 2.0], [74, 74, 73], 72, 76) is None


def test_hold_limit_refuses_a_bad_scan():
    with pytest.raises(ValueError):
        drift.hold_limit([0.0, 1.0], [71, 74], 72, 76)
    with pytest.raises(ValueError):
        drift.hold_limit([0.0, 1.0], [74], 72, 76)
    with pytest.raises(ValueError):
        drift.hold_limit([], [], 72, 76)


def test_least_gap_in_both_orders():
    rows = [{"temperature": 10.0, "gap": 8}, {"temperature": 50.0, "gap": 6}]
    assert drift.least(rows, "gap")["temperature"] == 50.0
    assert drift.least(rows[::-1], "gap")["temperature"] == 50.0
    with pytest.raises(ValueError):
        drift.least([], "gap")


def corner_folder(path, parameters=COLD, header=HEADER, cells=CELLS):
    path.mkdir()
    (path / "model_parameters.json").write_text(json.dumps(parameters.as_dict()))
    (path / "header.spice").write_text(header)
    (path / "cells.spice").write_text(cells)
    return path


def test_a_corner_folder_is_read(tmp_path):
    corner = drift.load_corner(corner_folder(tmp_path / "tt_cold"))
    assert (corner.name, corner.temperature_c, corner.extracted) == ("tt_cold", 0.0, ["caber_int1"])
    assert corner.parameters.as_dict() == COLD.as_dict()


def test_missing_or_garbled_block_figures_fail(tmp_path):
    folder = corner_folder(tmp_path / "tt_hot")
    (folder / "model_parameters.json").unlink()
    with pytest.raises(ValueError, match="model_parameters.json is missing"):
        drift.load_corner(folder)

    (folder / "model_parameters.json").write_text('{"input_mv": [1, 2')
    with pytest.raises(ValueError, match="not JSON"):
        drift.load_corner(folder)

    figures = COLD.as_dict()
    del figures["i2_na"]
    (folder / "model_parameters.json").write_text(json.dumps(figures))
    with pytest.raises(ValueError, match="i2_na"):
        drift.load_corner(folder)

    for value in ("fast", [1.0, 2.0]):
        figures = COLD.as_dict()
        figures["int1_model_fu_mhz"] = value
        (folder / "model_parameters.json").write_text(json.dumps(figures))
        with pytest.raises(ValueError):
            drift.load_corner(folder)

    (folder / "model_parameters.json").write_text("[1, 2, 3]")
    with pytest.raises(ValueError, match="no block figures"):
        drift.load_corner(folder)


@pytest.mark.parametrize("header", ["* tt_cold\n.param vdd=1.8\n", ".temp cold\n", ".temp 0\n.temp 70\n"])
def test_a_header_without_one_temperature_fails(tmp_path, header):
    with pytest.raises(ValueError, match="temp"):
        drift.load_corner(corner_folder(tmp_path / "tt_cold", header=header))


def test_the_command_fails_on_missing_folders(tmp_path, capsys):
    assert drift.main([str(tmp_path / "tt_cold"), str(tmp_path / "tt_hot")]) == 1
    assert "missing" in capsys.readouterr().err
