import math

import numpy as np
import pytest

from model import blocks, corner, transfer
from model.loop import LoopModel, LoopParameters, flicker_density, int1_model_fu_hz

GM1_NA_PER_MV = 20.7
ISPAN = GM1_NA_PER_MV * 25 * (36 + np.arange(32)) / 49
LEVELS = np.arange(-3.0, 23.5, 0.5)


def ideal(**changes):
    """Blocks as the architecture's budgets have them, with no error of their own."""
    figures = dict(input_mv=LEVELS, int1_na=GM1_NA_PER_MV * LEVELS, int1_gain_db=100.0, int1_model_fu_mhz=3.3,
                   int1_model_pm_deg=90.0, int1_swing_mv=(-500.0, 500.0), int1_cap_pf=1.0, int2_cap_pf=0.5,
                   int2_gain_db=100.0, int2_fu_mhz=3.3, int2_pm_deg=90.0, int2_swing_mv=(-500.0, 500.0),
                   reset_v1_mv=0.0, reset_v2_mv=0.0, comparator_offset_mv=0.0, comparator_hysteresis_mv=0.0,
                   comparator_delay_ns=1.0, ispan_na=ISPAN, isink_na=ISPAN / 10, i2_na=0.79 * ISPAN,
                   thermal_v2_per_hz=(60e-6) ** 2 / 1e6, flicker_v2=(55e-6) ** 2 / math.log(1000))
    figures.update(changes)
    return LoopParameters(**figures)


def first_edge_after(seconds):
    """The loop decides on rising edges at 9.5 ns + k 10 ns after the release."""
    return 9.5e-9 + 10e-9 * math.ceil((seconds - 9.5e-9) / 10e-9)


def first_high_at_zero(parameters):
    """At 0 mV v1 falls at Isink/C1 and v2 at gm2 v1/C2, so v2 falls by V from its start to the
    comparator's threshold after t = sqrt(2 C1 C2 V / (gm2 Isink)), with gm2 = 2 pi fu2 C2."""
    gm2 = 2 * math.pi * parameters.int2_fu_mhz * 1e6 * parameters.int2_cap_pf * 1e-12
    isink = parameters.isink_na[13] * 1e-9
    volts = (parameters.reset_v2_mv - parameters.comparator_offset_mv) * 1e-3
    return math.sqrt(2 * parameters.int1_cap_pf * 1e-12 * parameters.int2_cap_pf * 1e-12 * volts / (gm2 * isink))


def test_ideal_blocks_count_ten_plus_four_per_millivolt():
    levels = np.arange(0.0, 20.5, 2.5)
    counts, _ = LoopModel(ideal()).senses(levels, 13)
    assert np.all(np.abs(counts - (10 + 4 * levels)) <= 1)


def test_count_follows_the_feedback_current():
    # 10 % more Ispan and Isink: (I1 + Isink) / Ispan at 10 mV falls from 0.5 to 0.4636
    assert abs(LoopModel(ideal(ispan_na=1.1 * ISPAN, isink_na=0.11 * ISPAN)).count(10.0, 13) - 46.4) <= 1


def test_first_high_decision_against_the_comparator_offset():
    parameters = ideal(comparator_offset_mv=-5.0)
    expected = first_edge_after(first_high_at_zero(parameters))
    assert expected == pytest.approx(99.5e-9)
    _, first_high = LoopModel(parameters).senses([0.0], 13)
    assert first_high[0] == pytest.approx(expected)

    # v2 starting 10 mV up: the threshold lies 5 mV below it at +5 mV of offset, 15 mV at -5 mV
    for offset, edge in ((5.0, 99.5e-9), (-5.0, 169.5e-9)):
        parameters = ideal(comparator_offset_mv=offset, reset_v2_mv=10.0)
        assert first_edge_after(first_high_at_zero(parameters)) == pytest.approx(edge)
        _, first_high = LoopModel(parameters).senses([0.0], 13)
        assert first_high[0] == pytest.approx(edge)


