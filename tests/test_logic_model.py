"""Tests of the sequencer's leg-cycle model"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
from sequencer_model import LEGS, SequencerModel, gray_step_ok, one_hot  # noqa: E402


def run(model, slots):
    trace = []
    for _ in range(slots):
        model.rising()
        trace.append(dict(model.expected(), slot=model.slot, half=0))
        model.falling()
        trace.append(dict(model.expected(), slot=model.slot, half=1))
    return trace


def released():
    model = SequencerModel()
    model.release_reset()
    return model


def test_reset_holds_slot_zero_with_pre():
    model = SequencerModel()
    assert model.expected() == {"sel_in": 1, "sel_cal": 2, "pre": 1, "fast": 1, "alarm": 0}
    model.rising()
    assert model.slot == 0


def test_precharge_rotation_after_reset_is_one_rotation():
    trace = run(released(), 60)
    pre_slots = sorted({step["slot"] for step in trace if step["pre"] and step["slot"] > 0})
    assert pre_slots == list(range(1, LEGS + 1))
    assert all(step["half"] == 0 for step in trace if step["pre"] and step["slot"] > 0)


def test_fast_ends_at_the_falling_edge_of_slot_24():
    trace = run(released(), 60)
    last_fast = [step for step in trace if step["fast"]][-1]
    assert (last_fast["slot"], last_fast["half"]) == (2 * LEGS, 0)


def test_lines_follow_the_slot():
    trace = run(released(), 20)
    first_half = next(step for step in trace if step["slot"] == 5 and step["half"] == 0)
    second_half = next(step for step in trace if step["slot"] == 5 and step["half"] == 1)
    assert first_half["sel_in"] == 1 << 5
    assert first_half["sel_cal"] == (1 << 5) | (1 << 6)
    assert second_half["sel_cal"] == 1 << 6


def test_range_change_restarts_after_the_synchroniser():
    model = released()
    run(model, 40)
    first = model.slot + 3
    model.set_range(1)
    trace = run(model, 30)
    pre_slots = [step["slot"] for step in trace if step["pre"]]
    assert sorted(set(pre_slots)) == list(range(first, first + LEGS))


def test_gray_steps_and_one_hot():
    assert gray_step_ok((0, 0), (0, 1)) and gray_step_ok((1, 0), (0, 0))
    assert not gray_step_ok((0, 0), (1, 1)) and not gray_step_ok((0, 1), (0, 0))
    assert one_hot(1 << 11) and not one_hot(0) and not one_hot(0b101)


def test_alarm_masked_until_the_third_rotation():
    model = released()
    model.set_alarm(1)
    trace = run(model, 40)
    alarm_slots = sorted({step["slot"] for step in trace if step["alarm"]})
    assert alarm_slots[0] == 2 * LEGS + 1
    assert all(step["alarm"] for step in trace if step["slot"] > 2 * LEGS + 1)


def test_alarm_of_one_edge_does_not_pass():
    model = released()
    run(model, 30)
    model.set_alarm(1)
    model.rising()
    model.set_alarm(0)
    model.falling()
    assert model.expected()["alarm"] == 0
    model.rising()
    assert model.expected()["alarm"] == 0


def test_alarm_rises_on_the_second_edge_and_falls_on_the_first_low_one():
    model = released()
    run(model, 30)
    model.set_alarm(1)
    model.rising()
    assert model.expected()["alarm"] == 0
    model.falling()
    assert model.expected()["alarm"] == 1
    model.set_alarm(0)
    model.rising()
    assert model.expected()["alarm"] == 0


def test_range_change_masks_the_alarm_at_once():
    model = released()
    run(model, 30)
    model.set_alarm(1)
    run(model, 1)
    assert model.expected()["alarm"] == 1
    model.set_range(1)
    assert model.expected()["alarm"] == 0
    trace = run(model, 2 * LEGS + 4)
    alarm_steps = [index for index, step in enumerate(trace) if step["alarm"]]
    assert alarm_steps and alarm_steps[0] >= 2 * (2 * LEGS + 2)


def test_reset_clears_the_alarm():
    model = released()
    run(model, 30)
    model.set_alarm(1)
    run(model, 1)
    model.assert_reset()
    assert model.expected()["alarm"] == 0
