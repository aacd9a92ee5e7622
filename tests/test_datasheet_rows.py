"""Tests of the datasheet's row table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_rows  # noqa: E402

CEILING = {"name": "gain", "figure": "whole.gain_err_pct", "max": 0.2, "unit": "%"}
FLOOR = {"name": "margin", "figure": "out_loop.pm_deg", "min": 55, "unit": "deg"}
WINDOW = {"name": "transfer", "figure": "whole.transfer", "min": 0.99, "max": 1.01}


def test_ceiling_row_known_answer_in_either_order():
    print("checking a row with a maximum")
    found = [(0.05, "tt sample 1"), (0.12, "ff_hot sample 2"), (0.01, "ss_cold sample 1"), (0.03, "tt sample 2")]
    for order in (found, found[::-1]):
        figures = datasheet_rows.summary(CEILING, order)
        assert figures["worst"] == 0.12 and figures["where"] == "ff_hot sample 2"
        assert figures["best"] == 0.01
        assert figures["typical"] == pytest.approx(0.04)


def test_floor_row_takes_the_least_value_as_worst():
    print("checking a row with a minimum")
    found = [(81.0, "tt"), (64.0, "ff_hot"), (88.0, "ss_cold")]
    for order in (found, found[::-1]):
        figures = datasheet_rows.summary(FLOOR, order)
        assert (figures["worst"], figures["best"], figures["typical"]) == (64.0, 88.0, 81.0)


def test_window_row_takes_the_value_nearest_a_limit():
    print("checking a row with both limits")
    found = [(1.0006, "tt"), (0.9990, "ss_cold"), (1.0001, "ff_hot")]
    for order in (found, found[::-1]):
        figures = datasheet_rows.summary(WINDOW, order)
        assert figures["worst"] == 0.9990
        assert figures["best"] == 1.0001
    assert datasheet_rows.margin(WINDOW, 1.02) == pytest.approx(-0.01)


def test_table_lines_and_sources():
    text = datasheet_rows.table([CEILING, FLOOR], {"gain": [(0.1, "tt sample 1")]},
                                {"whole": "extracted array", "out_loop": "schematic"})
    lines = text.splitlines()
    assert "| gain |" in lines[2] and "| 0.1 |" in lines[2] and "extracted array" in lines[2]
    assert "not measured" in lines[3]
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.table([CEILING], {"gain": [(0.1, "tt")]}, {})


def test_values_file_missing_column_or_garbled_fails(tmp_path):
    print("checking broken values files")
    good = tmp_path / "values.csv"
    good.write_text("row,where,value,unit,netlist\ngain,tt sample 1,0.05,%,schematic\n")
    assert datasheet_rows.read_values(good) == {"gain": [(0.05, "tt sample 1")]}
    short = tmp_path / "short.csv"
    short.write_text("row,where,unit\ngain,tt,%\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain,tt,failed,%,schematic\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(garbled)
    assert datasheet_rows.main(["datasheet_rows.py", str(tmp_path / "none.csv"), str(tmp_path / "d.md"),
                                "--run", "x"]) == 1


def test_fill_needs_both_markers_once():
    document = f"# Datasheet\n{datasheet_rows.BEGIN}\nold\n{datasheet_rows.END}\nrest\n"
    filled = datasheet_rows.fill(document, "| new |", "a run")
    assert "old" not in filled and "| new |" in filled and filled.endswith("rest\n")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.fill("# no markers\n", "| new |", "a run")