def test_doubling_a_unity_gain_frequency_moves_the_first_decision_as_the_equations_say():
    parameters = ideal(comparator_offset_mv=-5.0, int2_fu_mhz=6.6)
    expected = first_edge_after(first_high_at_zero(parameters))
    assert expected == pytest.approx(69.5e-9)
    _, first_high = LoopModel(parameters).senses([0.0], 13)
    assert first_high[0] == pytest.approx(expected)

    # halving C1 has the effect of doubling fu1 on its own capacitor
    _, first_high = LoopModel(ideal(comparator_offset_mv=-5.0, int1_cap_pf=0.5)).senses([0.0], 13)
    assert first_high[0] == pytest.approx(69.5e-9)


def test_the_count_is_noise_shaped_against_comparator_errors_and_integrator_speed():
    reference = LoopModel(ideal()).count(10.0, 13)
    for changes in ({"int2_fu_mhz": 6.6}, {"int1_cap_pf": 2.0}, {"comparator_offset_mv": 5.0},
                    {"comparator_offset_mv": -5.0}, {"comparator_delay_ns": 3.0}, {"int2_pm_deg": 70.0}):
        assert abs(LoopModel(ideal(**changes)).count(10.0, 13) - reference) <= 1, changes


def test_a_low_first_integrator_gain_leaks_the_count_towards_its_reset_level():
    # with 20 dB, R1 is about 0.5 Mohm and v1's leak takes a share of Ispan
    assert LoopModel(ideal(int1_gain_db=20.0)).count(18.0, 13) < LoopModel(ideal()).count(18.0, 13) - 2


def test_noise_spreads_the_counts_and_a_seed_repeats_them():
    model = LoopModel(ideal())
    quiet, _ = model.senses(np.full(32, 10.0), 13)
    noisy, _ = model.senses(np.full(32, 10.0), 13, noise_seed=5)
    again, _ = model.senses(np.full(32, 10.0), 13, noise_seed=5)
    assert np.ptp(quiet) == 0
    assert np.ptp(noisy) >= 1
    assert np.array_equal(noisy, again)


def test_model_flicker_density_is_k_over_f_inside_its_span():
    frequency = np.logspace(3, 7, 9)
    assert np.allclose(flicker_density(1e-12, frequency) * frequency / 1e-12, 1.0, atol=0.08)


def test_waves_of_the_first_sense():
    _, _, waves = LoopModel(ideal()).senses([10.0], 13, keep_waves=True)
    assert waves.shape[1] == 4
    assert set(np.unique(waves[:, 3])) <= {0.0, 1.0}


@pytest.mark.parametrize("changes", [{"ispan_na": ISPAN[:31]}, {"int1_model_fu_mhz": float("nan")},
                                     {"int2_cap_pf": 0.0}, {"int1_model_pm_deg": 0.0}, {"int1_swing_mv": (10.0, 500.0)},
                                     {"input_mv": LEVELS[::-1]}, {"thermal_v2_per_hz": -1.0}])
def test_garbled_block_figures_fail(changes):
    with pytest.raises(ValueError):
        ideal(**changes)


def test_a_missing_block_figure_is_named():
    figures = ideal().as_dict()
    del figures["comparator_delay_ns"]
    with pytest.raises(ValueError, match="comparator_delay_ns"):
        LoopParameters.from_dict(figures)
    assert LoopParameters.from_dict(ideal().as_dict()).comparator_delay_ns == 1.0


def test_swing_limits_of_a_known_output_in_both_directions():
    shift = np.arange(-0.9, 0.905, 0.01)
    current = np.where((shift > -0.305) & (shift < 0.605), 100.0, 50.0)
    assert blocks.swing_limits(shift, current) == pytest.approx((-300.0, 600.0))
    current = np.where((shift > -0.605) & (shift < 0.305), 100.0, 50.0)
    assert blocks.swing_limits(shift, current) == pytest.approx((-600.0, 300.0))
    # a slow 4 % droop stays within the swing
    assert blocks.swing_limits(shift, 100.0 - 4.0 * np.abs(shift)) == pytest.approx((-900.0, 900.0))


