# Error and noise model of handoff-mirror

import math
from dataclasses import asdict, dataclass, field

import numpy as np

LEGS = 12
OUT_LEGS = 10
SLOT_S = 4e-6
BOLTZMANN = 1.380649e-23

# Slots of the sequencer's counters after a reset or a RANGE change
PRECHARGE_SLOTS = 12
FAST_SLOTS = 24


@dataclass
class Parameters:
    """Fitted parameters of one corner and range. Charges in C, times in s, currents in A."""
    corner: str
    hirange: int
    temp_c: float
    leg_full_scale_a: float
    mismatch_pct: list = field(default_factory=lambda: [0.0] * LEGS)
    sigma_pct: float = 0.0
    tau_fast_s: float = 0.4e-6
    tau_slow_s: float = 4e-6
    residual: float = 0.0
    reach_pct: float = 0.0
    hold_lead_s: float = 0.0
    hold_lag_s: float = 0.0
    gate_charge_in_c: float = 0.0
    gate_charge_out_c: float = 0.0
    split_in_s: float = 0.0
    split_out_s: float = 0.0
    hold_charge_c: float = 0.0
    leak_a: float = 0.0
    hold_gain_s: float = -1e-5
    hold_cap_fast_f: float = 4e-12
    hold_cap_slow_f: float = 40e-12
    cal_noise_fast_pct: float = 0.0
    cal_noise_slow_pct: float = 0.0
    drain_offset_v: float = 0.0
    drain_offset_sigma_v: float = 0.0
    drain_gain_per_v: float = 0.0
    drain_charge_in_f: float = 0.0
    drain_charge_out_f: float = 0.0
    charge_in_sigma_c: float = 0.0
    charge_out_sigma_c: float = 0.0
    hold_charge_sigma_c: float = 0.0
    leg_charge_in_c: list = field(default_factory=lambda: [0.0] * LEGS)
    leg_charge_out_c: list = field(default_factory=lambda: [0.0] * LEGS)
    leg_hold_charge_c: list = field(default_factory=lambda: [0.0] * LEGS)
    leg_margin_full_v: float = 0.0
    leg_margin_over_v: float = 0.0

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


# Rotation

def rotation_plan(slots, range_changes=()):
    """Legs and calibration mode of each slot. Slot 0 is the reset slot.

    The sequencer holds slot 0 (leg 0 IN, leg 1 CAL) in reset with PRE high. Slot n then has leg n mod 12 on IN
    and leg n + 1 on CAL. PRE is high in the first half of slots 1 to 12 and FAST through slot 23 and the first
    half of slot 24. A RANGE change seen at the edge of slot e reloads both counters there, so PRE covers
    slots e to e + 11 and FAST slots e to e + 22 and half of e + 23, one rotation each as after reset.
    """
    plan = []
    starts = [(edge, PRECHARGE_SLOTS, FAST_SLOTS - 1) for edge in (1, *range_changes)]
    for slot in range(slots):
        precharge, fast_full, fast_half = slot == 0, slot == 0, False
        for edge, precharge_count, fast_count in starts:
            if edge <= slot < edge + precharge_count:
                precharge = True
            if edge <= slot < edge + fast_count:
                fast_full = True
            elif slot == edge + fast_count:
                fast_half = True
        if slot == 0:
            window = "reset"
        elif precharge:
            window = "precharge"
        elif fast_full:
            window = "fast"
        elif fast_half:
            window = "fast_then_slow"
        else:
            window = "slow"
        plan.append({"in": slot % LEGS, "cal": (slot + 1) % LEGS, "window": window})
    return plan


# Leg mismatch

def untrimmed_errors(params):
    return np.asarray(params.mismatch_pct, dtype=float) / 100


def draw_mismatch(sigma_pct, generator):
    return list(generator.normal(0.0, sigma_pct, LEGS))


def draw_device_mismatch(params, sigma_pct, generator):
    """Parameters of one mismatch draw: leg currents, each leg's switching and hold charge, the drain offset."""
    values = params.as_dict() | {
        "mismatch_pct": draw_mismatch(sigma_pct, generator),
        "leg_charge_in_c": list(generator.normal(0.0, params.charge_in_sigma_c, LEGS)),
        "leg_charge_out_c": list(generator.normal(0.0, params.charge_out_sigma_c, LEGS)),
        "leg_hold_charge_c": list(generator.normal(0.0, params.hold_charge_sigma_c, LEGS)),
        "drain_offset_v": float(generator.normal(params.drain_offset_v, params.drain_offset_sigma_v)),
    }
    return Parameters.from_dict(values)


