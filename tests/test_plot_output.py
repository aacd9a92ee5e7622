"""Tests of the output-current plot"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_output  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run, write_table  # noqa: E402

SLOPE = 1e-5
KNEE = 3.8
FALL = 0.01


def current(volts, full_scale):
    return full_scale * (1 + SLOPE * volts - FALL * max(0.0, volts - KNEE))


def write_sweep(folder, full_scale=2e-3, sign=1, top=4.3):
    points = [0.1 * step for step in range(round(top / 0.1) + 1)]
    rows = [(volts, volts + 0.02, sign * current(volts, full_scale), full_scale / 10) for volts in points]
    write_table(folder / "out_sweep.dat", ["v-sweep", "vout", "iout", "iset"], rows)


def sweep_runs(tmp_path, skip=None):
    folders = []
    for hirange in (1, 0):
        for vdd in (4.5, 5.5):
            if (hirange, vdd) == skip:
                continue
            folder = write_run(tmp_path / f"tt_hirange_{hirange}_vdd_{vdd}", vdd=vdd, hirange=float(hirange))
            write_sweep(folder, 2e-3 if hirange else 2e-4)
            folders.append(folder)
    return folders


def test_edge_and_shift_known_answer(tmp_path):
    write_sweep(tmp_path)
    vout, iout, transfer = plot_output.sweep(tmp_path)
    assert transfer[0] == pytest.approx(1.0)

    # edge where SLOPE v - FALL (v - KNEE) reaches -0.1 %, and the shift up to 3.0 V
    edge = (plot_output.EDGE_DROP + FALL * KNEE) / (FALL - SLOPE) + 0.02
    assert plot_output.edge(vout, iout) == pytest.approx(edge, abs=1e-6)
    assert plot_output.shift_pct(vout, transfer, 3.0) == pytest.approx(SLOPE * 3.0 * 100, rel=0.02)


def test_swapped_current_sign_fails(tmp_path):
    write_sweep(tmp_path, sign=-1)
    with pytest.raises(MeasureError, match="not positive"):
        plot_output.sweep(tmp_path)


def test_falling_sweep_order_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "out_sweep.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    with pytest.raises(MeasureError, match="does not rise"):
        plot_output.sweep(tmp_path)


def test_plot_written_and_missing_run_fails(tmp_path):
    out = tmp_path / "output.png"
    assert plot_output.main(["plot_output", *map(str, sweep_runs(tmp_path / "all")), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    folders = sweep_runs(tmp_path / "three", skip=(0, 5.5))
    assert plot_output.main(["plot_output", *map(str, folders), "--output", str(tmp_path / "three.png")]) == 1
    (folders[0] / "out_sweep.dat").unlink()
    assert plot_output.main(["plot_output", *map(str, folders), "--output", str(tmp_path / "none.png")]) == 1