@pytest.mark.parametrize("shift, current", [(np.arange(0.0, 0.9, 0.01), np.ones(90)),
                                            (np.arange(-0.9, 0.905, 0.01), np.full(181, np.nan)),
                                            (np.arange(-0.9, 0.905, 0.01), np.zeros(181)),
                                            (np.arange(-0.9, 0.905, 0.01), np.ones(180))])
def test_swing_limits_refuse_garbled_sweeps(shift, current):
    with pytest.raises(ValueError):
        blocks.swing_limits(shift, current)


def test_noise_split_of_a_known_density():
    frequency = np.logspace(3, 6, 61)
    white, flicker = 2e-15, 3e-12
    density = np.sqrt(white + flicker / frequency)
    total = blocks.band_rms(white, flicker)
    assert total == pytest.approx(math.sqrt(2e-15 * 999e3 + 3e-12 * math.log(1000)))
    assert blocks.split_noise(frequency, density, total) == pytest.approx((white, flicker), rel=0.01)

    # a density that rises at the top of the band: K still from the low part, S0 holds the total
    rising = np.sqrt(white + flicker / frequency + (frequency / 1e6) ** 2 * 4e-15)
    fitted_white, fitted_flicker = blocks.split_noise(frequency, rising, 2 * total)
    assert fitted_flicker == pytest.approx(flicker, rel=0.05)
    assert blocks.band_rms(fitted_white, fitted_flicker) == pytest.approx(2 * total)


@pytest.mark.parametrize("density, total", [(np.full(61, np.nan), 1e-4), (-np.ones(61), 1e-4),
                                            (np.ones(60), 1e-4), (np.ones(61), 0.0)])
def test_noise_split_refuses_garbled_input(density, total):
    with pytest.raises(ValueError):
        blocks.split_noise(np.logspace(3, 6, 61), density, total)


def test_histogram_gap_in_both_orders():
    assert transfer.histogram_gap([[1, 2], [5, 6], [8, 9]]) == 2
    assert transfer.histogram_gap([[1, 2], [2, 6], [8, 9]]) == 0
    assert transfer.histogram_gap([[5, 6], [1, 2]]) == -5


@pytest.mark.parametrize("counts", [[[1, 2]], [[1, 2], [3, float("nan")]], [1, 2, 3]])
def test_histogram_gap_refuses_garbled_input(counts):
    with pytest.raises(ValueError):
        transfer.histogram_gap(counts)


def test_int1_lag_is_read_at_the_model_own_unity_gain_frequency():
    # 20.7 uS on 1 pF crosses unity at 3.294 MHz
    assert int1_model_fu_hz(LEVELS, GM1_NA_PER_MV * LEVELS, 1.0) == pytest.approx(3.2945e6, rel=1e-4)
    assert int1_model_fu_hz(LEVELS, GM1_NA_PER_MV * LEVELS, 2.0) == pytest.approx(1.6473e6, rel=1e-4)
    # 30 degrees of lag at 3 MHz is tan(30 degrees) / (2 pi 3 MHz) = 30.63 ns
    assert LoopModel(ideal(int1_model_fu_mhz=3.0, int1_model_pm_deg=60.0)).tau1 == pytest.approx(30.63e-9, rel=1e-3)
    assert LoopModel(ideal(int1_model_fu_mhz=3.0, int1_model_pm_deg=90.0)).tau1 == 0.0
    for current, cap_pf in ((-GM1_NA_PER_MV * LEVELS, 1.0), (GM1_NA_PER_MV * LEVELS, 0.0)):
        with pytest.raises(ValueError):
            int1_model_fu_hz(LEVELS, current, cap_pf)


def test_int1_lag_acts_on_its_own_current_alone():
    # the input is held through a sense, so without noise the lag has nothing to act on
    levels = np.arange(0.0, 20.5, 5.0)
    lagged = ideal(int1_model_fu_mhz=1.0, int1_model_pm_deg=45.0)
    assert np.array_equal(LoopModel(ideal()).senses(levels, 13)[0], LoopModel(lagged).senses(levels, 13)[0])
    noisy = np.full(64, 10.0)
    assert not np.array_equal(LoopModel(ideal()).senses(noisy, 13, noise_seed=3)[0],
                              LoopModel(lagged).senses(noisy, 13, noise_seed=3)[0])


