"""Tests of the error and noise model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mirror  # noqa: E402

SLOT = mirror.SLOT_S


def quiet(**values):
    """Parameters with every mechanism off unless given."""
    base = dict(corner="tt", hirange=1, temp_c=27.0, leg_full_scale_a=200e-6, tau_fast_s=0.35e-6, tau_slow_s=3e-6,
                hold_gain_s=-13e-6, hold_cap_slow_f=39e-12, hold_cap_fast_f=4.3e-12)
    return mirror.Parameters(**(base | values))


def test_rotation_plan_after_reset():
    print("checking the legs and windows of each slot after reset")
    plan = mirror.rotation_plan(40)
    assert (plan[0]["in"], plan[0]["cal"], plan[0]["window"]) == (0, 1, "reset")
    assert (plan[1]["in"], plan[1]["cal"]) == (1, 2)
    assert (plan[11]["in"], plan[11]["cal"]) == (11, 0)
    assert [step["window"] for step in plan[1:13]] == ["precharge"] * 12
    assert [step["window"] for step in plan[13:24]] == ["fast"] * 11
    assert plan[24]["window"] == "fast_then_slow"
    assert plan[24]["cal"] == 1
    assert all(step["window"] == "slow" for step in plan[25:])


def test_rotation_plan_after_range_change():
    print("checking that a RANGE change restarts precharge and fast mode")
    plan = mirror.rotation_plan(120, range_changes=(60,))
    assert plan[59]["window"] == "slow"
    assert [step["window"] for step in plan[60:72]] == ["precharge"] * 12
    assert plan[72]["window"] == "fast"
    assert plan[82]["window"] == "fast"
    assert plan[83]["window"] == "fast_then_slow"
    assert plan[84]["window"] == "slow"


def test_mismatch_is_calibrated_out():
    print("checking that calibration removes leg mismatch down to the residual")
    mismatch = [0.3, -0.2, 0.1, 0.0, 0.25, -0.15, 0.05, -0.3, 0.2, -0.1, 0.15, -0.05]
    params = quiet(mismatch_pct=mismatch, residual=1e-3, reach_pct=3.0)
    result = mirror.simulate(params, 1.0, 3)
    assert mirror.rotation_ripple_pct(result, 1) > 0.3
    assert mirror.rotation_ripple_pct(result, 3) < 0.002
    assert abs(mirror.rotation_transfer(result, 3) - 1) < 1e-5
    assert result["output_a"][-1] == pytest.approx(result["transfer"][-1] * 10 * 200e-6)
    assert len(result["transfer"]) == 1 + 3 * 12


def test_slow_calibration_corrects_its_fraction():
    print("checking one slow calibration against 1 - exp(-t / tau)")
    fraction = mirror.correction_fraction(SLOT, 4e-6)
    assert fraction == pytest.approx(1 - math.exp(-1))
    assert mirror.calibrate(0.01, 0.0, SLOT, 4e-6) == pytest.approx(0.01 * math.exp(-1))
    assert mirror.calibrate(0.01, 0.002, SLOT, 4e-6) == pytest.approx(0.002 + 0.008 * math.exp(-1))


def test_output_charge_known_answer_and_sign():
    print("checking the transfer error of a fixed charge into OUT and into IN")
    out = quiet(gate_charge_out_c=1e-13)
    expected = 1e-13 / (10 * 180e-6) / SLOT * 100
    assert mirror.gain_error_pct(out, 0.9) == pytest.approx(expected, rel=1e-6)
    into_in = quiet(gate_charge_in_c=1e-14)
    assert mirror.gain_error_pct(into_in, 0.9) == pytest.approx(-1e-14 / 180e-6 / SLOT * 100, rel=1e-6)


def test_fixed_charge_grows_as_input_falls_and_split_does_not():
    print("checking how charge and split scale with the input")
    fixed = quiet(gate_charge_out_c=1e-13)
    assert mirror.gain_error_pct(fixed, 0.1) == pytest.approx(10 * mirror.gain_error_pct(fixed, 1.0), rel=1e-6)
    split = quiet(split_in_s=-1e-10)
    assert mirror.gain_error_pct(split, 0.1) == pytest.approx(mirror.gain_error_pct(split, 1.0), rel=1e-6)
    assert mirror.gain_error_pct(split, 1.0) == pytest.approx(1e-10 / SLOT * 100, rel=1e-6)


def test_droop_by_age_known_answer_and_sign():
    print("checking the droop of the OUT legs against the fresher IN leg")
    params = quiet(leak_a=40e-12)
    rate = -13e-6 * -40e-12 / 39e-12 / 200e-6
    assert mirror.droop_rate(params, 1.0, True) == pytest.approx(rate)
    steady = mirror.gain_error_pct(params, 1.0, rotation=40)
    assert steady == pytest.approx(rate * 5.5 * SLOT * 100, rel=0.02)
    assert steady > 0
    # leakage into the hold node lowers the older legs instead
    assert mirror.gain_error_pct(quiet(leak_a=-40e-12), 1.0, rotation=40) < 0


def test_hold_charge_common_to_every_leg_cancels():
    print("checking that a like hold step of every leg leaves the transfer alone")
    params = quiet(hold_charge_c=5e-15)
    assert mirror.hold_step(params, 1.0, True) == pytest.approx(-5e-15 / 3e-6 / 200e-6)
    assert abs(mirror.gain_error_pct(params, 1.0)) < 1e-12
    assert abs(mirror.gain_error_pct(params, 0.01)) < 1e-12


def test_noise_is_drawn_only_with_a_generator():
    print("checking the held noise, an estimate from .noise")
    params = quiet(cal_noise_slow_pct=0.002, cal_noise_fast_pct=0.004)
    assert mirror.held_noise_sigma(params, 1.0, True) == pytest.approx(2e-5, rel=0.01)
    assert mirror.loop_noise_sigma(params, 0.5, True) == pytest.approx(4e-5)
    ktc = math.sqrt(mirror.BOLTZMANN * 300.15 / 39e-12) * 39e-12 / 3e-6 / 200e-6
    assert mirror.ktc_sigma(params, 1.0, True) == pytest.approx(ktc)
    assert mirror.rotation_ripple_pct(mirror.simulate(params, 1.0, 20), 20) == 0
    noisy = mirror.simulate(params, 1.0, 20, generator=np.random.default_rng(1))
    assert 0.001 < mirror.rotation_ripple_pct(noisy, 20) < 0.05


def test_input_outside_range_fails():
    print("checking that an input of zero or above full scale fails")
    with pytest.raises(ValueError):
        mirror.gain_error_pct(quiet(), 0.0)
    with pytest.raises(ValueError):
        mirror.gain_error_pct(quiet(), 1.5)


def test_slow_capacitor_keeps_its_share_of_the_droop():
    print("checking the droop that stays when the slow-mode capacitor joins")
    params = quiet(hold_cap_fast_f=4e-12, hold_cap_slow_f=40e-12)
    errors = np.full(12, 0.5)
    drooped = np.linspace(0.0, 0.11, 12)
    joined_errors, joined = mirror.join_slow_capacitor(params, errors, drooped, calibrating=3)
    assert joined[11] == pytest.approx(0.011)
    assert joined_errors[11] == pytest.approx(0.5 - 0.11 + 0.011)
    assert joined_errors[3] == 0.5
    assert joined[3] == drooped[3]


def test_drain_offset_known_answer_and_sign():
    print("checking the gain error of an offset between NOUT and NIN, both signs")
    high = quiet(drain_gain_per_v=-0.02, drain_offset_v=0.01)
    assert mirror.gain_error_pct(high, 0.9) == pytest.approx(-0.02, rel=1e-6)
    low = quiet(drain_gain_per_v=-0.02, drain_offset_v=-0.005)
    assert mirror.gain_error_pct(low, 0.9) == pytest.approx(0.01, rel=1e-6)


def test_drain_offset_charge_at_each_slot_change():
    print("checking the charge that the drain offset moves into IN at each slot change")
    params = quiet(drain_charge_in_f=1e-12, drain_offset_v=0.01)
    expected = -1e-14 / 180e-6 / SLOT * 100
    assert mirror.gain_error_pct(params, 0.9) == pytest.approx(expected, rel=1e-6)
    flipped = quiet(drain_charge_in_f=1e-12, drain_offset_v=-0.01)
    assert mirror.gain_error_pct(flipped, 0.9) == pytest.approx(-expected, rel=1e-6)


def test_one_legs_charge_moves_its_own_slot():
    print("checking that one leg's switching charge moves only the slot where it enters IN")
    charges = [0.0] * 12
    charges[5] = 2e-14
    params = quiet(leg_charge_in_c=charges)
    result = mirror.simulate(params, 1.0, 3)
    slots = result["transfer"][mirror.rotation_slots(3)]
    step = 2e-14 / 200e-6 / SLOT
    # rotation slots start with leg 1 on IN, so leg 5 enters IN in the fifth
    assert slots[4] == pytest.approx(1 - step, rel=1e-9)
    assert np.delete(slots, 4) == pytest.approx(np.ones(11), rel=1e-9)
    assert mirror.rotation_ripple_pct(result, 3) == pytest.approx(step * 100, rel=1e-6)


def test_unequal_hold_charge_makes_ripple():
    print("checking that one leg's own hold charge shows in the slots where it is held")
    charges = [0.0] * 12
    charges[3] = 1e-15
    params = quiet(leg_hold_charge_c=charges)
    result = mirror.simulate(params, 1.0, 3)
    assert mirror.rotation_ripple_pct(result, 3) > 1e-4
    assert mirror.rotation_ripple_pct(mirror.simulate(quiet(), 1.0, 3), 3) < 1e-9


def test_device_draws_follow_their_sigmas():
    print("checking the spread of drawn charges and offsets against their sigmas")
    params = quiet(charge_in_sigma_c=1e-15, charge_out_sigma_c=4e-15, hold_charge_sigma_c=2e-17,
                   drain_offset_v=0.003, drain_offset_sigma_v=0.002)
    generator = np.random.default_rng(7)
    draws = [mirror.draw_device_mismatch(params, 0.2, generator) for _ in range(400)]
    assert np.std([draw.leg_charge_in_c for draw in draws]) == pytest.approx(1e-15, rel=0.05)
    assert np.std([draw.leg_charge_out_c for draw in draws]) == pytest.approx(4e-15, rel=0.05)
    assert np.std([draw.leg_hold_charge_c for draw in draws]) == pytest.approx(2e-17, rel=0.05)
    offsets = [draw.drain_offset_v for draw in draws]
    assert np.mean(offsets) == pytest.approx(0.003, abs=0.0003)
    assert np.std(offsets) == pytest.approx(0.002, rel=0.1)
    assert np.std([draw.mismatch_pct for draw in draws]) == pytest.approx(0.2, rel=0.05)
    still = mirror.draw_device_mismatch(quiet(), 0.0, generator)
    assert still.leg_charge_in_c == [0.0] * 12 and still.drain_offset_v == 0.0


def test_wake_start_known_answer():
    # EN at 1 us, first rising edge at 2 us: the precharge rotation starts at 10 us and rotation 3 at 106 us
    assert mirror.wake_start_s(1e-6) == pytest.approx(105e-6)
    assert mirror.wake_start_s(4e-6) == pytest.approx(108e-6)
    assert mirror.wake_start_s(1e-6, period_s=8e-6) == pytest.approx(209e-6)


def test_wake_start_refuses_a_late_first_edge():
    with pytest.raises(ValueError):
        mirror.wake_start_s(5e-6)
    with pytest.raises(ValueError):
        mirror.wake_start_s(0.0)


def test_leg_margin_known_answer():
    params = mirror.Parameters(corner="ff_hot", hirange=1, temp_c=125.0, leg_full_scale_a=200e-6,
                               leg_margin_full_v=0.153, leg_margin_over_v=0.130)
    assert mirror.leg_margin_v(params, 1.0) == pytest.approx(0.153)
    assert mirror.leg_margin_v(params, 1.2) == pytest.approx(0.130)
    assert mirror.leg_margin_v(params, 1.1) == pytest.approx(0.1415)
    assert mirror.headroom_loss_v(params) == pytest.approx(0.023)


def test_headroom_loss_sign_follows_the_margins():
    params = mirror.Parameters(corner="tt", hirange=1, temp_c=27.0, leg_full_scale_a=200e-6,
                               leg_margin_full_v=0.10, leg_margin_over_v=0.14)
    assert mirror.headroom_loss_v(params) == pytest.approx(-0.04)
    assert mirror.headroom_loss_v(params, 1.1) == pytest.approx(-0.02)
