"""Tests of the hold droop figures"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import droop_post  # noqa: E402
from whole_post import MeasureError  # noqa: E402


def values(leak=50e-12, gain=-10e-6, cap=60e-12, leg=20e-6):
    return {"leak_a": [leak], "hold_gain_up_s": [gain], "hold_gain_down_s": [gain], "hold_cap_f": [cap],
            "leg_a": [leg]}


def test_known_answer():
    print("checking 50 pA on 60 pF at 10 uS and 20 uA")
    result = droop_post.figures(values())
    fraction = 1 - math.exp(-4 / 6)
    assert result["droop_uv"] == pytest.approx(-40, rel=1e-9)
    assert result["droop_pct"] == pytest.approx(0.002, rel=1e-9)
    assert result["tau_us"] == pytest.approx(6, rel=1e-9)
    assert result["fraction"] == pytest.approx(fraction, rel=1e-9)
    assert result["error_pct"] == pytest.approx(0.002 * (1 - fraction) / fraction, rel=1e-9)
    assert result["error_pct"] == pytest.approx(0.00211, abs=1e-5)


def test_error_scales_with_leakage_and_range():
    print("checking twice the leakage and half the leg current")
    base = droop_post.figures(values())["error_pct"]
    assert droop_post.figures(values(leak=100e-12))["error_pct"] == pytest.approx(2 * base, rel=1e-9)
    assert droop_post.figures(values(leg=10e-6))["error_pct"] == pytest.approx(2 * base, rel=1e-9)


def test_swapped_leakage_sign():
    print("checking a leakage into the hold node")
    result = droop_post.figures(values(leak=-50e-12))
    assert result["droop_uv"] == pytest.approx(40, rel=1e-9)
    assert result["droop_pct"] == pytest.approx(-0.002, rel=1e-9)
    assert result["error_pct"] == pytest.approx(droop_post.figures(values())["error_pct"], rel=1e-9)


def test_wrong_gain_sign_fails():
    print("checking a leg current that rises with the hold voltage")
    with pytest.raises(MeasureError):
        droop_post.figures(values(gain=10e-6))


def test_unequal_steps_fail_in_either_order():
    print("checking steps of the hold voltage that disagree")
    for up, down in ((-10e-6, -13e-6), (-13e-6, -10e-6)):
        broken = values() | {"hold_gain_up_s": [up], "hold_gain_down_s": [down]}
        with pytest.raises(MeasureError):
            droop_post.figures(broken)


def test_steps_average():
    print("checking the mean of two close steps")
    close = values() | {"hold_gain_up_s": [-9.8e-6], "hold_gain_down_s": [-10.2e-6]}
    assert droop_post.figures(close)["hold_gain_s"] == pytest.approx(-10e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["leak_a", "hold_gain_up_s", "hold_gain_down_s", "hold_cap_f", "leg_a"])
def test_missing_input_fails(name):
    print(f"checking a log without {name}")
    broken = values()
    del broken[name]
    with pytest.raises(MeasureError):
        droop_post.figures(broken)


def run_post(folder, gain_down):
    """Run droop_post.py on a log whose downward step reads gain_down."""
    log = folder / "run.log"
    log.write_text("leak_a = 5.0e-11\nhold_gain_up_s = -1.0e-05\n"
                   f"hold_gain_down_s = {gain_down}\nhold_cap_f = 6.0e-11\nleg_a = 2.0e-05\n")
    return subprocess.run([sys.executable, str(BENCHES / "droop_post.py"), str(log)], capture_output=True, text=True)


def test_garbled_log_fails(tmp_path):
    print("checking a log with a failed step")
    run = run_post(tmp_path, "nan")
    assert run.returncode != 0
    assert "error_pct" not in run.stdout


def test_log_known_answer(tmp_path):
    print("checking droop_post.py on a log")
    run = run_post(tmp_path, "-1.0e-05")
    assert run.returncode == 0
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["droop_pct"]) == pytest.approx(0.002, rel=1e-6)
