import numpy as np
import pytest

from model import bench, corner, decisions, ngspice, transfer
from model.static import StaticModel, binary_search

GM_NA_PER_MV = 20.7
ISPAN = 518.0


def linear_model(offset_mv=0.0, scale=1.0):
    levels = np.arange(-3.0, 23.5, 0.5)
    ispan = ISPAN / 49 * scale * (36 + np.arange(32))
    return StaticModel(levels, GM_NA_PER_MV * (levels + offset_mv), ispan, ispan / 10)


def test_count_of_the_reference_with_nominal_currents():
    assert linear_model().count(16.0, 13) == pytest.approx(73.94, abs=0.01)
    assert linear_model().count(0.0, 13) == pytest.approx(10.0, abs=0.01)


def test_count_falls_with_more_feedback_and_rises_with_offset():
    assert linear_model(scale=2.0).count(16.0, 13) == pytest.approx(41.97, abs=0.01)
    assert linear_model().count(16.0, 14) == pytest.approx(72.66, abs=0.01)
    assert linear_model(offset_mv=1.0).count(16.0, 13) == pytest.approx(77.93, abs=0.01)


def test_count_is_clipped_at_full_scale():
    assert linear_model(scale=0.5).count(20.0, 0) == 100.0


def test_model_refuses_an_input_outside_its_sweep():
    with pytest.raises(ValueError):
        linear_model().count(30.0, 13)


@pytest.mark.parametrize("ispan, isink", [(np.ones(31), np.ones(32)), (np.full(32, np.nan), np.ones(32)),
                                          (-np.ones(32), np.ones(32))])
def test_model_refuses_bad_feedback_currents(ispan, isink):
    with pytest.raises(ValueError):
        StaticModel([0.0, 1.0], [0.0, 1.0], ispan, isink)


def test_model_refuses_falling_levels():
    with pytest.raises(ValueError):
        StaticModel([1.0, 0.0], [0.0, 1.0], np.ones(32), np.ones(32))


def test_search_finds_the_code_closest_to_the_target():
    for best in (3, 13, 20):
        assert binary_search(lambda code: 74 + (best - code) * 1.8)[0] == best


def test_search_keeps_the_closer_neighbour_either_way():
    assert binary_search(lambda code: 80 - 2 * code) == (3, 74)
    assert binary_search(lambda code: 77 - 2 * code) == (1, 75)
    assert binary_search(lambda code: 77.6 - 2 * code) == (2, 73.6)


def test_search_stops_at_the_ends():
    assert binary_search(lambda code: 200 - code)[0] == 31
    assert binary_search(lambda code: 50 - code)[0] == 0


def test_search_on_the_model_with_gain_error():
    code, count = linear_model(scale=0.8).search()
    assert abs(count - 74) < 2
    assert code == 25


def test_fit_error_of_a_bump():
    assert transfer.fit_error([0, 1, 2, 3, 4], [0, 1, 5, 3, 4]) == pytest.approx(2.4)
    assert transfer.fit_error([0, 5, 10, 15, 20], [10, 30, 50, 70, 90]) == pytest.approx(0.0, abs=1e-9)


def test_reversals_count_flat_and_falling_steps():
    assert transfer.reversals([0, 1, 2, 3, 4], [1, 2, 2, 3, 1]) == 2
    assert transfer.reversals([0, 1, 2, 3, 4], [1, 2, 3, 4, 5]) == 0


def test_largest_difference_in_both_orders():
    assert transfer.largest_difference([1, 2, 9], [1, 5, 8]) == 3
    assert transfer.largest_difference([1, 5, 8], [1, 2, 9]) == 3


@pytest.mark.parametrize("first, second", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, np.nan, 3], [1, 2, 3])])
def test_transfer_refuses_short_or_garbled_input(first, second):
    with pytest.raises(ValueError):
        transfer.fit_error(first, second)


def sense_waveforms(highs, lag=0.5e-9):
    """A 100 MHz clock and one sense whose decisions are given per rising edge after release.

    Each decision is held from 1 ns after its rising edge to 1 ns after the next one, so
    sampling on the rising edge instead of the falling one reads the previous decision.
    """
    period, step = 10e-9, 0.1e-9
    time = np.arange(0, 1.8e-6, step)
    phase = np.mod(time - 2e-9, period)
    clock = np.where((time >= 2e-9) & (phase < period / 2), 1.8, 0.0)
    release = 2e-9 + 20 * period + lag
    reset = np.where(time < release, 1.8, 0.0)
    edge_index = np.floor((time - release - 1e-9) / period).astype(int)
    decision = np.where((edge_index >= 0) & (edge_index < len(highs)), 1.8 * np.take(highs, np.clip(edge_index, 0, len(highs) - 1)), 0.0)
    return time, clock, decision, reset


