"""Tests of the gain-error plot against the input level"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_gain_input  # noqa: E402
from plot_data import MeasureError  # noqa: E402
from test_plot_data import write_run  # noqa: E402


def write_whole(folder, hirange=1, level=0.9, transfer=1.0015, logged=None):
    """A whole-bench run folder whose averages in run.log give transfer, and post.log with the transfer it prints."""
    write_run(folder, hirange=float(hirange), fs_frac=level)
    iset = level * (20e-6 if hirange else 2e-6) * 10
    iout = 10 * iset * transfer
    lines = [f"iout_avg = {iout:.12e}", f"iset_avg = {iset:.12e}", "ivdd_avg = -1.0e-3", "ivddl_avg = -1.0e-8",
             "vdd_volts = 5.0", "vddl_volts = 1.8"]
    lines += [f"slot_avg = {iout:.12e}"] * 36
    lines += [f"iout_rotation = {iout:.12e}", f"iset_rotation = {iset:.12e}"] * 3
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text(f"transfer = {transfer if logged is None else logged:.6e}\n"
                                     f"gain_err_pct = {abs(transfer - 1) * 100:.6e}\n")
    return folder


def test_signed_gain_error_known_answer(tmp_path):
    print("checking +0.15 % and -0.2 % of reading")
    assert plot_gain_input.gain_run(write_whole(tmp_path / "high")) == pytest.approx(0.15, abs=1e-9)
    assert plot_gain_input.gain_run(write_whole(tmp_path / "low", transfer=0.998)) == pytest.approx(-0.2, abs=1e-9)


def test_log_apart_fails(tmp_path):
    print("checking a post.log that swaps the error's sign")
    with pytest.raises(MeasureError, match="post.log gives"):
        plot_gain_input.gain_run(write_whole(tmp_path, transfer=1.0015, logged=0.9985))


def test_missing_or_garbled_log_fails(tmp_path):
    print("checking a missing post.log, a missing average and a garbled one")
    folder = write_whole(tmp_path / "missing")
    (folder / "post.log").unlink()
    with pytest.raises(OSError):
        plot_gain_input.gain_run(folder)
    folder = write_whole(tmp_path / "short")
    (folder / "run.log").write_text("".join(line + "\n" for line in (folder / "run.log").read_text().splitlines()
                                            if not line.startswith("iset_avg")))
    with pytest.raises(MeasureError, match="iset_avg"):
        plot_gain_input.gain_run(folder)
    folder = write_whole(tmp_path / "garbled")
    (folder / "post.log").write_text("transfer = nan\n")
    with pytest.raises(MeasureError, match="not a number"):
        plot_gain_input.gain_run(folder)


def test_plot_written_and_missing_level_fails(tmp_path):
    print("checking the plot from twenty runs, then with one left out")
    folders = [write_whole(tmp_path / f"r{hirange}_{level}", hirange=hirange, level=level,
                           transfer=1 + (0.001 if hirange else -0.002) * (1 - level))
               for hirange in plot_gain_input.RANGES for level in plot_gain_input.LEVELS]
    out = tmp_path / "gain.png"
    assert plot_gain_input.main(["plot_gain_input", *map(str, folders), "--output", str(out)]) == 0
    assert 1000 < out.stat().st_size < 100 * 1024
    assert plot_gain_input.main(["plot_gain_input", *map(str, folders[:-1]), "--output", str(tmp_path / "short.png")]) == 1
