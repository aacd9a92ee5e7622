#!/usr/bin/env python3
"""Whole-circuit figures from the averages that whole.sp prints"""

import math
import os
import re
import sys
from pathlib import Path

LEGS = 12
ROTATIONS = 3
COMPLIANCE_ROTATIONS = (3, 4, 5)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def read_values(text):
    """Every 'name = number' line of an ngspice log, as a list of values in their order."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        values.setdefault(name, []).append(float(word) if re.fullmatch(NUMBER, word) else math.nan)
    return values


def need_all(values, name, count):
    found = values.get(name, [])
    if len(found) != count:
        raise MeasureError(f"the log has {len(found)} values for {name}, not {count}")
    if not all(math.isfinite(value) for value in found):
        raise MeasureError(f"a value of {name} in the log is not a number")
    return found


def need(values, name):
    return need_all(values, name, 1)[0]


def delivered_current(values, supply, window="avg"):
    """Current that a supply source delivers, positive, from its mean current i<supply>_<window> and its own
    voltage V(+) - V(-).

    ngspice counts a source's current from its + node through it to its - node, so a source that
    delivers reads negative when its voltage is positive and positive when the source is written the other way.
    """
    volts = need(values, f"{supply}_volts")
    if volts == 0:
        raise MeasureError(f"the supply {supply} reads 0 V")
    return -math.copysign(1.0, volts) * need(values, f"i{supply}_{window}")


def figures(values):
    """Transfer, gain error, ripple and supply current, in the units the specification uses."""
    iout = need(values, "iout_avg")
    iset = need(values, "iset_avg")
    if iset <= 0:
        raise MeasureError(f"the set-resistor current is {iset:g} A, so the circuit did not run")
    transfer = iout / (10 * iset)
    result = {"transfer": transfer, "gain_err_pct": abs(transfer - 1) * 100}

    # transfer and ripple of each rotation, against that rotation's own set-resistor current
    slots = values.get("slot_avg", [])
    rotations = len(slots) // LEGS
    if len(slots) % LEGS or rotations < ROTATIONS:
        raise MeasureError(f"the log has {len(slots)} slot averages, not {LEGS} for each of at least {ROTATIONS} rotations")
    need_all(values, "slot_avg", rotations * LEGS)
    outputs = need_all(values, "iout_rotation", rotations)
    inputs = need_all(values, "iset_rotation", rotations)
    for rotation in range(1, rotations + 1):
        rotation_set = inputs[rotation - 1]
        if rotation_set <= 0:
            raise MeasureError(f"the set-resistor current in rotation {rotation} is {rotation_set:g} A")
        rotation_slots = slots[(rotation - 1) * LEGS:rotation * LEGS]
        result[f"transfer_rot{rotation}"] = outputs[rotation - 1] / (10 * rotation_set)
        result[f"ripple_rot{rotation}_pct"] = (max(rotation_slots) - min(rotation_slots)) / (10 * rotation_set) * 100
    result["ripple_pct"] = result[f"ripple_rot{ROTATIONS}_pct"]

    # supply current less the delivered output
    delivered = sum(delivered_current(values, supply) for supply in ("vdd", "vddl"))
    result["iq_ma"] = (delivered - iout) * 1000
    return result


def charge_figures(values):
    """Net charge of the slot changes of rotation 3 into the load, its spread over the slots, and the largest glitch."""
    charges = need_all(values, "slot_charge", LEGS)
    glitches = need_all(values, "slot_glitch", LEGS)
    if min(glitches) < 0:
        raise MeasureError("a glitch reads below zero, so its window missed the slot change")
    return {"charge_pc": sum(charges) / LEGS * 1e12,
            "charge_spread_pc": (max(charges) - min(charges)) * 1e12,
            "glitch_ua": max(glitches) * 1e6}


def drain_figures(values):
    """Mean drain-voltage differences of OUT and CAL against IN over rotation 3, in mV."""
    return {"vout_in_mv": need(values, "nout_nin_mv"), "vcal_in_mv": need(values, "ncal_nin_mv")}


def join_figures(values):
    """Mean and spread over the legs of the hold-voltage step where the slow-mode capacitors join, and of the
    change that each leg's first slow calibration keeps from its last fast one."""
    result = {}
    for name in ("join_step", "join_left"):
        steps = need_all(values, f"{name}_mv", LEGS)
        result[f"{name}_mean_mv"] = sum(steps) / LEGS
        result[f"{name}_spread_mv"] = max(steps) - min(steps)
    return result


def recovery_figures(values, result):
    """Gain error and ripple over rotation 5, the second rotation after an open load that returns in rotation 4,
    with the arithmetic of rotation 3; nothing for a run without an open load."""
    if "open_load_run" not in values or need(values, "open_load_run") == 0:
        return {}
    if "transfer_rot5" not in result:
        raise MeasureError("an open-load run needs five rotations")
    return {"gain_err_rec_pct": abs(result["transfer_rot5"] - 1) * 100, "ripple_rec_pct": result["ripple_rot5_pct"]}


def whole_figures(values):
    result = figures(values)
    return result | charge_figures(values) | drain_figures(values) | join_figures(values) | recovery_figures(values, result)


def compliance_figures(values):
    """Gain-error shift over the rotations at 0 V, mid-range and the top of the output range."""
    outputs = need_all(values, "iout_rotation", len(COMPLIANCE_ROTATIONS))
    inputs = need_all(values, "iset_rotation", len(COMPLIANCE_ROTATIONS))
    transfers = []
    for rotation, iout, iset in zip(COMPLIANCE_ROTATIONS, outputs, inputs):
        if iset <= 0:
            raise MeasureError(f"the set-resistor current in rotation {rotation} is {iset:g} A")
        transfers.append(iout / (10 * iset))
    result = {f"transfer_r{rotation}": transfer for rotation, transfer in zip(COMPLIANCE_ROTATIONS, transfers)}
    result["shift_pct"] = (max(transfers) - min(transfers)) * 100
    return result


def default_log(words):
    """The log named on the command line, or run.log in signoff's run folder."""
    return Path(words[0]) if words else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"


def print_figures(log, measure, tool):
    """Print the figures that measure takes from the log's values; 1 on a missing or garbled input."""
    try:
        for name, value in measure(read_values(log.read_text())).items():
            print(f"{name} = {value:.6e}")
    except (OSError, MeasureError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    words = argv[1:]
    measure = compliance_figures if words[:1] == ["compliance"] else whole_figures
    words = words[1:] if words[:1] == ["compliance"] else words
    return print_figures(default_log(words), measure, "whole_post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
