"""Tests of the whole-circuit figures"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import whole_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def healthy(iout=1.8e-3, iset=0.18e-3, slots=None, rotations=3):
    values = {"iout_avg": [iout], "iset_avg": [iset], "ivdd_avg": [-3.0e-3], "ivddl_avg": [-0.1e-3],
              "vdd_volts": [5.0], "vddl_volts": [1.8]}
    values["slot_avg"] = [(slots or {}).get((rotation, slot), iout)
                          for rotation in range(1, rotations + 1) for slot in range(12)]
    values["iout_rotation"] = [iout] * rotations
    values["iset_rotation"] = [iset] * rotations
    return values


def test_transfer_known_answer():
    result = whole_post.figures(healthy(iout=1.8036e-3, iset=0.18e-3))
    assert result["transfer"] == pytest.approx(1.002, abs=1e-9)
    assert result["gain_err_pct"] == pytest.approx(0.2, abs=1e-6)


def test_gain_error_is_unsigned_and_catches_a_factor_of_two():
    low = whole_post.figures(healthy(iout=1.7964e-3))
    assert low["gain_err_pct"] == pytest.approx(0.2, abs=1e-6)
    double = whole_post.figures(healthy(iout=3.6e-3))
    assert double["gain_err_pct"] == pytest.approx(100, abs=1e-6)


def test_ripple_takes_peak_to_peak_in_either_order():
    first = whole_post.figures(healthy(slots={(3, 2): 1.8009e-3, (3, 7): 1.7991e-3}))
    second = whole_post.figures(healthy(slots={(3, 2): 1.7991e-3, (3, 7): 1.8009e-3}))
    assert first["ripple_pct"] == pytest.approx(0.1, abs=1e-6)
    assert second["ripple_pct"] == pytest.approx(0.1, abs=1e-6)
    assert first["ripple_rot1_pct"] == pytest.approx(0, abs=1e-12)


def test_ripple_of_rotation_three_only():
    result = whole_post.figures(healthy(slots={(1, 0): 2.0e-3}))
    assert result["ripple_rot1_pct"] > 10
    assert result["ripple_pct"] == pytest.approx(0, abs=1e-12)


def test_supply_current_sign():
    # 3.1 mA delivered in all, 1.8 mA of it to the output
    assert whole_post.figures(healthy())["iq_ma"] == pytest.approx(1.3, abs=1e-9)
    turned = healthy() | {"ivdd_avg": [3.0e-3], "ivddl_avg": [0.1e-3], "vdd_volts": [-5.0], "vddl_volts": [-1.8]}
    assert whole_post.figures(turned)["iq_ma"] == pytest.approx(1.3, abs=1e-9)


def test_longer_run_keeps_rotation_3_as_the_ripple():
    print("checking a five-rotation run")
    result = whole_post.figures(healthy(slots={(3, 1): 1.8009e-3, (5, 4): 1.7982e-3}, rotations=5))
    assert result["ripple_pct"] == pytest.approx(0.05, abs=1e-6)
    assert result["ripple_rot5_pct"] == pytest.approx(0.1, abs=1e-6)
    assert result["ripple_rot4_pct"] == pytest.approx(0, abs=1e-12)


def test_transfer_of_each_rotation_after_a_range_change():
    print("checking a run whose set-resistor current falls tenfold after rotation 3")
    values = healthy(rotations=5)
    values["iset_rotation"][3:] = [0.018e-3, 0.018e-3]
    values["iout_rotation"][3:] = [0.1809e-3, 0.17982e-3]
    values["slot_avg"][48:60] = [0.18e-3] * 12
    values["slot_avg"][50] = 0.18009e-3
    result = whole_post.figures(values)
    assert result["transfer_rot3"] == pytest.approx(1.0, abs=1e-12)
    assert result["transfer_rot4"] == pytest.approx(1.005, abs=1e-9)
    assert result["transfer_rot5"] == pytest.approx(0.999, abs=1e-9)
    assert result["ripple_rot5_pct"] == pytest.approx(0.05, abs=1e-6)
    assert result["ripple_pct"] == pytest.approx(0, abs=1e-12)


def test_missing_or_dead_rotation_current_fails():
    print("checking rotation currents that are missing or zero")
    values = healthy()
    values["iset_rotation"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(values)
    values = healthy()
    values["iset_rotation"][1] = 0.0
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(values)


def test_short_or_broken_rotation_fails():
    print("checking runs of two rotations and of a partial rotation")
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(healthy(rotations=2))
    values = healthy(rotations=4)
    values["slot_avg"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(values)


def test_missing_value_fails():
    values = healthy()
    values["slot_avg"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(values)
    values = healthy()
    del values["iset_avg"]
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(values)


def test_garbled_and_failed_values_fail():
    values = whole_post.read_values("iout_avg = failed\niset_avg = 1.8e-04\n")
    with pytest.raises(whole_post.MeasureError):
        whole_post.need(values, "iout_avg")
    assert whole_post.main(["whole_post.py", str(CASES / "missing.log")]) == 1


def test_dead_circuit_fails():
    with pytest.raises(whole_post.MeasureError):
        whole_post.figures(healthy(iset=0.0))


def charged(charges=None, glitches=None, steps=None, left=None):
    values = healthy()
    values["slot_charge"] = list(charges or [-0.2e-12] * 12)
    values["slot_glitch"] = list(glitches or [20e-6] * 12)
    values["nout_nin_mv"] = [0.5]
    values["ncal_nin_mv"] = [-0.25]
    values["join_step_mv"] = list(steps or [-0.3] * 12)
    values["join_left_mv"] = list(left or [0.01] * 12)
    return values


def test_slot_charge_known_answer():
    charges = [-0.2e-12] * 12
    charges[3], charges[8] = -0.05e-12, -0.35e-12
    result = whole_post.whole_figures(charged(charges))
    assert result["charge_pc"] == pytest.approx(-0.2, abs=1e-9)
    assert result["charge_spread_pc"] == pytest.approx(0.3, abs=1e-9)
    assert result["glitch_ua"] == pytest.approx(20, abs=1e-9)
    assert whole_post.whole_figures(charged([0.2e-12] * 12))["charge_pc"] == pytest.approx(0.2, abs=1e-9)


def test_slot_charge_spread_and_glitch_in_either_order():
    charges = [-0.1e-12] * 12
    charges[0], charges[11] = 0.1e-12, -0.3e-12
    glitches = [10e-6] * 12
    glitches[2] = 45e-6
    first = whole_post.whole_figures(charged(charges, glitches))
    second = whole_post.whole_figures(charged(charges[::-1], glitches[::-1]))
    assert first["charge_spread_pc"] == pytest.approx(0.4, abs=1e-9)
    assert second["charge_spread_pc"] == pytest.approx(0.4, abs=1e-9)
    assert first["glitch_ua"] == pytest.approx(45, abs=1e-9)
    assert second["glitch_ua"] == pytest.approx(45, abs=1e-9)


def test_slot_charge_missing_or_garbled_fails():
    values = charged()
    values["slot_charge"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = charged()
    values["slot_glitch"][4] = float("nan")
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = charged()
    values["slot_glitch"][4] = -1e-6
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)


def test_join_step_known_answer():
    print("checking the mean and spread of the hold steps where the slow-mode capacitors join")
    steps = [-0.3] * 12
    steps[2], steps[9] = -0.228, -0.366
    left = [0.02] * 12
    left[5] = -0.04
    result = whole_post.whole_figures(charged(steps=steps, left=left))
    assert result["join_step_mean_mv"] == pytest.approx(-0.3 + 0.006 / 12, abs=1e-9)
    assert result["join_step_spread_mv"] == pytest.approx(0.138, abs=1e-9)
    assert result["join_left_mean_mv"] == pytest.approx(0.015, abs=1e-9)
    assert result["join_left_spread_mv"] == pytest.approx(0.06, abs=1e-9)
    rising = whole_post.whole_figures(charged(steps=[0.6] * 12))
    assert rising["join_step_mean_mv"] == pytest.approx(0.6, abs=1e-9)
    assert rising["join_step_spread_mv"] == pytest.approx(0, abs=1e-12)


def test_join_spread_in_either_order():
    print("checking the join spread with the largest step first and last")
    steps = [0.1 * leg for leg in range(12)]
    first = whole_post.whole_figures(charged(steps=steps))
    second = whole_post.whole_figures(charged(steps=steps[::-1]))
    assert first["join_step_spread_mv"] == pytest.approx(1.1, abs=1e-9)
    assert second["join_step_spread_mv"] == pytest.approx(1.1, abs=1e-9)


def test_join_missing_or_garbled_fails():
    print("checking a log with a join step missing or failed")
    values = charged()
    values["join_step_mv"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = charged()
    values["join_left_mv"][7] = float("nan")
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = charged()
    del values["join_left_mv"]
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)


def test_compliance_shift_known_answer():
    values = {"iout_rotation": [1.8e-3, 1.8018e-3, 1.7991e-3], "iset_rotation": [0.18e-3] * 3}
    result = whole_post.compliance_figures(values)
    assert result["shift_pct"] == pytest.approx(0.15, abs=1e-6)
    swapped = {"iout_rotation": [1.7991e-3, 1.8018e-3, 1.8e-3], "iset_rotation": [0.18e-3] * 3}
    assert whole_post.compliance_figures(swapped)["shift_pct"] == pytest.approx(0.15, abs=1e-6)
    values["iset_rotation"].pop()
    with pytest.raises(whole_post.MeasureError):
        whole_post.compliance_figures(values)


@pytest.mark.parametrize("deck", ["iq_forward.sp", "iq_reversed.sp"])
def test_supply_current_against_ngspice(deck, tmp_path):
    # 1 mA + 0.1 mA quiescent, 2 mA to OUT, 0.2 mA into the set-resistor return
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    done = subprocess.run([ngspice, "-b", str(CASES / deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stderr
    values = whole_post.read_values(done.stdout)
    values["slot_avg"] = values["iout_avg"] * 36
    values["iout_rotation"] = values["iout_avg"] * 3
    values["iset_rotation"] = values["iset_avg"] * 3
    result = whole_post.figures(values)
    assert values["iout_avg"][0] == pytest.approx(2.0e-3, rel=1e-3)
    assert result["iq_ma"] == pytest.approx(1.1 + 0.2, rel=1e-3)



def test_drain_differences_known_answer_and_sign():
    print("checking the drain-voltage differences of OUT and CAL against IN")
    values = charged()
    values["nout_nin_mv"] = [-110.0]
    values["ncal_nin_mv"] = [42.0]
    result = whole_post.whole_figures(values)
    assert result["vout_in_mv"] == pytest.approx(-110.0, abs=1e-12)
    assert result["vcal_in_mv"] == pytest.approx(42.0, abs=1e-12)


def test_drain_differences_from_a_log():
    print("reading the drain-voltage differences from ngspice's print lines")
    values = whole_post.read_values("nout_nin_mv = 2.6012e+00\nncal_nin_mv = -1.5000e-01\n")
    assert whole_post.drain_figures(values) == {"vout_in_mv": pytest.approx(2.6012), "vcal_in_mv": pytest.approx(-0.15)}


def test_drain_differences_missing_or_garbled_fail():
    print("checking drain-voltage differences that are missing, doubled or garbled")
    values = charged()
    del values["nout_nin_mv"]
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = charged()
    values["ncal_nin_mv"] = [0.1, 0.2]
    with pytest.raises(whole_post.MeasureError):
        whole_post.whole_figures(values)
    values = whole_post.read_values("nout_nin_mv = failed\nncal_nin_mv = 0.1\n")
    with pytest.raises(whole_post.MeasureError):
        whole_post.drain_figures(values)


def opened(rotations=5, slots=None, iout_rot5=1.8e-3):
    values = healthy(rotations=rotations, slots=slots)
    values["iout_rotation"][-1] = iout_rot5
    values["open_load_run"] = [1.0]
    return values


def test_recovery_known_answer():
    print("checking the gain error and ripple of rotation 5 after an open load")
    values = opened(slots={(5, 3): 1.8009e-3, (5, 9): 1.7991e-3}, iout_rot5=1.8036e-3)
    result = whole_post.recovery_figures(values, whole_post.figures(values))
    assert result["gain_err_rec_pct"] == pytest.approx(0.2, abs=1e-6)
    assert result["ripple_rec_pct"] == pytest.approx(0.1, abs=1e-6)


def test_recovery_is_unsigned_and_takes_ripple_in_either_order():
    print("checking a low rotation 5 and the slot order of its ripple")
    first = opened(slots={(5, 3): 1.8009e-3, (5, 9): 1.7991e-3}, iout_rot5=0.9e-3)
    second = opened(slots={(5, 3): 1.7991e-3, (5, 9): 1.8009e-3}, iout_rot5=0.9e-3)
    for values in (first, second):
        result = whole_post.recovery_figures(values, whole_post.figures(values))
        assert result["gain_err_rec_pct"] == pytest.approx(50, abs=1e-6)
        assert result["ripple_rec_pct"] == pytest.approx(0.1, abs=1e-6)


def test_recovery_reads_rotation_5_not_rotation_3():
    print("checking that a disturbed rotation 4 leaves the recovery figures alone")
    values = opened(slots={(4, 0): 2.4e-3})
    values["iout_rotation"][3] = 2.0e-3
    result = whole_post.whole_figures(values | {"slot_charge": [-0.2e-12] * 12, "slot_glitch": [20e-6] * 12,
                                                 "nout_nin_mv": [0.5], "ncal_nin_mv": [-0.25],
                                                 "join_step_mv": [-0.3] * 12, "join_left_mv": [0.01] * 12})
    assert result["gain_err_rec_pct"] == pytest.approx(0, abs=1e-12)
    assert result["ripple_rec_pct"] == pytest.approx(0, abs=1e-12)
    assert result["ripple_rot4_pct"] > 10


def test_recovery_absent_without_an_open_load():
    print("checking that a run without the open load has no recovery figures")
    values = healthy()
    assert whole_post.recovery_figures(values, whole_post.figures(values)) == {}
    values["open_load_run"] = [0.0]
    assert whole_post.recovery_figures(values, whole_post.figures(values)) == {}


def test_recovery_short_or_garbled_run_fails():
    print("checking an open-load run of three rotations and a garbled flag")
    values = opened(rotations=3)
    with pytest.raises(whole_post.MeasureError):
        whole_post.recovery_figures(values, whole_post.figures(values))
    values = whole_post.read_values("open_load_run = failed\n")
    with pytest.raises(whole_post.MeasureError):
        whole_post.recovery_figures(values, {})