def test_noise_at_the_reference_duty_weights_each_state_by_its_time():
    low, high = np.full(61, 1e-7), np.full(61, 2e-7)
    density, total = blocks.duty_noise(low, high, 60e-6, 100e-6)
    assert blocks.REFERENCE_DUTY == pytest.approx(0.74)
    assert density == pytest.approx(np.full(61, math.sqrt(0.26 * 1e-14 + 0.74 * 4e-14)))
    assert total == pytest.approx(math.sqrt(0.26 * 60e-6 ** 2 + 0.74 * 100e-6 ** 2))
    # the states swapped: q high only a quarter of the time carries the larger noise
    density, total = blocks.duty_noise(high, low, 100e-6, 60e-6)
    assert total == pytest.approx(math.sqrt(0.26 * 100e-6 ** 2 + 0.74 * 60e-6 ** 2))
    assert blocks.duty_noise(low, high, 60e-6, 100e-6, duty=0.0)[1] == pytest.approx(60e-6)
    assert blocks.duty_noise(low, high, 60e-6, 100e-6, duty=1.0)[1] == pytest.approx(100e-6)


@pytest.mark.parametrize("low, high, totals, duty", [
    (np.ones(61), np.ones(60), (1e-4, 1e-4), 0.74), (np.full(61, np.nan), np.ones(61), (1e-4, 1e-4), 0.74),
    (np.ones(61), -np.ones(61), (1e-4, 1e-4), 0.74), (np.ones(61), np.ones(61), (0.0, 1e-4), 0.74),
    (np.ones(61), np.ones(61), (1e-4, float("nan")), 0.74), (np.ones(61), np.ones(61), (1e-4, 1e-4), 1.5)])
def test_noise_at_the_reference_duty_refuses_garbled_input(low, high, totals, duty):
    with pytest.raises(ValueError):
        blocks.duty_noise(low, high, *totals, duty=duty)


def test_comparator_offset_within_the_warmup_moves_the_ideal_count_little():
    model = LoopModel(ideal(reset_v2_mv=4.0))
    levels = [0.0, 5.0, 10.0, 15.0, 20.0, 16.0]
    assert corner.offset_count_change(model, 13, (-5.0, 5.0), levels) <= 1
    # an offset far past the reset level leaves the first decisions of the count to the warm-up's end
    assert corner.offset_count_change(model, 13, (-5.0, 60.0), levels) >= 2


def test_staircase_holds_each_level_and_reads_at_the_end_of_its_hold():
    pwl, ends, end = blocks.staircase([0.0, 1.0, -2.0], hold=1e-6, ramp=0.1e-6)
    assert pwl == "pwl(0 0 1e-06 0 1.1e-06 1 2.1e-06 1 2.2e-06 -2 3.2e-06 -2)"
    assert ends == pytest.approx([1e-6, 2.1e-6, 3.2e-6])
    assert end == pytest.approx(3.2e-6)
    with pytest.raises(ValueError):
        blocks.staircase([1.0])
    with pytest.raises(ValueError):
        blocks.staircase([0.0, float("nan")])


def test_staircase_file_read_at_the_hold_ends(tmp_path):
    _, ends, _ = blocks.staircase([0.0, 1.0, -2.0], hold=1e-6, ramp=0.1e-6)
    # a level still settling half a hold in, and settled at the end of the hold
    rows = [(0.0, 0.0), (0.5e-6, 0.0), (1e-6, 0.0), (1.1e-6, 0.5), (1.6e-6, 0.9), (2.1e-6, 1.0),
            (2.2e-6, 0.0), (2.7e-6, -1.8), (3.2e-6, -2.0)]
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in rows))
    assert blocks.read_staircase(path, ends, "sweep") == pytest.approx([0.0, 1.0, -2.0])
    path.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in rows[:-2]))
    with pytest.raises(RuntimeError, match="does not span"):
        blocks.read_staircase(path, ends, "sweep")
    path.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in reversed(rows)))
    with pytest.raises(RuntimeError, match="no usable"):
        blocks.read_staircase(path, ends, "sweep")
