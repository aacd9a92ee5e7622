"""Tests of the loop-gain plot"""

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_loops  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run, write_table  # noqa: E402


def loop(frequency, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def exact_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle, dc_gain, pole1, pole2)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low, dc_gain, pole1, pole2)))


def write_loop(path, dc_gain=1000, pole1=1e3, pole2=1e6, phase_sign=1):
    rows = []
    for step in range(8 * 40 + 1):
        frequency = 10 * 10 ** (step / 40)
        value = loop(frequency, dc_gain, pole1, pole2)
        rows.append((frequency, 20 * math.log10(abs(value)), phase_sign * math.degrees(cmath.phase(value))))
    write_table(path, ["frequency", "loop_db", "loop_ph"], rows)


def write_loop_run(folder, hirange, gains=(10, 100, 1000, 3000), logged=None, phase_sign=1):
    write_run(folder, hirange=float(hirange), write_data=1.0)
    margins = []
    for level, gain in zip(plot_loops.LEVELS, gains):
        write_loop(folder / f"loop_{level}.dat", dc_gain=gain, phase_sign=phase_sign)
        margins.append(exact_margin(gain, 1e3, 1e6)[1])
    logged = margins if logged is None else logged
    (folder / "run.log").write_text("".join(f"pm_deg = {value:.10e}\n" for value in logged))
    return folder


def test_margin_known_answer(tmp_path):
    write_loop(tmp_path / "loop.dat")
    table = plot_loops.read_table(tmp_path / "loop.dat", ["frequency", "loop_db", "loop_ph"])
    crossover, margin = plot_loops.phase_margin(table["frequency"], table["loop_db"], table["loop_ph"])
    exact_crossover, exact = exact_margin(1000, 1e3, 1e6)
    assert crossover == pytest.approx(exact_crossover, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.2)
    assert 45 < margin < 60


def test_margin_follows_the_second_pole(tmp_path):
    write_loop(tmp_path / "near.dat", pole2=3e5)
    write_loop(tmp_path / "far.dat", pole2=3e6)
    margins = []
    for name in ("near.dat", "far.dat"):
        table = plot_loops.read_table(tmp_path / name, ["frequency", "loop_db", "loop_ph"])
        margins.append(plot_loops.phase_margin(table["frequency"], table["loop_db"], table["loop_ph"])[1])
    assert margins[0] < margins[1] - 20


def test_run_agrees_with_its_log(tmp_path):
    result = plot_loops.loop_run(write_loop_run(tmp_path / "run", 1))
    assert result["1.0"]["margin"] == pytest.approx(exact_margin(1000, 1e3, 1e6)[1], abs=0.2)
    assert result["0.01"]["margin"] > result["1.0"]["margin"]


def test_swapped_phase_sign_or_order_fails(tmp_path):
    with pytest.raises(MeasureError, match="give"):
        plot_loops.loop_run(write_loop_run(tmp_path / "sign", 1, phase_sign=-1))
    margins = [exact_margin(gain, 1e3, 1e6)[1] for gain in (10, 100, 1000, 3000)]
    with pytest.raises(MeasureError, match="give"):
        plot_loops.loop_run(write_loop_run(tmp_path / "order", 1, logged=margins[::-1]))


def test_missing_or_short_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="pm_deg"):
        plot_loops.loop_run(write_loop_run(tmp_path / "short", 1, logged=[50.0, 60.0]))
    folder = write_loop_run(tmp_path / "nodata", 1)
    (folder / "loop_0.1.dat").unlink()
    with pytest.raises(OSError):
        plot_loops.loop_run(folder)
    write_loop(tmp_path / "low.dat", dc_gain=0.5)
    table = plot_loops.read_table(tmp_path / "low.dat", ["frequency", "loop_db", "loop_ph"])
    with pytest.raises(MeasureError, match="0 dB"):
        plot_loops.phase_margin(table["frequency"], table["loop_db"], table["loop_ph"])


def test_plot_written_and_missing_range_fails(tmp_path):
    folders = [write_loop_run(tmp_path / f"tt_hirange_{hirange}", hirange) for hirange in (1, 0)]
    out = tmp_path / "loop.png"
    assert plot_loops.main(["plot_loops", *map(str, folders), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    assert plot_loops.main(["plot_loops", str(folders[0]), "--output", str(tmp_path / "one.png")]) == 1