def test_sense_counts_take_edges_51_to_150_on_the_falling_edge():
    highs = np.zeros(160)
    highs[50:150:2] = 1      # 50 highs inside the window
    highs[:50] = 1            # warm-up, not counted
    highs[150:] = 1           # after the window, not counted
    time, clock, decision, reset = sense_waveforms(highs)
    assert decisions.sense_counts(time, clock, decision, reset, 0.9) == [50]


def test_sense_counts_every_decision_high():
    time, clock, decision, reset = sense_waveforms(np.ones(160))
    assert decisions.sense_counts(time, clock, decision, reset, 0.9) == [100]


def test_sense_counts_refuse_a_cut_sense_and_garbled_input():
    time, clock, decision, reset = sense_waveforms(np.ones(160))
    cut = time < 1.2e-6
    with pytest.raises(ValueError):
        decisions.sense_counts(time[cut], clock[cut], decision[cut], reset[cut], 0.9)
    with pytest.raises(ValueError):
        decisions.sense_counts(time, clock[:-1], decision, reset, 0.9)
    bad = decision.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        decisions.sense_counts(time, clock, bad, reset, 0.9)


def test_echoed_values_are_read_and_missing_ones_fail():
    text = "fb_high3 = 5.1e+02\nother = 1\nfb_low3 = -5.2e+01\n"
    assert ngspice.values(text, "fb") == {"high3": 510.0, "low3": -52.0}
    with pytest.raises(RuntimeError):
        ngspice.values("nothing here\n", "fb")


def test_a_missing_figure_is_named():
    # the gmin-stepping note once landed on the line of fb_high13
    text = "fb_high12 = 4.1e+02\nfb_high13 = 435.11Note: Starting dynamic gmin stepping\nfb_high14 = 4.4e+02\n"
    with pytest.raises(RuntimeError, match="fb_high13"):
        ngspice.values(text, "fb", ["high12", "high13", "high14"])
    assert ngspice.values(text, "fb", ["high12", "high14"])["high14"] == 440.0


def test_wrdata_table_needs_its_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    time, (first, second) = ngspice.table(path, 2)
    assert list(first) == [1, 3] and list(second) == [2, 4]
    with pytest.raises(RuntimeError):
        ngspice.table(path, 3)


def test_first_high_decision_is_timed_from_the_release_to_its_rising_edge():
    highs = np.zeros(160)
    highs[30] = 1
    highs[60:] = 1
    time, clock, decision, reset = sense_waveforms(highs)
    # release at 202.5 ns, the decision taken at 507 ns belongs to the rising edge at 502 ns
    assert decisions.first_high_delays(time, clock, decision, reset, 0.9)[0] == pytest.approx(299.5e-9, abs=0.5e-9)


def test_first_high_decision_in_a_sense_with_none_reads_past_its_end():
    time, clock, decision, reset = sense_waveforms(np.zeros(160))
    # last of 150 edges at 1702 ns, one period more
    assert decisions.first_high_delays(time, clock, decision, reset, 0.9)[0] == pytest.approx(1509.5e-9, abs=0.5e-9)


def test_first_high_decision_refuses_garbled_input():
    time, clock, decision, reset = sense_waveforms(np.ones(160))
    with pytest.raises(ValueError):
        decisions.first_high_delays(time, clock, decision[:-1], reset, 0.9)


class FixedSearch:
    """A model whose search keeps a code that is a straight line in the reference."""

    def __init__(self, slope, offset):
        self.slope, self.offset = slope, offset

    def search(self, reference_mv):
        return round(self.slope * reference_mv + self.offset), 74.0


def test_spare_codes_take_the_worse_of_both_offset_signs():
    # +1.5 mV keeps code 25 (6 spare), -1.5 mV keeps 19 (12 spare)
    assert corner.spare_codes(FixedSearch(2, -10), 1.5) == 6
    # +1.5 mV keeps code 11 (11 spare), -1.5 mV keeps 5 (5 spare)
    assert corner.spare_codes(FixedSearch(2, -24), 1.5) == 5


