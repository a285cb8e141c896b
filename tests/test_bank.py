import math
import pathlib

import numpy as np
import pytest

from model import bank
from model.loop import LoopModel, LoopParameters
from model.static import binary_search
from test_loop import ISPAN, ideal

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RUNS = CASES / "bank_runs"


def test_bitline_of_each_bank_state():
    # 0.2 V on R in series with 10k to ground
    assert bank.bitline_mv([100.0, 130.0, 200.0, 260.0]) == pytest.approx([18.182, 14.286, 9.524, 7.407], abs=1e-3)
    assert bank.bitline_mv(0.0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        bank.bitline_mv(-5.0)
    with pytest.raises(ValueError):
        bank.bitline_mv(float("nan"))


def test_expected_counts_of_p_and_ap():
    assert bank.expected_count(bank.bitline_mv(100.0)) == pytest.approx(82.73, abs=0.01)
    assert bank.expected_count(bank.bitline_mv(130.0)) == pytest.approx(67.14, abs=0.01)
    assert bank.expected_count(bank.bitline_mv(200.0), decisions=400) == pytest.approx(192.38, abs=0.01)


@pytest.mark.parametrize("decisions", [100, 200, 400])
def test_loop_counts_p_above_ap_in_proportion_to_the_decisions(decisions):
    levels = bank.bitline_mv([100.0, 130.0, 200.0, 260.0])
    counts, _ = LoopModel(ideal()).senses(levels, 13, decisions=decisions)
    assert np.abs(counts - bank.expected_count(levels, decisions)).max() <= 1
    assert counts[0] > counts[1] and counts[2] > counts[3]


def test_today_sense_is_a_hundred_decisions():
    model = LoopModel(ideal())
    assert np.array_equal(model.senses([5.0, 15.0], 13)[0], model.senses([5.0, 15.0], 13, decisions=100)[0])
    with pytest.raises(ValueError):
        model.senses([5.0], 13, decisions=0)


def owed_counts(model, step_mv, decisions):
    """int1's lag starts the release with exp(-80 ns / tau1) of the step still owed, and the
    counted window runs about 510 ns to 510 ns + decisions * 10 ns after the release."""
    tau = model.tau1
    start, end = 510e-9, 510e-9 + decisions * 10e-9
    charge = model.gm1 * step_mv * 1e-3 * math.exp(-80e-9 / tau) * tau * (math.exp(-start / tau) - math.exp(-end / tau))
    return charge / (ISPAN[13] * 1e-9 * 10e-9)


@pytest.mark.parametrize("decisions", [100, 400])
def test_a_slow_int1_carries_the_step_off_the_reference_into_the_count(decisions):
    # a 1.6 us lag, so the step outlasts the warm-up
    model = LoopModel(ideal(int1_model_fu_mhz=0.1, int1_model_pm_deg=45.0))
    stepped, _ = model.senses([0.0, 20.0], 13, decisions=decisions, previous_mv=16.0)
    held, _ = model.senses([0.0, 20.0], 13, decisions=decisions)
    # stepping down, int1 still pulls the higher current, so the count reads high
    assert stepped[0] - held[0] == pytest.approx(owed_counts(model, 16.0, decisions), rel=0.15)
    assert stepped[1] - held[1] == pytest.approx(owed_counts(model, -4.0, decisions), abs=2)
    assert owed_counts(model, 16.0, decisions) > 30


def test_the_step_largely_cancels_between_the_two_senses():
    model = LoopModel(ideal(int1_model_fu_mhz=0.1, int1_model_pm_deg=45.0))
    p, ap = bank.bitline_mv([200.0, 260.0])
    first, _ = model.senses([ap], 13, previous_mv=16.0)
    second, _ = model.senses([p], 13, previous_mv=16.0)
    held, _ = model.senses([p, ap], 13)
    # each sense owes its whole step, and B - A owes only the step between P and AP
    assert first[0] - held[1] == pytest.approx(owed_counts(model, 16.0 - ap, 100), abs=2)
    assert (second - first)[0] - (held[0] - held[1]) == pytest.approx(-owed_counts(model, p - ap, 100), abs=2)
    assert owed_counts(model, 16.0 - ap, 100) > 4 * owed_counts(model, p - ap, 100)


def test_per_sense_mismatch_moves_each_count_its_own_way():
    model = LoopModel(ideal())
    counts, _ = model.senses(np.full(3, 10.0), [13, 13, 13], int1_offset_mv=[0.0, 1.0, 0.0],
                             ispan_gain=[1.0, 1.0, 1.1])
    # 1 mV more is 4 counts, 10 % more Ispan takes 50 to 45.5
    assert counts[1] - counts[0] == pytest.approx(4, abs=1)
    assert counts[2] == pytest.approx(45.5, abs=1)
    with pytest.raises(ValueError):
        model.senses(np.full(2, 10.0), [13, 32])


def test_self_referenced_decision_on_hand_made_counts():
    first = np.array([82, 82, 67, 67, 90])
    second = np.array([82, 83, 82, 74, 84])
    assert list(bank.self_referenced_bits(first, second, 4)) == [0, 0, 1, 1, 0]
    assert list(bank.self_referenced_bits(second, first, 4)) == [0, 0, 0, 0, 1]
    assert list(bank.plain_bits([82, 67, 75], 75)) == [0, 1, 0]


def test_misreads_count_each_state_on_its_own():
    stored = [0, 0, 0, 1, 1, 1, 1]
    assert bank.misreads(stored, [1, 0, 0, 0, 0, 1, 0]) == (1, 3)
    assert bank.misreads([1 - bit for bit in stored], [0, 1, 1, 1, 1, 0, 1]) == (3, 1)
    with pytest.raises(ValueError):
        bank.misreads([0, 1], [0])


def test_threshold_in_the_middle_of_the_gap():
    stored = [0, 0, 0, 1, 1, 1]
    counts = [80, 82, 79, 66, 70, 68]
    # any of 71 to 79 reads all six, and 75 lies in the middle
    assert bank.best_threshold(stored, counts, bank.plain_bits) == (75, 0)


def test_threshold_with_overlap_keeps_the_fewest_misreads():
    stored = [0, 0, 0, 0, 1, 1, 1]
    counts = [80, 78, 69, 76, 66, 70, 77]
    # two misreads at 67 to 69, 71 to 76 and 78; the middle of the widest run is kept
    assert bank.best_threshold(stored, counts, bank.plain_bits) == (73, 2)
    # B - A of 6 to 8 misreads only the AP cell at 2
    differences = [0, 1, -1, 5, 8, 2, 9]
    assert bank.best_threshold(stored, differences, lambda d, t: (np.asarray(d) >= t).astype(int)) == (7, 1)
    with pytest.raises(ValueError):
        bank.best_threshold([0, 1], [80.0, float("nan")], bank.plain_bits)


@pytest.mark.parametrize("slopes", [(1.8, 1.8), (2.0, 1.7), (3.0, 1.0)])
def test_search_side_by_side_finds_each_column_own_code(slopes):
    tops = np.array([80.0, 77.0, 77.6, 200.0, 50.0, 74.0 + 13 * slopes[1]])
    rates = np.array([2.0, 2.0, 2.0, 1.0, 1.0, slopes[1]])
    codes, counts = bank.search_side_by_side(lambda code: tops - rates * code, tops.size)
    for column in range(tops.size):
        expected = binary_search(lambda code: tops[column] - rates[column] * code)
        assert (codes[column], counts[column]) == pytest.approx(expected)
    assert list(codes[:5]) == [3, 1, 2, 31, 0]


def test_cells_draw_the_spread_about_the_bank():
    cells = bank.Cells.draw(20_000, 200.0, 1, 2)
    assert np.mean(cells.p_kohm) == pytest.approx(200.0, rel=0.002)
    assert np.std(cells.p_kohm) / 200.0 == pytest.approx(bank.P_SPREAD, rel=0.03)
    tmr = cells.ap_kohm / cells.p_kohm - 1
    assert np.mean(tmr) == pytest.approx(bank.TMR, abs=0.001)
    assert np.std(tmr) == pytest.approx(bank.TMR_SPREAD, rel=0.03)
    assert np.mean(cells.stored) == pytest.approx(0.5, abs=0.02)
    assert np.array_equal(cells.resistance_kohm() == cells.ap_kohm, cells.stored == 1)


def test_mismatch_samples_give_their_spread():
    assert bank.sample_figures(RUNS / "int1_ac", "offset_mv") == pytest.approx([0.5, -0.5, 1.5])
    assert np.std(bank.sample_figures(RUNS / "int1_ac", "offset_mv"), ddof=1) == pytest.approx(1.0)
    assert bank.netlists(RUNS / "int1_ac" / "tt_sample_1") == (["caber_int1"], ["caber_bias"])


@pytest.mark.parametrize("folder, figure", [("garbled", "offset_mv"), ("unfinished", "offset_mv"),
                                            ("int1_ac", "ispan_na_12"), ("missing", "offset_mv")])
def test_missing_or_garbled_samples_fail(folder, figure):
    with pytest.raises(ValueError):
        bank.sample_figures(RUNS / folder, figure)


def test_a_zero_spread_fails():
    with pytest.raises(ValueError, match="ispan_relative"):
        bank.Spread(int1_offset_mv=0.5, ispan_relative=0.0, comparator_offset_mv=1.0)
    with pytest.raises(ValueError):
        bank.Spread(int1_offset_mv=float("nan"), ispan_relative=0.01, comparator_offset_mv=1.0)


@pytest.mark.parametrize("name", ["bank_parameters_garbled.json", "no_such_parameters.json"])
def test_missing_or_garbled_block_figures_fail(name):
    with pytest.raises(ValueError):
        LoopParameters.read(CASES / name)


def test_bank_model_stops_without_block_figures(capsys):
    assert bank.main([str(RUNS), str(RUNS / "int1_ac"), str(RUNS / "int1_ac"), str(RUNS / "int1_ac")]) == 1
    assert "model_parameters.json is missing" in capsys.readouterr().err


def hand_made_run(differences):
    stored = np.array([0, 0, 1, 1])
    return {"stored": stored,
            "senses": {length: (np.full(4, 80), 80 + np.array(values)) for length, values in differences.items()}}


def test_gap_takes_the_nearest_cell_of_each_state_in_either_order():
    assert bank.gap_counts([0, 0, 1, 1], [0, 0, 0, 0], [2, -1, 9, 6]) == 4
    assert bank.gap_counts([1, 1, 0, 0], [0, 0, 0, 0], [6, 9, -1, 2]) == 4
    assert bank.gap_counts([0, 1], [80, 80], [85, 82]) == -3
    with pytest.raises(ValueError):
        bank.gap_counts([0, 0], [80, 80], [80, 81])


def test_default_length_is_the_shortest_with_a_millivolt_of_gap():
    # a gap of 3 counts at 1 us is 0.75 mV, and of 9 counts at 2 us 1.1 mV
    run = hand_made_run({1: [0, 1, 4, 6], 2: [0, 2, 11, 14], 4: [1, 0, 30, 25]})
    assert bank.choose_length([run], {1: 3, 2: 7, 4: 15}) == 2
    # a threshold that misreads at 2 us moves the choice on
    assert bank.choose_length([run], {1: 3, 2: 12, 4: 15}) == 4
    closed = hand_made_run({1: [0, 1, 4, 6], 2: [0, 2, 9, 14], 4: [1, 0, 16, 25]})
    assert bank.choose_length([run, closed], {1: 3, 2: 7, 4: 15}) is None
