"""Tests of the hold-voltage plot's inputs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_hold  # noqa: E402
from whole_post import MeasureError  # noqa: E402


def whole_log(count=36):
    return "\n".join(f"hold_end            =  {1.0 + 0.01 * n:.6e}" for n in range(count)) + "\n"


def test_hold_voltages_by_rotation_and_leg():
    holds = plot_hold.hold_voltages(whole_log())
    assert holds[0][0] == pytest.approx(1.0)
    assert holds[1][0] == pytest.approx(1.12)
    assert holds[2][11] == pytest.approx(1.35)


def test_short_or_garbled_log_fails():
    with pytest.raises(MeasureError):
        plot_hold.hold_voltages(whole_log(35))
    with pytest.raises(MeasureError):
        plot_hold.untrimmed("leg_dev_pct = 0.1\n" * 11 + "leg_dev_pct = nan\n")


def test_untrimmed_keeps_order_and_sign():
    text = "".join(f"leg_dev_pct = {(-1) ** leg * 0.1 * leg:.4e}\n" for leg in range(12))
    deviations = plot_hold.untrimmed(text)
    assert deviations[1] == pytest.approx(-0.1)
    assert deviations[2] == pytest.approx(0.2)


def test_plot_is_written(tmp_path):
    text = "".join(f"leg_dev_pct = {0.01 * leg:.4e}\n" for leg in range(12))
    (tmp_path / "whole.log").write_text(whole_log())
    (tmp_path / "legs.log").write_text(text)
    out = tmp_path / "hold.png"
    assert plot_hold.main(["plot_hold", str(tmp_path / "whole.log"), str(tmp_path / "legs.log"), str(out)]) == 0
    assert out.stat().st_size > 1000
    assert plot_hold.main(["plot_hold", str(tmp_path / "none.log"), str(tmp_path / "legs.log"), str(out)]) == 1
