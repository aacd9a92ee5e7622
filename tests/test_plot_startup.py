"""Tests of the start-up plot"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_startup  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run, write_table  # noqa: E402

FINAL = 3.3e-6


def write_startup(folder, ramp_us=1, logged_ua=FINAL * 1e6, reverse=False, corner="tt", vdd=5.0):
    ramp = ramp_us * 1e-6
    times = [step * (ramp + 40e-6) / 400 for step in range(401)]
    rows = [(t, FINAL * (1 - math.exp(-max(0.0, t - ramp) / 0.5e-6)), vdd * min(1.0, t / ramp)) for t in times]
    if reverse:
        rows = rows[::-1]
    write_run(folder, corner=corner, vdd=vdd, ramp_us=float(ramp_us), write_data=1.0)
    write_table(folder / "startup.dat", ["time", "ibias", "supply_v"], rows)
    (folder / "run.log").write_text(f"settle_us = 2.3000e+00\nibias_ua = {logged_ua:.6e}\n")
    return folder


def test_run_known_answer(tmp_path):
    curve = plot_startup.startup_run(write_startup(tmp_path))
    assert curve["settle_us"] == pytest.approx(2.3)
    assert curve["ibias_ua"] == pytest.approx(3.3)
    assert curve["ibias"][-1] == pytest.approx(FINAL, rel=1e-3)


def test_data_against_log_fails_when_apart(tmp_path):
    with pytest.raises(MeasureError, match="the log gives"):
        plot_startup.startup_run(write_startup(tmp_path / "double", logged_ua=6.6))
    with pytest.raises(MeasureError, match="the log gives"):
        plot_startup.startup_run(write_startup(tmp_path / "negative", logged_ua=-3.3))


def test_reversed_time_or_garbled_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="backwards"):
        plot_startup.startup_run(write_startup(tmp_path / "reverse", reverse=True))
    folder = write_startup(tmp_path / "garbled")
    (folder / "run.log").write_text("settle_us = failed\nibias_ua = 3.3\n")
    with pytest.raises(MeasureError):
        plot_startup.startup_run(folder)


def test_plot_written_and_missing_corner_fails(tmp_path):
    supplies = {"tt": 5.0, "ss_cold": 4.5, "ff_hot": 5.5}
    folders = [write_startup(tmp_path / f"{corner}_{ramp}", ramp_us=ramp, corner=corner, vdd=supplies[corner])
               for corner in plot_startup.CORNERS for ramp in plot_startup.RAMPS_US]
    out = tmp_path / "startup.png"
    assert plot_startup.main(["plot_startup", *map(str, folders), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    assert plot_startup.main(["plot_startup", *map(str, folders[1:]), "--output", str(tmp_path / "five.png")]) == 1
