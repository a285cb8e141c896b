import math
import pathlib

import pytest

from model import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "int1_step.sp"
BLOCKS = ROOT / "tests" / "cases" / "int1_step_blocks.spice"


def run_deck(tmp_path, blocks):
    text = DECK.read_text().replace("{vdd}", "1.8")
    title, rest = text.split("\n", 1)
    output = ngspice.run(f"{title}\n{blocks}\n{rest}", tmp_path, "int1_step", minutes=2)
    return ngspice.values(output, "owed", ["counts"])["counts"]


def expected_counts(tau):
    # half the swing arrives with time constant tau, and the window runs 560 ns to 1560 ns after the step
    owed = -0.5 * tau * (math.exp(-560e-9 / tau) - math.exp(-1560e-9 / tau))
    return owed / (25 / 20 * 10e-9)


@pytest.mark.parametrize("tau", [300e-9, 150e-9])
def test_owed_charge_of_a_known_slow_half(tmp_path, tau):
    blocks = BLOCKS.read_text().replace("tau=300n", f"tau={tau * 1e9:g}n")
    assert run_deck(tmp_path, blocks) == pytest.approx(expected_counts(tau), rel=0.03)


def test_owed_charge_is_negative_for_a_late_rise_and_positive_for_an_overshoot(tmp_path):
    late = run_deck(tmp_path, BLOCKS.read_text())
    overshoot = run_deck(tmp_path, BLOCKS.read_text().replace("(1 - 0.5 *", "(1 + 0.5 *"))
    assert late < -1
    assert overshoot == pytest.approx(-late, rel=0.03)


def test_missing_block_gives_no_figure(tmp_path):
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, "")