def test_spare_codes_of_the_nominal_model():
    assert corner.spare_codes(linear_model(), 0.0) == 13
    assert corner.spare_codes(linear_model(scale=0.8), 0.0) == 31 - 25


def test_offset_budget_comes_from_the_offset_row(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "other"\nmax = 9\n[[spec]]\nname = "int1_offset_3sigma"\nmax = 2.5\n')
    assert corner.offset_budget_mv(good) == 2.5
    missing = tmp_path / "missing.toml"
    missing.write_text('[[spec]]\nname = "other"\nmax = 9\n')
    with pytest.raises(RuntimeError):
        corner.offset_budget_mv(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec\n")
    with pytest.raises(Exception):
        corner.offset_budget_mv(garbled)


def test_sense_deck_settles_a_changed_input_and_starts_at_the_first_sense(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.sense_deck([(1, 16.0, 13), (1, 16.0, 14), (0, 5.0, 14)], 1.8, "senses")
    line = next(text for text in deck.splitlines() if text.startswith("Vrst_int_drive"))
    values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level > 0.9 and after < 0.9]
    start = bench.FIRST_RISE + 20 * bench.PERIOD
    lag = 0.5e-9
    expected = [start + 8 * bench.PERIOD + lag,
                start + (160 + 8) * bench.PERIOD + lag,
                start + (320 + 108) * bench.PERIOD + lag]
    assert falls == pytest.approx(expected, abs=1e-12)
    cal = next(text for text in deck.splitlines() if text.startswith("Vcal_drive"))
    assert cal.split("pwl(")[1].startswith("0 1.8 ")


def test_comparator_offset_ends_come_from_its_row(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "comparator_offset"\nmin = -4\nmax = 6\n[[spec]]\nname = "other"\nmin = -9\n')
    assert corner.comparator_offset_ends_mv(good) == (-4.0, 6.0)
    assert corner.comparator_offset_ends_mv() == (-5.0, 5.0)
    for text in ('[[spec]]\nname = "comparator_offset"\nmax = 5\n', '[[spec]]\nname = "other"\nmin = -5\nmax = 5\n',
                 '[[spec]]\nname = "comparator_offset"\nmin = 5\nmax = -5\n'):
        broken = tmp_path / "broken.toml"
        broken.write_text(text)
        with pytest.raises(RuntimeError):
            corner.comparator_offset_ends_mv(broken)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]\nname = "comparator_offset"\n')
    with pytest.raises(Exception):
        corner.comparator_offset_ends_mv(garbled)


class OffsetModel:
    """Counts of 10 + 4 per mV, moved by 'pull' counts a millivolt of comparator offset below 'knee'."""

    def __init__(self, offset_mv, knee_mv, pull):
        self.offset_mv, self.knee_mv, self.pull = offset_mv, knee_mv, pull

    def replaced(self, comparator_offset_mv):
        return OffsetModel(comparator_offset_mv, self.knee_mv, self.pull)

    def senses(self, levels, code):
        levels = np.asarray(levels, dtype=float)
        lost = self.pull * max(0.0, self.knee_mv - self.offset_mv)
        return np.round(10 + 4 * levels - lost * (levels < 8)).astype(int), None


def test_offset_count_change_takes_the_worse_end_in_both_orders():
    # at -5 mV, 1 mV past the knee at -4 mV, the low levels lose 3 counts; +5 mV changes nothing
    model = OffsetModel(0.0, -4.0, 3.0)
    assert corner.offset_count_change(model, 13, (-5.0, 5.0), [0.0, 5.0, 10.0]) == 3
    assert corner.offset_count_change(model, 13, (5.0, -5.0), [0.0, 5.0, 10.0]) == 3
    assert corner.offset_count_change(model, 13, (5.0,), [0.0, 5.0, 10.0]) == 0
    # only the levels asked for count
    assert corner.offset_count_change(model, 13, (-5.0, 5.0), [10.0, 15.0]) == 0


def test_offset_count_change_refuses_garbled_input():
    model = OffsetModel(0.0, -4.0, 3.0)
    for offsets, levels in (((), [0.0]), ((-5.0,), []), ((-5.0,), [0.0, float("nan")]), ((float("nan"),), [0.0])):
        with pytest.raises(ValueError):
            corner.offset_count_change(model, 13, offsets, levels)
