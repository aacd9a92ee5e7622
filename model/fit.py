# Model parameters from the block benches

import sys
from pathlib import Path

from model.mirror import LEGS, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import droop_post  # noqa: E402
from whole_post import MeasureError, need, need_all  # noqa: E402

# Edges of the handover bench: the leg that goes CAL to IN, the one that goes OUT to CAL, the one that goes IN to OUT
EDGES = {"e1": (1, 2, 0), "e2": (2, 0, 1)}


# Leg mismatch

def fit_mismatch(legs):
    deviations = need_all(legs, "leg_dev_pct", LEGS)
    sigma = need(legs, "sigma_pct")
    if sigma < 0:
        raise MeasureError(f"the leg spread reads {sigma:g} %")
    return {"mismatch_pct": list(deviations), "sigma_pct": sigma}


# Calibration loop

def fit_trim(fast, slow):
    """Time constants of both modes, the settled fraction of a leg's error and the reach."""
    taus = {}
    for mode, values in (("fast", fast), ("slow", slow)):
        first, second = need_all(values, "tau_us", 2)
        if min(first, second) <= 0:
            raise MeasureError(f"a {mode} time constant reads {min(first, second):g} us")
        taus[mode] = (first + second) / 2 * 1e-6
    offset = need(slow, "sigma6_pct")
    if offset <= 0:
        raise MeasureError(f"the trim bench's six-sigma offset reads {offset:g} %")
    residual = max(need_all(slow, "residual_pct", 2)) / offset
    reach = need(fast, "reach_pct")
    if reach <= 0:
        raise MeasureError(f"the trim reach reads {reach:g} %")
    return {"tau_fast_s": taus["fast"], "tau_slow_s": taus["slow"], "residual": residual, "reach_pct": reach}


# Charge at a slot change

def split_seconds(times, fractions, edge):
    """Charge per ampere of leg current that the overlap split moves into IN and OUT at one slot change.

    Each of the three moving legs is connected to both of its nodes from its closing to its opening switch
    and sends the fraction f to its new node. Against a clean step, IN gains f of its new leg and keeps
    1 - f of its old one, and OUT likewise.
    """
    to_in, to_cal, to_out = EDGES[edge]
    t = {name: times[f"{name}_{edge}"] for name in ("in_c", "in_o", "cal_c", "cal_o", "out_c", "out_o")}
    f_in = fractions[f"f_{edge}_leg{to_in}"]
    f_cal = fractions[f"f_{edge}_leg{to_cal}"]
    f_out = fractions[f"f_{edge}_leg{to_out}"]
    into_in = -(t["cal_o"] - t["out_c"]) + (1 - f_out) * (t["in_o"] - t["out_c"]) + f_in * (t["cal_o"] - t["in_c"])
    into_out = -(t["in_o"] - t["cal_c"]) + (1 - f_cal) * (t["out_o"] - t["cal_c"]) + f_out * (t["in_o"] - t["out_c"])
    return into_in, into_out


def fit_charge(handover):
    """Fixed drain-switch charge and split per ampere, each the mean of the bench's two slot changes."""
    names = [f"{node}_{kind}_{edge}" for edge in EDGES for node in ("in", "cal", "out") for kind in ("c", "o")]
    times = {name: need(handover, name) for name in names}
    fractions = {f"f_{edge}_leg{leg}": need(handover, f"f_{edge}_leg{leg}") for edge in EDGES for leg in range(3)}
    gate_in, gate_out, split_in, split_out = [], [], [], []
    for edge in EDGES:
        current = need(handover, f"before_in_{edge}")
        if current <= 0:
            raise MeasureError(f"the input leg carries {current:g} A before slot change {edge}")
        into_in, into_out = split_seconds(times, fractions, edge)
        split_in.append(into_in)
        split_out.append(into_out)
        gate_in.append(need(handover, f"dq_in_{edge}") - current * into_in)
        gate_out.append(need(handover, f"dq_out_{edge}") - current * into_out)
    lead = need(handover, "hold_lead_ns")
    lag = need(handover, "hold_lag_ns")
    if min(lead, lag) <= 0:
        raise MeasureError("the hold lead or lag is not positive")

    def mean(values):
        return sum(values) / len(values)

    return {"gate_charge_in_c": mean(gate_in), "gate_charge_out_c": mean(gate_out),
            "split_in_s": mean(split_in), "split_out_s": mean(split_out),
            "hold_lead_s": lead * 1e-9, "hold_lag_s": lag * 1e-9}


def fit_hold_charge(handover, hold_cap_fast):
    """Charge that S_hold leaves on the hold node as it opens, from the step of a fast-mode hold voltage."""
    return {"hold_charge_c": need(handover, "hold_step_v") * hold_cap_fast}


# Spread between legs, over mismatch samples

