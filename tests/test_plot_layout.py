"""Tests of the layout picture"""

import struct
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_layout  # noqa: E402


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leg_array")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 40000, 10000))
    top.shapes(layout.layer(66, 20)).insert(db.Box(5000, -2000, 9000, 12000))
    layout.write(str(path))


def test_picture_has_asked_size(tmp_path, capsys):
    small_gds(tmp_path / "cell.gds")
    plot_layout.render(tmp_path / "cell.gds", tmp_path / "cell.png", 300, 120)
    assert png_size(tmp_path / "cell.png") == (300, 120)
    assert "40.0 x 14.0 um" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_layout.render(tmp_path / "none.gds", tmp_path / "none.png", 300, 120)


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        plot_layout.render(tmp_path / "bad.gds", tmp_path / "bad.png", 300, 120)
