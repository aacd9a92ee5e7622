"""Tests of the model's long records"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mirror, records  # noqa: E402


def test_rotation_tone_known_answer():
    print("checking the amplitude of a tone at f_clk / 12")
    slots = np.arange(12 * 100)
    transfers = 1 + 2e-4 * np.cos(2 * np.pi * slots / 12) + 1e-4 * np.cos(2 * np.pi * 2 * slots / 12 + 0.3)
    frequencies, amplitudes = records.slot_spectrum(transfers)
    tones = records.rotation_tones(frequencies, amplitudes, len(transfers))
    assert tones[0][0] == pytest.approx(250e3 / 12)
    assert tones[0][1] == pytest.approx(0.02)
    assert tones[1][1] == pytest.approx(0.01)
    assert tones[2][1] == pytest.approx(0, abs=1e-12)


def test_spectrum_needs_whole_rotations():
    print("checking that a record of part of a rotation fails")
    with pytest.raises(records.RecordError):
        records.slot_spectrum(np.ones(12 * 10 + 5))


def test_yield_and_worst_in_both_orders():
    print("checking the worst ripple of the two ranges in both orders")
    values = {"gain_high": np.array([0.1, 0.3]), "gain_low": np.array([0.5, 0.2]),
              "signed_high": np.array([0.1, -0.3]), "signed_low": np.array([-0.5, 0.2]),
              "ripple_high": np.array([0.06, 0.01]), "ripple_low": np.array([0.02, 0.04])}
    first = records.summarize(values)
    swapped = records.summarize(values | {"ripple_high": values["ripple_low"], "ripple_low": values["ripple_high"]})
    for summary in (first, swapped):
        assert summary["ripple"]["worst_pct"] == pytest.approx(0.06)
        assert summary["ripple"]["yield_pct"] == pytest.approx(50)
    assert first["gain_high"]["yield_pct"] == 50.0
    assert first["gain_high"]["worst_pct"] == 0.3
    assert first["gain_high"]["mean_pct"] == pytest.approx(0.2)
    assert first["gain_low"]["yield_pct"] == 50.0


def test_signed_spread_known_answer():
    print("checking the signed mean, sigma and |mean| + 3 sigma of the gain error")
    values = {"gain_high": np.abs([0.1, 0.3, -0.1]), "gain_low": np.abs([0.0, 0.0, 0.0]),
              "signed_high": np.array([0.1, 0.3, -0.1]), "signed_low": np.array([-0.2, -0.4, -0.3]),
              "ripple_high": np.array([0.01, 0.02, 0.03]), "ripple_low": np.array([0.01, 0.01, 0.01])}
    summary = records.summarize(values)
    assert summary["gain_high"]["signed_mean_pct"] == pytest.approx(0.1)
    assert summary["gain_high"]["signed_sigma_pct"] == pytest.approx(0.2)
    assert summary["gain_high"]["mean_3sigma_pct"] == pytest.approx(0.7)
    assert summary["gain_low"]["signed_mean_pct"] == pytest.approx(-0.3)
    assert summary["gain_low"]["mean_3sigma_pct"] == pytest.approx(0.3 + 0.3)
    assert summary["ripple_high"]["mean_3sigma_pct"] == pytest.approx(0.02 + 0.03)


def write_legs(folder, corners, sigmas):
    for corner in corners:
        for hirange in (1, 0):
            for sample, sigma in enumerate(sigmas, 1):
                run = folder / "spec" / "legs" / f"{corner}_hirange_{hirange}.0_sample_{sample}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"leg_dev_pct = 0.1\nsigma_pct = {sigma}\n")


def test_pooled_sigma_known_answer(tmp_path):
    print("checking the leg spread pooled over mismatch samples")
    write_legs(tmp_path, records.CORNERS, (0.1, 0.2))
    sigmas = records.load_sigmas(tmp_path)
    assert sigmas[("ss_cold", 0)] == pytest.approx(np.sqrt((0.01 + 0.04) / 2))


def test_missing_or_garbled_runs_fail(tmp_path):
    print("checking that a missing corner or a garbled log fails")
    write_legs(tmp_path / "short", ("tt", "ss_cold"), (0.1, 0.2))
    with pytest.raises(records.RecordError, match="ff_hot"):
        records.load_sigmas(tmp_path / "short")
    write_legs(tmp_path / "garbled", records.CORNERS, (0.1, 0.2))
    (tmp_path / "garbled" / "spec" / "legs" / "tt_hirange_1.0_sample_1" / "run.log").write_text("sigma_pct = nan?\n")
    with pytest.raises(records.RecordError, match="sigma_pct"):
        records.load_sigmas(tmp_path / "garbled")
    params = mirror.Parameters(corner="tt", hirange=1, temp_c=27.0, leg_full_scale_a=200e-6)
    (tmp_path / "params").mkdir()
    (tmp_path / "params" / "model_params.json").write_text(json.dumps(params.as_dict()))
    with pytest.raises(records.RecordError, match="ss_cold"):
        records.load_parameters(tmp_path / "params")
