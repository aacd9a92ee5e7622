"""Tests of the power-down plot"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_powerdown  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run  # noqa: E402


def write_powerdown(folder, temp=27, hirange=1, vdd=(-0.2e-6, -0.1e-6), vddl=(-0.01e-6, -0.01e-6),
                    out=(0.15e-9, -12e-9), logged_ua=None):
    """A power-down run folder, its averages in run.log and its iq_ua in post.log."""
    write_run(folder, temp=temp, hirange=float(hirange))
    lines = ["vdd_volts = 5.0", "vddl_volts = 1.8"]
    for index, window in enumerate(("low", "high")):
        lines += [f"ivdd_{window} = {vdd[index]:.6e}", f"ivddl_{window} = {vddl[index]:.6e}",
                  f"iout_{window} = {out[index]:.6e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if logged_ua is None:
        logged_ua = max(-(vdd[0] + vddl[0]), -(vdd[1] + vddl[1])) * 1e6
    (folder / "post.log").write_text(f"iq_ua = {logged_ua:.6e}\n")
    return folder


def test_run_known_answer(tmp_path):
    print("checking 0.21 uA in power-down and 12 nA sunk at VDD - 1.5 V")
    result = plot_powerdown.powerdown_run(write_powerdown(tmp_path))
    assert result["iq_ua"] == pytest.approx(0.21, abs=1e-9)
    assert result["iq_high_ua"] == pytest.approx(0.11, abs=1e-9)
    assert result["leak_low_na"] == pytest.approx(0.15, abs=1e-9)
    assert result["leak_high_na"] == pytest.approx(-12, abs=1e-9)


def test_worse_window_in_either_order(tmp_path):
    print("checking the drawn supply current with either OUT voltage the worse")
    first = plot_powerdown.powerdown_run(write_powerdown(tmp_path / "first", vdd=(-0.2e-6, -0.5e-6)))
    second = plot_powerdown.powerdown_run(write_powerdown(tmp_path / "second", vdd=(-0.5e-6, -0.2e-6)))
    assert first["iq_ua"] == pytest.approx(0.51, abs=1e-9)
    assert second["iq_ua"] == pytest.approx(0.51, abs=1e-9)


def test_absorbed_current_keeps_its_sign(tmp_path):
    print("checking a window in which VDD absorbs 0.05 uA")
    result = plot_powerdown.powerdown_run(write_powerdown(tmp_path, vdd=(-0.2e-6, 0.06e-6)))
    assert result["iq_high_ua"] == pytest.approx(-0.05, abs=1e-9)
    assert result["iq_ua"] == pytest.approx(0.21, abs=1e-9)


def test_log_apart_or_zero_fails(tmp_path):
    print("checking a post.log twice the averages, one with the sign swapped, and a leakage of exactly zero")
    with pytest.raises(MeasureError, match="post.log gives"):
        plot_powerdown.powerdown_run(write_powerdown(tmp_path / "double", logged_ua=0.42))
    with pytest.raises(MeasureError, match="post.log gives"):
        plot_powerdown.powerdown_run(write_powerdown(tmp_path / "swapped", logged_ua=-0.21))
    with pytest.raises(MeasureError, match="leak_low_na reads exactly zero"):
        plot_powerdown.powerdown_run(write_powerdown(tmp_path / "zero", out=(0.0, -12e-9)))


def test_missing_or_garbled_log_fails(tmp_path):
    print("checking a missing post.log and a garbled average")
    folder = write_powerdown(tmp_path / "missing")
    (folder / "post.log").unlink()
    with pytest.raises(OSError):
        plot_powerdown.powerdown_run(folder)
    folder = write_powerdown(tmp_path / "garbled")
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("ivdd_high = -1.000000e-07",
                                                                             "ivdd_high = failed"))
    with pytest.raises(MeasureError, match="not a number"):
        plot_powerdown.powerdown_run(folder)


def test_plot_written_and_missing_temperature_fails(tmp_path):
    print("checking the plot from eight runs, then with one left out")
    folders = [write_powerdown(tmp_path / f"r{hirange}_{temp}", temp=temp, hirange=hirange)
               for hirange in plot_powerdown.RANGES for temp in plot_powerdown.TEMPERATURES]
    out = tmp_path / "powerdown.png"
    assert plot_powerdown.main(["plot_powerdown", *map(str, folders), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    assert plot_powerdown.main(["plot_powerdown", *map(str, folders[:-1]), "--output", str(tmp_path / "seven.png")]) == 1
