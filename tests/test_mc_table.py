"""Tests of the mismatch-seed table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import mc_table  # noqa: E402


def write_runs(folder, transfers, ripples=None, offsets=None):
    for seed, transfer in enumerate(transfers, 1):
        run = folder / "spec" / "whole" / f"ss_cold_fs_frac_0.9_hirange_0.0_sample_{seed}"
        run.mkdir(parents=True)
        ripple = ripples[seed - 1] if ripples else 0.01
        offset = offsets[seed - 1] if offsets else 1.0
        (run / "post.log").write_text(f"transfer = {transfer}\nripple_pct = {ripple}\nvout_in_mv = {offset}\n"
                                      f"vcal_in_mv = -0.5\n")


def test_signed_spread_known_answer(tmp_path):
    print("checking |mean| + 3 sigma of the signed error over three seeds")
    write_runs(tmp_path, [1.001, 1.003, 0.999])
    lines, met = mc_table.summary("gain_low", [("A", mc_table.read_batch(tmp_path))])
    assert "mean +0.1000 %, sigma 0.2000 %, |mean| + 3 sigma 0.7000 %" in lines[-1]
    assert not met
    assert "| A | 2 | +0.3000 | 0.0100 | +1.00 | -0.50 |" in lines


def test_negative_mean_counts_by_its_size(tmp_path):
    print("checking that a negative mean counts as its magnitude, in both orders")
    write_runs(tmp_path / "a", [0.9990, 0.9991, 0.9989])
    write_runs(tmp_path / "b", [0.9989, 0.9991, 0.9990])
    for folder in ("a", "b"):
        lines, met = mc_table.summary("gain_high", [("A", mc_table.read_batch(tmp_path / folder))])
        assert "|mean| + 3 sigma 0.1300 %" in lines[-1]
        assert not met


def test_two_sets_pool_and_ripple_adds_noise(tmp_path):
    print("checking the pooled ripple over two sets with the noise estimate added")
    write_runs(tmp_path / "a", [1.0, 1.0], ripples=[0.01, 0.02])
    write_runs(tmp_path / "b", [1.0, 1.0], ripples=[0.01, 0.02])
    batches = [("A", mc_table.read_batch(tmp_path / "a")), ("B", mc_table.read_batch(tmp_path / "b"))]
    lines, met = mc_table.summary("ripple_low", batches, noise_pct=0.002)
    sigma = (4 * 0.005 ** 2 / 3) ** 0.5
    assert f"mean + 3 sigma {0.015 + 3 * sigma:.4f} %" in lines[-1]
    assert met == (0.015 + 3 * sigma + 0.002 <= 0.025)


def test_missing_or_garbled_runs_fail(tmp_path):
    print("checking that a missing figure, a garbled value or a lone seed fails")
    write_runs(tmp_path / "one", [1.0])
    with pytest.raises(mc_table.TableError):
        mc_table.read_batch(tmp_path / "one")
    write_runs(tmp_path / "bad", [1.0, 1.0])
    log = next((tmp_path / "bad").rglob("post.log"))
    log.write_text(log.read_text().replace("vout_in_mv = 1.0", "vout_in_mv = nan"))
    with pytest.raises(mc_table.TableError):
        mc_table.read_batch(tmp_path / "bad")
    assert mc_table.main(["mc_table", "gain_low", str(tmp_path / "bad")]) == 1
    assert mc_table.main(["mc_table", "gain_low", f"A={tmp_path / 'nothing'}"]) == 1