def correction_fraction(window_s, tau_s):
    return 1 - math.exp(-window_s / tau_s)


def calibrate(error, target, window_s, tau_s):
    """Error of a leg after a calibration window that settles toward target."""
    return target + (error - target) * (1 - correction_fraction(window_s, tau_s))


def calibration_windows(params, window):
    """Settling windows (duration, tau) of one calibration slot, and whether it starts from V_TREF."""
    lag, lead = params.hold_lag_s, params.hold_lead_s
    fast, slow = params.tau_fast_s, params.tau_slow_s
    if window == "reset":
        return [], True
    if window == "precharge":
        return [(SLOT_S / 2 - lead, fast)], True
    if window == "fast":
        return [(SLOT_S - lag - lead, fast)], False
    if window == "fast_then_slow":
        return [(SLOT_S / 2 - lag, fast), (SLOT_S / 2 - lead, slow)], False
    if window == "slow":
        return [(SLOT_S - lag - lead, slow)], False
    raise ValueError(f"unknown calibration window {window}")


def ends_slow(window):
    return window in ("slow", "fast_then_slow")


# Charge injection

def leg_current(params, fs_frac):
    if not 0 < fs_frac <= 1:
        raise ValueError(f"input {fs_frac} is outside 0 to 1 of full scale")
    return params.leg_full_scale_a * fs_frac


def slot_change_error(params, fs_frac, leg=None):
    """Transfer error of one slot change.

    The drain-switch charge is fixed, the overlap split follows the leg, and the drain offset between NOUT and
    NIN moves a charge of its own as the overlapping switches join the two nodes. Given the leg that enters IN,
    its own deviation of the switching charge is added.
    """
    current = leg_current(params, fs_frac)
    offset = params.drain_offset_v
    charge_in = params.gate_charge_in_c + current * params.split_in_s + params.drain_charge_in_f * offset
    charge_out = params.gate_charge_out_c + current * params.split_out_s + params.drain_charge_out_f * offset
    if leg is not None:
        charge_in += params.leg_charge_in_c[leg]
        charge_out += params.leg_charge_out_c[leg]
    return (charge_out / (OUT_LEGS * current) - charge_in / current) / SLOT_S


# Drain offset

def drain_error(params):
    """Relative error of the OUT legs against the IN leg from V(NOUT) - V(NIN), through the legs' output resistance.

    Every leg is calibrated at V(NCAL), so the CAL regulator's own offset cancels in the ratio to first order.
    """
    return params.drain_gain_per_v * params.drain_offset_v


def hold_step(params, fs_frac, slow):
    """Leg error of S_hold's charge on each held leg, through the leg's gain C / tau from hold voltage to current.

    The charge stays on the hold node until S_hold closes again, so every held leg carries it, on the
    capacitance of the present mode. Each leg adds its own deviation from the common charge.
    """
    tau = params.tau_slow_s if slow else params.tau_fast_s
    charge = params.hold_charge_c + np.asarray(params.leg_hold_charge_c, dtype=float)
    return -charge / tau / leg_current(params, fs_frac)


# Hold droop

def droop_rate(params, fs_frac, slow):
    """Relative drift of a held leg per second from the leakage at its hold node."""
    if slow:
        per_volt = params.hold_gain_s / params.hold_cap_slow_f
    else:
        per_volt = -1 / params.tau_fast_s
    return per_volt * -params.leak_a / leg_current(params, fs_frac)


def join_slow_capacitor(params, errors, drooped, calibrating):
    """Errors of the held legs after the slow-mode capacitor joins their hold nodes.

    Each leg's slow-mode capacitor kept the hold voltage of the leg's last calibration, so when it joins,
    only the share C_fast / C_slow of the droop since then stays. The leg under calibration is left to its loop.
    """
    keep = params.hold_cap_fast_f / params.hold_cap_slow_f
    held = np.arange(LEGS) != calibrating
    joined = np.where(held, drooped * keep, drooped)
    return errors - drooped + joined, joined


# Noise held per calibration (estimate from .noise, absent from transient)

def ktc_sigma(params, fs_frac, slow):
    cap = params.hold_cap_slow_f if slow else params.hold_cap_fast_f
    tau = params.tau_slow_s if slow else params.tau_fast_s
    volts = math.sqrt(BOLTZMANN * (params.temp_c + 273.15) / cap)
    return volts * cap / tau / leg_current(params, fs_frac)


def loop_noise_sigma(params, fs_frac, slow):
    """Held loop noise, taken as a fixed current, so it errs high below full scale."""
    percent = params.cal_noise_slow_pct if slow else params.cal_noise_fast_pct
    return percent / 100 / fs_frac


