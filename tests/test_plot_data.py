"""Tests of the run folders and data files of the datasheet plots"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_data  # noqa: E402
from plot_data import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = plot_data.load_corners(plot_data.CONFIG)
HEADS = {"tt": "tt, {vdd:g} V, 27 C", "ss_cold": "ss, {vdd:g} V, -40 C, res high, cap high",
         "ff_hot": "ff, {vdd:g} V, 125 C, res low, cap low"}


def write_run(folder, corner="tt", vdd=5.0, mismatch=0, temp=None, **params):
    """A run folder whose run.sp begins as signoff writes it, at the corner's temperature or at temp."""
    folder.mkdir(parents=True, exist_ok=True)
    head = HEADS[corner].format(vdd=vdd)
    if temp is not None:
        head = re.sub(r"-?\d+ C", f"{temp:g} C", head, count=1)
    lines = ["* run at " + head, f".param MC_MM_SWITCH={mismatch}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".include cells.spice", ".param hirange = 1", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


def write_table(path, names, rows):
    text = " ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)
    Path(path).write_text(text)


def test_table_by_column_name(tmp_path):
    write_table(tmp_path / "a.dat", ["v-sweep", "vout", "iout"], [(0, 0.02, 2e-3), (0.1, 0.12, -1.5e-3)])
    table = plot_data.read_table(tmp_path / "a.dat", ["iout", "vout"])
    assert table["vout"] == pytest.approx([0.02, 0.12])
    assert table["iout"] == pytest.approx([2e-3, -1.5e-3])


def test_table_faults_fail(tmp_path):
    with pytest.raises(MeasureError, match="loop_db reads nan"):
        plot_data.read_table(CASES / "loop_garbled.dat", ["frequency", "loop_db"])
    write_table(tmp_path / "a.dat", ["time", "ibias"], [(0, 1e-6), (1e-6, 2e-6)])
    with pytest.raises(MeasureError, match="no column supply_v"):
        plot_data.read_table(tmp_path / "a.dat", ["ibias", "supply_v"])
    (tmp_path / "short.dat").write_text("time ibias\n0 1\n1e-6\n")
    with pytest.raises(MeasureError, match="1 values under 2 names"):
        plot_data.read_table(tmp_path / "short.dat", ["time", "ibias"])
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError):
        plot_data.read_table(tmp_path / "empty.dat", ["time"])
    with pytest.raises(OSError):
        plot_data.read_table(tmp_path / "none.dat", ["time"])


def test_conditions_from_deck_head():
    conditions = plot_data.run_conditions((CASES / "run_head_ss_cold.sp").read_text(), CORNERS)
    assert conditions["corner"] == "ss_cold"
    assert conditions["vdd"] == 4.5
    assert conditions["temp"] == -40
    assert conditions["params"]["hirange"] == 0
    assert conditions["params"]["write_data"] == 1
    assert not conditions["mismatch"]


def test_deck_without_signoff_head_fails():
    with pytest.raises(MeasureError, match="cells.spice"):
        plot_data.run_conditions((CASES / "run_head_no_cells.sp").read_text(), CORNERS)
    with pytest.raises(MeasureError, match="run at"):
        plot_data.run_conditions("Output path transfer\n.include cells.spice\n", CORNERS)


def test_corner_named_by_process_temperature_and_passives():
    head = "* run at ss, 4.5 V, -40 C, res {res}, cap {cap}\n.include cells.spice\n"
    assert plot_data.run_conditions(head.format(res="high", cap="high"), CORNERS)["corner"] == "ss_cold"
    assert plot_data.run_conditions("* run at tt, 4.5 V, 27 C\n.include cells.spice\n", CORNERS)["corner"] == "tt"
    with pytest.raises(MeasureError, match="0 corners"):
        plot_data.run_conditions(head.format(res="low", cap="low"), CORNERS)


