"""Tests of the model bench's parameter fit and deck composition"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_run  # noqa: E402
from model import fit, mirror  # noqa: E402


def handover(dq_in=-1.4e-14, dq_out=-5e-14, split=0.5, step=1e-4, offset_mv=2.0):
    """Handover values of two slot changes with every overlap from 0 to 2 ns."""
    values = {"hold_lead_ns": [4.0], "hold_lag_ns": [4.2], "hold_step_v": [step], "vout_in_mv": [offset_mv]}
    for edge, start in (("e1", 200e-9), ("e2", 1200e-9)):
        for node in ("in", "cal", "out"):
            values[f"{node}_c_{edge}"] = [start]
            values[f"{node}_o_{edge}"] = [start + 2e-9]
        for leg in range(3):
            values[f"f_{edge}_leg{leg}"] = [split]
        values[f"before_in_{edge}"] = [200e-6]
        values[f"dq_in_{edge}"] = [dq_in]
        values[f"dq_out_{edge}"] = [dq_out]
    return values


def benches(**changes):
    values = {
        "legs": {"leg_dev_pct": [0.1 * leg for leg in range(12)], "sigma_pct": [0.12]},
        "handover": handover(),
        "trim_fast": {"tau_us": [0.3, 0.4], "residual_pct": [1e-4, 2e-4], "reach_pct": [3.0]},
        "trim_slow": {"tau_us": [3.0, 3.5], "residual_pct": [2.1e-4, 1.05e-4], "reach_pct": [3.0],
                      "sigma6_pct": [2.1]},
        "droop": {"leak_a": [40e-12], "hold_gain_up_s": [-13e-6], "hold_gain_down_s": [-13.2e-6],
                  "hold_cap_f": [39e-12], "leg_a": [200e-6]},
        "noise_fast": {"cal_noise_pct": [0.004], "chold": [4.3e-12]},
        "noise_slow": {"cal_noise_pct": [0.0018], "chold": [4.3e-12]},
        "handover_samples": [handover(dq_in=-1.4e-14 + delta, dq_out=-5e-14 - 2 * delta, step=1e-4 + delta * 1e10)
                             for delta in (-1e-15, 0.0, 1e-15)],
        "drain_samples": [{"vout_in_mv": [value]} for value in (1.0, 3.0, 5.0)],
        "drain": {"vout_in_mv": [3.0], "leg_ratio": [1.0001]},
        "drain_moved": {"vout_in_mv": [23.0], "leg_ratio": [1.0001 * (1 - 0.02 * 0.02)]},
        "handover_moved": handover(dq_in=-1.4e-14 + 1e-12 * 0.03, dq_out=-5e-14 - 0.5e-12 * 0.03, offset_mv=32.0),
    }
    values.update(changes)
    return values


def test_fit_known_answer():
    print("checking the fitted parameters of known bench values")
    params = fit.fit(benches(), "tt", 1, 27)
    assert params.tau_fast_s == pytest.approx(0.35e-6)
    assert params.tau_slow_s == pytest.approx(3.25e-6)
    assert params.residual == pytest.approx(2.1e-4 / 2.1)
    assert params.hold_gain_s == pytest.approx(-13.1e-6)
    assert params.leak_a == 40e-12
    assert params.hold_cap_fast_f == 4.3e-12
    assert params.hold_charge_c == pytest.approx(4.3e-16)
    assert params.hold_lead_s == pytest.approx(4e-9)
    assert params.mismatch_pct[11] == pytest.approx(1.1)
    assert params.charge_in_sigma_c == pytest.approx(1e-15)
    assert params.charge_out_sigma_c == pytest.approx(2e-15)
    assert params.hold_charge_sigma_c == pytest.approx(1e-5 * 4.3e-12)
    assert params.drain_offset_v == pytest.approx(3e-3)
    assert params.drain_offset_sigma_v == pytest.approx(2e-3)
    assert params.drain_gain_per_v == pytest.approx(-0.02, rel=1e-6)
    assert params.drain_charge_in_f == pytest.approx(1e-12)
    assert params.drain_charge_out_f == pytest.approx(-0.5e-12)


def test_drain_fit_in_both_directions():
    print("checking the drain gain and charge with the reference moved down instead of up")
    down = benches(drain_moved={"vout_in_mv": [-17.0], "leg_ratio": [1.0001 * (1 + 0.02 * 0.02)]},
                   handover_moved=handover(dq_in=-1.4e-14 - 1e-12 * 0.03, offset_mv=-28.0))
    params = fit.fit(down, "tt", 0, 27)
    assert params.drain_gain_per_v == pytest.approx(-0.02, rel=1e-6)
    assert params.drain_charge_in_f == pytest.approx(1e-12)


def test_drain_fit_needs_a_moved_reference():
    print("checking that a reference that did not move fails")
    still = benches(drain_moved={"vout_in_mv": [3.5], "leg_ratio": [1.0001]})
    with pytest.raises(fit.MeasureError):
        fit.fit(still, "tt", 0, 27)


def test_spread_needs_two_samples_and_every_value():
    print("checking that one sample, or a sample without a value, fails")
    with pytest.raises(fit.MeasureError):
        fit.fit(benches(drain_samples=[{"vout_in_mv": [1.0]}]), "tt", 0, 27)
    broken = handover()
    del broken["dq_out_e2"]
    with pytest.raises(fit.MeasureError):
        fit.fit(benches(handover_samples=[handover(), broken]), "tt", 0, 27)


def test_even_split_moves_no_charge():
    print("checking that an even split over equal overlaps leaves the measured charge to the switches")
    params = fit.fit(benches(), "tt", 1, 27)
    assert params.split_in_s == pytest.approx(0, abs=1e-20)
    assert params.split_out_s == pytest.approx(0, abs=1e-20)
    assert params.gate_charge_in_c == pytest.approx(-1.4e-14)
    assert params.gate_charge_out_c == pytest.approx(-5e-14)


def test_split_toward_the_new_node_adds_to_in():
    print("checking the sign of the split charge")
    params = fit.fit(benches(handover=handover(split=0.6)), "tt", 1, 27)
    # IN gains 0.6 of its new leg and keeps 0.4 of its old one over 2 ns, so 0 net; both sides shift alike
    assert params.split_in_s == pytest.approx(0, abs=1e-20)
    values = handover(split=0.5)
    values["f_e1_leg1"] = values["f_e2_leg2"] = [0.6]
    params = fit.fit(benches(handover=values), "tt", 1, 27)
    assert params.split_in_s == pytest.approx(0.1 * 2e-9)
    assert params.gate_charge_in_c == pytest.approx(-1.4e-14 - 200e-6 * 0.2e-9)


def test_swapped_charge_sign_is_caught():
    print("checking that charge into IN and into OUT move the gain error in opposite ways")
    quiet = {"legs": {"leg_dev_pct": [0.0] * 12, "sigma_pct": [0.0]},
             "droop": {"leak_a": [0.0], "hold_gain_up_s": [-13e-6], "hold_gain_down_s": [-13e-6],
                       "hold_cap_f": [39e-12], "leg_a": [200e-6]},
             "drain": {"vout_in_mv": [0.0], "leg_ratio": [1.0001]}}
    into_out = fit.fit(benches(handover=handover(dq_in=0, dq_out=1e-13), **quiet), "tt", 1, 27)
    into_in = fit.fit(benches(handover=handover(dq_in=1e-14, dq_out=0), **quiet), "tt", 1, 27)
    assert mirror.gain_error_pct(into_out, 0.9) == pytest.approx(1e-13 / (10 * 180e-6) / 4e-6 * 100, rel=1e-3)
    assert mirror.gain_error_pct(into_in, 0.9) == pytest.approx(-1e-14 / 180e-6 / 4e-6 * 100, rel=1e-3)


def test_residual_takes_the_larger_of_both_signs():
    print("checking the worst residual in both orders")
    first = benches(trim_slow={"tau_us": [3.0, 3.5], "residual_pct": [2.1e-4, 1.05e-4], "reach_pct": [3.0],
                               "sigma6_pct": [2.1]})
    second = benches(trim_slow={"tau_us": [3.5, 3.0], "residual_pct": [1.05e-4, 2.1e-4], "reach_pct": [3.0],
                                "sigma6_pct": [2.1]})
    assert fit.fit(first, "tt", 1, 27).residual == pytest.approx(1e-4)
    assert fit.fit(second, "tt", 1, 27).residual == pytest.approx(1e-4)


def test_residual_is_a_fraction_of_the_decks_own_offset():
    print("checking that the residual is divided by the six-sigma offset that the trim deck prints")
    low_range = benches(trim_slow={"tau_us": [3.0, 3.5], "residual_pct": [2.1e-4, 1.05e-4], "reach_pct": [3.0],
                                   "sigma6_pct": [4.2]})
    assert fit.fit(low_range, "tt", 0, 27).residual == pytest.approx(2.1e-4 / 4.2)
    values = benches()
    del values["trim_slow"]["sigma6_pct"]
    with pytest.raises(fit.MeasureError, match="sigma6_pct"):
        fit.fit(values, "tt", 1, 27)
    values = benches()
    values["trim_slow"]["sigma6_pct"] = [-2.1]
    with pytest.raises(fit.MeasureError, match="six-sigma"):
        fit.fit(values, "tt", 1, 27)


def test_missing_or_garbled_input_fails():
    print("checking that a missing or garbled bench value fails")
    values = benches()
    del values["droop"]["leak_a"]
    with pytest.raises(fit.MeasureError, match="leak_a"):
        fit.fit(values, "tt", 1, 27)
    with pytest.raises(fit.MeasureError, match="tau_us"):
        fit.fit(benches(trim_fast={"tau_us": [0.3], "residual_pct": [1e-4, 1e-4], "reach_pct": [3.0]}), "tt", 1, 27)
    with pytest.raises(fit.MeasureError, match="leg_dev_pct"):
        fit.fit(benches(legs={"leg_dev_pct": [0.1] * 11, "sigma_pct": [0.1]}), "tt", 1, 27)
    with pytest.raises(fit.MeasureError, match="not a number"):
        fit.fit(benches(noise_slow={"cal_noise_pct": [float("nan")], "chold": [4.3e-12]}), "tt", 1, 27)
    with pytest.raises(KeyError):
        values = benches()
        del values["handover"]
        fit.fit(values, "tt", 1, 27)


def test_unequal_hold_gain_steps_fail():
    print("checking that unequal steps of the hold voltage fail")
    droop = {"leak_a": [40e-12], "hold_gain_up_s": [-13e-6], "hold_gain_down_s": [-16e-6],
             "hold_cap_f": [39e-12], "leg_a": [200e-6]}
    with pytest.raises(fit.MeasureError, match="steps"):
        fit.fit(benches(droop=droop), "tt", 1, 27)


def test_deck_takes_the_given_parameters_in_place_of_its_own():
    print("checking the composed deck")
    template = "title line\n.param hirange = 1 slow = 0\n.param sigma6 = {0.042 - hirange * 0.021}\nr1 a 0 1k\n.end\n"
    deck = model_run.compose(template, "/h.spice", "/n.spice", {"hirange": 0, "slow": 1})
    lines = deck.splitlines()
    assert lines[:5] == ["title line", ".include /h.spice", ".include /n.spice", ".param hirange=0", ".param slow=1"]
    assert ".param sigma6={0.042 - hirange * 0.021}" in lines
    assert not any("hirange=1" in line or "slow=0" in line for line in lines)
    assert lines[-1] == ".end"


def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    print("checking the header copy of a mismatch sample, and a header without a seed")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 klu\n.temp 27\n")
    text = Path(model_run.mismatch_header(header, 103, tmp_path)).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=103 klu\n" in text
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    with pytest.raises(model_run.BenchError):
        model_run.mismatch_header(header, 103, tmp_path)


def test_added_lines_land_around_the_control_block():
    print("checking where the reference shift and the extra prints go, and a deck without a control block")
    deck = model_run.with_lines("title\nr1 a 0 1\n.control\nop\n.endc\n.end\n", "ivos a b 1n\n", "print x\n")
    assert deck.index("ivos a b") < deck.index(".control") < deck.index("print x") < deck.index(".endc")
    with pytest.raises(model_run.BenchError):
        model_run.with_lines("title\nr1 a 0 1\n.end\n", "", "")


LEG_NETLIST = """.subckt leg_array VDD VSS G NIN S0 S1
X0 nin gin0 d0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X7 s1 G d1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
X9 S0 G d0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
X11 d0 G s0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
.ends leg_array
"""


def test_leg_device_finds_the_leg_either_way_round():
    assert model_run.leg_device(LEG_NETLIST) == "x9"
    assert model_run.leg_device(LEG_NETLIST, drain="d1", source="s1") == "x7"


def test_leg_device_missing_fails():
    with pytest.raises(model_run.BenchError):
        model_run.leg_device(LEG_NETLIST, drain="d2", source="s2")