def held_noise_sigma(params, fs_frac, slow):
    return math.hypot(ktc_sigma(params, fs_frac, slow), loop_noise_sigma(params, fs_frac, slow))


# Slot-by-slot output

def simulate(params, fs_frac, rotations, generator=None, range_changes=()):
    """Transfer and output current of every slot, the reset slot first, and each calibration's held error.

    The output of a slot is the ten OUT legs over ten times the IN leg, which the V-I loop holds at the
    set-resistor current, plus the error of the slot change. Noise is drawn only when a generator is given.
    """
    slots = 1 + rotations * LEGS
    plan = rotation_plan(slots, range_changes)
    untrimmed = untrimmed_errors(params)
    target = params.residual * untrimmed
    leg_current(params, fs_frac)
    drain = drain_error(params)

    # start with every M_T off except the leg that reset precharges
    errors = untrimmed + params.reach_pct / 100 / fs_frac
    drooped = np.zeros(LEGS)
    released = np.zeros(LEGS, dtype=bool)
    transfers = np.empty(slots)
    held = np.empty(slots)
    for slot, step in enumerate(plan):
        slow_now = ends_slow(step["window"])
        drift = droop_rate(params, fs_frac, slow_now) * SLOT_S
        average = errors + drift / 2 + released * hold_step(params, fs_frac, slow_now)
        others = [leg for leg in range(LEGS) if leg not in (step["in"], step["cal"])]
        transfers[slot] = np.sum(1 + average[others]) / (OUT_LEGS * (1 + average[step["in"]])) * (1 + drain)
        if slot > 0:
            transfers[slot] += slot_change_error(params, fs_frac, step["in"])
        errors = errors + drift
        drooped = drooped + drift
        if step["window"] == "fast_then_slow":
            errors, drooped = join_slow_capacitor(params, errors, drooped, step["cal"])

        # calibrate the CAL leg
        leg = step["cal"]
        windows, from_reference = calibration_windows(params, step["window"])
        error = untrimmed[leg] if from_reference else errors[leg]
        for duration, tau in windows:
            error = calibrate(error, target[leg], duration, tau)
        if generator is not None:
            error += generator.normal(0.0, held_noise_sigma(params, fs_frac, slow_now))
        errors[leg] = error
        drooped[leg] = 0.0
        released[leg] = True
        held[slot] = error + hold_step(params, fs_frac, slow_now)[leg]
    output = transfers * OUT_LEGS * leg_current(params, fs_frac)
    return {"transfer": transfers, "output_a": output, "held": held, "plan": plan}


# Figures

def rotation_slots(rotation):
    """Slot indices of rotation 1, 2, ... as the whole bench counts them."""
    first = 1 + (rotation - 1) * LEGS
    return slice(first, first + LEGS)


def rotation_transfer(result, rotation):
    return float(np.mean(result["transfer"][rotation_slots(rotation)]))


def rotation_ripple_pct(result, rotation):
    """Peak-to-peak of the twelve slot averages of a rotation, as % of ten times the set-resistor current."""
    slots = result["transfer"][rotation_slots(rotation)]
    return float(np.ptp(slots)) * 100


def gain_error_pct(params, fs_frac, rotation=3):
    """Signed gain error over a rotation without noise, (transfer - 1) in %."""
    result = simulate(params, fs_frac, rotation)
    return (rotation_transfer(result, rotation) - 1) * 100


# Wake-up

# RST_N and EN pass two rising-edge flip-flops before the slot count moves.
SYNC_EDGES = 2


def wake_start_s(first_rise_s, period_s=SLOT_S):
    """Time from EN rising to the start of rotation 3, with the first rising clock edge first_rise_s after EN.

    The reset synchroniser takes two periods, then the precharge and fast rotations run their 24 slots.
    """
    if not 0 < first_rise_s <= period_s:
        raise ValueError(f"the first rising edge must come within one period of EN, not {first_rise_s} s")
    return first_rise_s + (SYNC_EDGES + FAST_SLOTS) * period_s


# Headroom at RANGE = 1

# The over-range reaches 120 % of full scale.
OVER_FS = 1.2


def leg_margin_v(params, fs_frac):
    """Leg source-drain voltage above its saturation voltage, on the line through full scale and 120 %."""
    slope = (params.leg_margin_over_v - params.leg_margin_full_v) / (OVER_FS - 1.0)
    return params.leg_margin_full_v + slope * (fs_frac - 1.0)


def headroom_loss_v(params, fs_frac=OVER_FS):
    """Leg margin lost between full scale and fs_frac."""
    return leg_margin_v(params, 1.0) - leg_margin_v(params, fs_frac)
