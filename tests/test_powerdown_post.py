"""Tests of the power-down figures"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import powerdown_post  # noqa: E402
import whole_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def averages(vdd=(-0.5e-6, -0.5e-6), vddl=(-0.2e-6, -0.2e-6), out=(50e-9, 15e-9)):
    values = {"vdd_volts": [5.0], "vddl_volts": [1.8]}
    for index, window in enumerate(("low", "high")):
        values[f"ivdd_{window}"] = [vdd[index]]
        values[f"ivddl_{window}"] = [vddl[index]]
        values[f"iout_{window}"] = [out[index]]
    return values


def test_known_answer_and_sign():
    print("checking 0.5 uA on VDD, 0.2 uA on VDDL and 50 nA out of OUT")
    result = powerdown_post.figures(averages())
    assert result["iq_ua"] == pytest.approx(0.7, abs=1e-9)
    assert result["iq_vdd_low_ua"] == pytest.approx(0.5, abs=1e-9)
    assert result["iq_vddl_high_ua"] == pytest.approx(0.2, abs=1e-9)
    assert result["out_leak_na"] == pytest.approx(50, abs=1e-9)
    assert result["leak_high_na"] == pytest.approx(15, abs=1e-9)


def test_a_source_written_the_other_way_still_delivers():
    print("checking supplies written from - to +")
    values = averages(vdd=(0.5e-6, 0.5e-6), vddl=(0.2e-6, 0.2e-6)) | {"vdd_volts": [-5.0], "vddl_volts": [-1.8]}
    assert powerdown_post.figures(values)["iq_ua"] == pytest.approx(0.7, abs=1e-9)


def test_worst_window_in_either_order():
    print("checking the worst supply current and leakage with either window the larger")
    first = powerdown_post.figures(averages(vdd=(-1.0e-6, -3.0e-6), out=(20e-9, -80e-9)))
    second = powerdown_post.figures(averages(vdd=(-3.0e-6, -1.0e-6), out=(-80e-9, 20e-9)))
    for result in (first, second):
        assert result["iq_ua"] == pytest.approx(3.2, abs=1e-9)
        assert result["out_leak_na"] == pytest.approx(80, abs=1e-9)


def test_missing_or_garbled_input_fails():
    print("checking a missing window, a failed measure and a missing log")
    values = averages()
    del values["iout_high"]
    with pytest.raises(whole_post.MeasureError):
        powerdown_post.figures(values)
    values = whole_post.read_values("ivdd_low = failed\n")
    with pytest.raises(whole_post.MeasureError):
        powerdown_post.figures(averages() | values)
    with pytest.raises(whole_post.MeasureError):
        powerdown_post.figures(averages() | {"vdd_volts": [0.0]})
    assert powerdown_post.main(["powerdown_post.py", str(CASES / "missing.log")]) == 1


def test_against_ngspice(tmp_path):
    print("checking the figures of a deck with known currents in ngspice")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    done = subprocess.run([ngspice, "-b", str(CASES / "powerdown_known.sp")], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stderr
    result = powerdown_post.figures(whole_post.read_values(done.stdout))
    assert result["iq_low_ua"] == pytest.approx(0.75, rel=1e-3)
    assert result["iq_ua"] == pytest.approx(0.75, rel=1e-3)
    assert result["leak_low_na"] == pytest.approx(50, rel=1e-3)
    assert result["leak_high_na"] == pytest.approx(15, rel=1e-3)
    assert result["out_leak_na"] == pytest.approx(50, rel=1e-3)