def test_corners_follow_includes(tmp_path):
    assert set(CORNERS) == {"tt", "ss_cold", "ff_hot"}
    (tmp_path / "own.toml").write_text('include = "signoff/mirror.toml"\n[[corner]]\nname = "ss_passive_low"\n'
                                       'process = "ss"\nvdd = 4.5\ntemp = -40\nres = "low"\ncap = "low"\n')
    assert set(plot_data.load_corners(tmp_path / "own.toml")) == {"tt", "ss_cold", "ff_hot", "ss_passive_low"}
    (tmp_path / "none.toml").write_text('name = "none"\n')
    with pytest.raises(MeasureError, match="no corner"):
        plot_data.load_corners(tmp_path / "none.toml")


def test_moved_temperature_keeps_the_corner(tmp_path):
    head = "* run at tt, 5 V, -40 C\n.include cells.spice\n"
    with pytest.raises(MeasureError, match="0 corners"):
        plot_data.run_conditions(head, CORNERS)
    conditions = plot_data.run_conditions(head, CORNERS, swept_temperature=True)
    assert conditions["corner"] == "tt"
    assert conditions["temp"] == -40
    with pytest.raises(MeasureError, match="0 corners"):
        plot_data.run_conditions("* run at ss, 4.5 V, 27 C, res low, cap low\n.include cells.spice\n", CORNERS,
                                 swept_temperature=True)


def test_pick_by_temperature(tmp_path):
    folders = [write_run(tmp_path / f"t{index}", temp=temp, hirange=1.0) for index, temp in enumerate((-40, 125))]
    runs = plot_data.read_runs(folders, plot_data.CONFIG, swept_temperature=True)
    assert plot_data.pick(runs, "tt", temp=125, hirange=1)[1] == folders[1]
    assert plot_data.pick(runs, "tt", hirange=1, temp=-40)[1] == folders[0]
    with pytest.raises(MeasureError, match="0 run folders"):
        plot_data.pick(runs, "tt", temp=27)
    with pytest.raises(MeasureError, match="0 corners"):
        plot_data.read_runs(folders, plot_data.CONFIG)


def test_pick_one_run(tmp_path):
    runs = plot_data.read_runs([write_run(tmp_path / "a", hirange=1.0, vdd=4.5), write_run(tmp_path / "b", hirange=0.0, vdd=4.5),
                                write_run(tmp_path / "c", hirange=0.0, vdd=5.5)], plot_data.CONFIG)
    assert plot_data.pick(runs, "tt", hirange=0, vdd=4.5)[1] == tmp_path / "b"
    assert plot_data.pick(runs, "tt", vdd=5.5, hirange=0)[1] == tmp_path / "c"
    with pytest.raises(MeasureError, match="0 run folders"):
        plot_data.pick(runs, "ss_cold", hirange=0)
    with pytest.raises(MeasureError, match="2 run folders"):
        plot_data.pick(runs, "tt", hirange=0)


def test_mismatch_run_or_missing_folder_fails(tmp_path):
    runs = plot_data.read_runs([write_run(tmp_path / "a", mismatch=1, hirange=1.0)], plot_data.CONFIG)
    with pytest.raises(MeasureError, match="mismatch"):
        plot_data.pick(runs, "tt", hirange=1)
    with pytest.raises(MeasureError, match="no run.sp"):
        plot_data.read_runs([tmp_path / "none"], plot_data.CONFIG)
    with pytest.raises(MeasureError):
        plot_data.read_runs([], plot_data.CONFIG)


def test_crossing_takes_the_last_in_its_direction():
    xs = [0, 1, 2, 3, 4]
    ys = [1, -1, 1, -3, 1]
    assert plot_data.interpolate_crossing(xs, ys, 0, falling=True) == pytest.approx(2.25)
    assert plot_data.interpolate_crossing(xs, ys, 0, falling=False) == pytest.approx(3.75)
    assert plot_data.interpolate_crossing(xs, [2, 3, 4, 5, 6], 0) is None


def test_interpolate_inside_only():
    assert plot_data.interpolate([0, 1, 3], [0, 10, 30], 2) == pytest.approx(20)
    with pytest.raises(MeasureError):
        plot_data.interpolate([0, 1, 3], [0, 10, 30], 3.5)
