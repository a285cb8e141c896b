import numpy as np
import pytest

from doc import plots
from model import transfer
from test_loop import ideal

STEP = 0.25e-9
PERIOD = 10e-9
RELEASES = (200e-9, 2000e-9)


def test_inl_is_the_distance_from_the_least_squares_line():
    levels = np.arange(5.0)
    bump = np.array([1.0, -2.0, 0.0, 2.0, -1.0])
    inl = transfer.residuals(levels, 3 + 2 * levels + bump)
    assert inl == pytest.approx(bump, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(transfer.fit_error(levels, 3 + 2 * levels + bump))
    assert transfer.residuals(levels, 10 + 4 * levels - bump) == pytest.approx(-bump, abs=1e-9)


def test_inl_refuses_a_short_or_broken_list():
    with pytest.raises(ValueError):
        transfer.residuals([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        transfer.residuals([0.0, 1.0, 2.0], [1.0, np.nan, 3.0])


def two_senses():
    """A wrdata-like run of two senses: q high throughout the first and low throughout the
    second, v1 5 mV up and v2 3 mV down from a held 0.9 and 0.85 V after each release."""
    time = np.arange(0.0, 3700e-9, STEP)
    clock = np.where((time - 2e-9) % PERIOD < PERIOD / 2, 1.8, 0.0)
    held = np.ones_like(time) * 1.8
    for release, end in ((RELEASES[0], 1800e-9), (RELEASES[1], 4000e-9)):
        held[(time > release) & (time <= end)] = 0.0
    decision = np.where(time < 1800e-9, 1.8, 0.0)
    v1 = np.where(held > 0.9, 0.9, 0.905)
    v2 = np.where(held > 0.9, 0.85, 0.847)
    return time, clock, decision, held, v1, v2


def test_sense_waves_reads_one_sense_about_its_held_level():
    first = plots.sense_waves(*two_senses(), 0)
    second = plots.sense_waves(*two_senses(), 1)
    assert (first["count"], second["count"], second["senses"]) == (100, 0, 2)
    assert second["held"] == pytest.approx([0.9, 0.85])
    after = second["time"] > 1e-9
    assert second["v1"][after] == pytest.approx(5.0)
    assert second["v2"][after] == pytest.approx(-3.0)
    assert second["v1"][second["time"] < -1e-9] == pytest.approx(0.0)
    assert second["time"][0] == pytest.approx(-plots.SHOWN_BEFORE, abs=STEP)
    assert np.all(first["q"][first["time"] > 1e-9] == 1) and np.all(second["q"] == 0)


def test_sense_waves_refuses_a_sense_the_run_does_not_hold():
    with pytest.raises(ValueError, match="sense 2 asked for"):
        plots.sense_waves(*two_senses(), 2)
    time, clock, decision, reset, v1, v2 = two_senses()
    keep = time < 1900e-9
    with pytest.raises(ValueError):
        plots.sense_waves(time[keep], clock[keep], decision[keep], reset[keep], v1[keep], v2[keep], 1)


def test_sensitivity_holds_a_count_per_value_and_level():
    counts = plots.sensitivity(ideal(), 13, "comparator_offset_mv", [-5.0, 0.0, 5.0])
    assert counts.shape == (3, 3)
    assert np.all(np.abs(counts - [18, 50, 82]) <= 1)
    low_gain = plots.sensitivity(ideal(), 13, "int1_gain_db", [0.0, 100.0], levels=[10.0])
    assert abs(low_gain[0, 0] - low_gain[1, 0]) > 5


def test_corners_of_the_configuration():
    assert plots.configured_corners() == ["tt", "ss_cold", "ff_hot", "ss_cold_passives_low"]


def write_run(folder, inl_counts, rows=21):
    levels = np.arange(21.0)
    means = 10 + 4 * levels + np.where(levels == 7, 0.5, 0.0)
    np.savetxt(folder / "model_inl.txt", np.column_stack([levels, means])[:rows], fmt="%.4f", header="levels")
    histograms = np.round(10 + 4 * levels)[:, None] + np.tile([-1, 0, 0, 1], (21, 16))
    np.savetxt(folder / "model_histograms.txt", histograms[:rows], fmt="%d")
    (folder / "command.log").write_text(f"kept_code = 13\ninl_counts = {inl_counts}\nhist_gap_counts = 2\n")
    return histograms


def test_run_files_are_read_and_checked_against_the_printed_figures(tmp_path):
    histograms = write_run(tmp_path, inl_counts=0.470)
    levels, means = plots.read_inl(tmp_path)
    assert means[7] == pytest.approx(38.5)
    assert np.array_equal(plots.read_histograms(tmp_path), histograms)

    write_run(tmp_path, inl_counts=0.940)
    with pytest.raises(RuntimeError, match="inl_counts"):
        plots.read_inl(tmp_path)
    (tmp_path / "command.log").write_text("hist_gap_counts = 1\n")
    with pytest.raises(RuntimeError, match="hist_gap_counts"):
        plots.read_histograms(tmp_path)


def test_a_short_missing_or_unprinted_run_file_fails(tmp_path):
    write_run(tmp_path, inl_counts=0.470, rows=20)
    with pytest.raises(RuntimeError, match="0 to 20 mV"):
        plots.read_inl(tmp_path)
    with pytest.raises(RuntimeError, match="0 to 20 mV"):
        plots.read_histograms(tmp_path)
    write_run(tmp_path, inl_counts=0.470)
    (tmp_path / "command.log").write_text("kept_code = 13\n")
    with pytest.raises(RuntimeError, match="inl_counts"):
        plots.read_inl(tmp_path)
    (tmp_path / "model_histograms.txt").unlink()
    with pytest.raises(RuntimeError, match="missing"):
        plots.read_histograms(tmp_path)
    with pytest.raises(RuntimeError, match="missing"):
        plots.read_parameters(tmp_path)
    with pytest.raises(RuntimeError, match="did not run at tt"):
        plots.corner_runs(tmp_path, ["tt"])
    assert plots.main([str(tmp_path), str(tmp_path / "plots")]) == 1
