"""Tests of the open-load alarm plot"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_alarm  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run, write_table  # noqa: E402

VDD = 5.0
VDDL = 1.8
NIN = 4.08


def waveform(t, rise_us, glitches):
    """OUT ramps from 3.5 V at 1 us by 0.5 V/us to 4.1 V and drops back at 24 us, ALM is high from rise_us to
    26 us, and NOUT leaves NIN by the glitches, given as {time in us: mV}."""
    out = 3.5 + min(0.6, 0.5 * (t - 1)) if 1 < t < 24 else 3.5
    alm = VDDL if rise_us <= t < 26 else 0.0
    nout = NIN + sum(mv * 1e-3 for at, mv in glitches.items() if abs(t - at) < 1e-6)
    return out, nout, alm


def write_alarm(folder, hirange=1, level=0.05, rise_us=1.4, logged_us=None, glitches=None, reverse=False):
    """An alarm run folder with alarm.dat every 0.05 us from 0 to 32 us and ALM's rise in run.log."""
    glitches = {3.0: -30.0, 5.0: 20.0, 24.5: -60.0} if glitches is None else glitches
    write_run(folder, hirange=float(hirange), fs_frac=level, open=1.0, write_data=1.0, vddl=VDDL)
    rows = []
    for step in range(641):
        t = step * 0.05
        out, nout, alm = waveform(t, rise_us, glitches)
        rows.append((t * 1e-6, out, nout, NIN, 3.0, alm))
    if reverse:
        rows = rows[::-1]
    write_table(folder / "alarm.dat", ["time", "v(out)", "v(nout)", "v(nin)", "v(gc_out)", "v(alm)"], rows)
    logged = rise_us - 0.025 if logged_us is None else logged_us
    (folder / "run.log").write_text(f"alm_rise            =  {logged * 1e-6:.6e}\nlate_us = 0\n")
    return folder


def test_run_known_answer(tmp_path):
    print("checking ALM's rise, OUT passing 4.0 V and the largest drain difference")
    curve = plot_alarm.alarm_run(write_alarm(tmp_path), VDD, VDDL)
    assert curve["alm_rise"] == pytest.approx(1.375, abs=1e-6)
    assert curve["alm_fall"] == pytest.approx(25.975, abs=1e-6)
    assert curve["out_pass"] == pytest.approx(2.0, abs=1e-6)
    assert curve["open_swing_mv"] == pytest.approx(-30, abs=1e-6)
    assert curve["return_swing_mv"] == pytest.approx(-60, abs=1e-6)


def test_largest_drain_difference_in_either_sign(tmp_path):
    print("checking the drain difference with the larger glitch first positive, then negative")
    first = plot_alarm.alarm_run(write_alarm(tmp_path / "first", glitches={3.0: 30.0, 5.0: -20.0}), VDD, VDDL)
    second = plot_alarm.alarm_run(write_alarm(tmp_path / "second", glitches={3.0: -20.0, 5.0: 30.0}), VDD, VDDL)
    assert first["open_swing_mv"] == pytest.approx(30, abs=1e-6)
    assert second["open_swing_mv"] == pytest.approx(30, abs=1e-6)


def test_out_below_trip_level(tmp_path):
    print("checking OUT that never passes VDD - 1.0 V")
    curve = plot_alarm.alarm_run(write_alarm(tmp_path), VDD + 0.5, VDDL)
    assert curve["out_pass"] is None


def test_alarm_against_log(tmp_path):
    print("checking ALM that rises apart from the log, and ALM that never rises")
    with pytest.raises(MeasureError, match="the log gives"):
        plot_alarm.alarm_run(write_alarm(tmp_path / "apart", logged_us=2.8), VDD, VDDL)
    with pytest.raises(MeasureError, match="never rises"):
        plot_alarm.alarm_run(write_alarm(tmp_path / "never", rise_us=40), VDD, VDDL)


def test_garbled_reversed_or_missing_data_fails(tmp_path):
    print("checking a garbled line, reversed time, data that stop at the return and a missing alarm.dat")
    folder = write_alarm(tmp_path / "garbled")
    lines = (folder / "alarm.dat").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    (folder / "alarm.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(alm\\) reads nan"):
        plot_alarm.alarm_run(folder, VDD, VDDL)
    with pytest.raises(MeasureError, match="does not rise"):
        plot_alarm.alarm_run(write_alarm(tmp_path / "reverse", reverse=True), VDD, VDDL)
    folder = write_alarm(tmp_path / "short")
    lines = (folder / "alarm.dat").read_text().splitlines()
    (folder / "alarm.dat").write_text("\n".join(lines[:482]) + "\n")
    with pytest.raises(MeasureError, match="not over the open load"):
        plot_alarm.alarm_run(folder, VDD, VDDL)
    folder = write_alarm(tmp_path / "missing")
    (folder / "alarm.dat").unlink()
    with pytest.raises(OSError):
        plot_alarm.alarm_run(folder, VDD, VDDL)


def test_plot_written_and_missing_level_fails(tmp_path):
    print("checking the plot from four runs, then with one left out")
    folders = [write_alarm(tmp_path / f"r{hirange}_{level}", hirange=hirange, level=level)
               for hirange in plot_alarm.RANGES for level in plot_alarm.LEVELS]
    out = tmp_path / "alarm.png"
    assert plot_alarm.main(["plot_alarm", *map(str, folders), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    assert plot_alarm.main(["plot_alarm", *map(str, folders[1:]), "--output", str(tmp_path / "three.png")]) == 1