def pooled_sigma(groups):
    """Sigma pooled over groups of samples, each about its own mean."""
    squares, freedom = 0.0, 0
    for values in groups:
        if len(values) < 2:
            raise MeasureError(f"a group of {len(values)} samples gives no spread")
        mean = sum(values) / len(values)
        squares += sum((value - mean) ** 2 for value in values)
        freedom += len(values) - 1
    return (squares / freedom) ** 0.5


def fit_charge_spread(samples, hold_cap_fast):
    """Leg-to-leg spread of the slot-change charge into IN and OUT and of the hold switch's charge.

    Each mismatch sample of the handover bench gives one charge of each slot change and one hold step, and the
    two slot changes move different legs, so each is taken about its own mean over the samples.
    """
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} handover samples give no spread")
    spread = {}
    for node in ("in", "out"):
        groups = [[need(values, f"dq_{node}_{edge}") for values in samples] for edge in EDGES]
        spread[f"charge_{node}_sigma_c"] = pooled_sigma(groups)
    steps = [need(values, "hold_step_v") * hold_cap_fast for values in samples]
    spread["hold_charge_sigma_c"] = pooled_sigma([steps])
    return spread


# Drain offset between NOUT and NIN

def fit_drain_offset(plain, samples):
    """V(NOUT) - V(NIN) of nominal devices, and its sigma over the regulator bench's mismatch samples."""
    offsets = [need(values, "vout_in_mv") * 1e-3 for values in samples]
    if len(offsets) < 2:
        raise MeasureError(f"{len(offsets)} regulator samples give no spread")
    return {"drain_offset_v": need(plain, "vout_in_mv") * 1e-3, "drain_offset_sigma_v": pooled_sigma([offsets])}


def moved_volts(plain, moved, name):
    shift = (need(moved, name) - need(plain, name)) * 1e-3
    if abs(shift) < 1e-3:
        raise MeasureError(f"the moved reference shifted {name} by {shift * 1e3:g} mV, less than 1 mV")
    return shift


def fit_drain_gain(plain, moved):
    """Relative change of the OUT legs' current against the IN leg's per volt of V(NOUT) - V(NIN), at DC."""
    shift = moved_volts(plain, moved, "vout_in_mv")
    ratio = need(moved, "leg_ratio") / need(plain, "leg_ratio")
    return {"drain_gain_per_v": (ratio - 1) / shift}


def fit_drain_charge(plain, moved):
    """Charge per volt of V(NOUT) - V(NIN) that a slot change moves into IN and OUT, from two handover runs."""
    shift = moved_volts(plain, moved, "vout_in_mv")
    charges = {}
    for node in ("in", "out"):
        moves = [need(moved, f"dq_{node}_{edge}") - need(plain, f"dq_{node}_{edge}") for edge in EDGES]
        charges[f"drain_charge_{node}_f"] = sum(moves) / len(moves) / shift
    return charges


# Hold droop

def fit_droop(droop):
    """Hold-node leakage and the leg's gain from hold voltage to current, through the droop bench's own checks."""
    return {"leak_a": need(droop, "leak_a"), "hold_gain_s": droop_post.figures(droop)["hold_gain_s"],
            "hold_cap_slow_f": need(droop, "hold_cap_f"), "leg_full_scale_a": need(droop, "leg_a")}


# Noise (estimate from .noise)

def fit_noise(fast, slow):
    fast_pct = need(fast, "cal_noise_pct")
    slow_pct = need(slow, "cal_noise_pct")
    cap = need(slow, "chold")
    if min(fast_pct, slow_pct) < 0 or cap <= 0:
        raise MeasureError("a noise figure or the hold capacitance is negative")
    return {"cal_noise_fast_pct": fast_pct, "cal_noise_slow_pct": slow_pct, "hold_cap_fast_f": cap}


def fit(benches, corner, hirange, temp_c):
    """Parameters of one corner and range from the values of every block bench."""
    values = {"corner": corner, "hirange": int(hirange), "temp_c": float(temp_c)}
    values |= fit_mismatch(benches["legs"])
    values |= fit_trim(benches["trim_fast"], benches["trim_slow"])
    values |= fit_charge(benches["handover"])
    values |= fit_droop(benches["droop"])
    values |= fit_noise(benches["noise_fast"], benches["noise_slow"])
    values |= fit_hold_charge(benches["handover"], values["hold_cap_fast_f"])
    values |= fit_charge_spread(benches["handover_samples"], values["hold_cap_fast_f"])
    values |= fit_drain_offset(benches["drain"], benches["drain_samples"])
    values |= fit_drain_gain(benches["drain"], benches["drain_moved"])
    values |= fit_drain_charge(benches["handover"], benches["handover_moved"])
    return Parameters(**values)
