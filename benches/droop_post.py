#!/usr/bin/env python3
"""Hold droop figures from the values that droop.sp prints"""

import math
import sys

from whole_post import MeasureError, default_log, need, print_figures

SLOT_S = 4e-6
# Droop is taken over a whole rotation, one slot more than a leg holds, so it errs high.
ROTATION_S = 12 * SLOT_S
# S_hold closes for one slot less its lead and lag, a few ns, which are left out.
WINDOW_S = SLOT_S


def figures(values):
    """Droop per rotation, fraction corrected per calibration and the error left in steady state."""
    leak = need(values, "leak_a")
    gain_up = need(values, "hold_gain_up_s")
    gain_down = need(values, "hold_gain_down_s")
    cap = need(values, "hold_cap_f")
    leg = need(values, "leg_a")
    if cap <= 0:
        raise MeasureError(f"the hold capacitance reads {cap:g} F")
    if leg <= 0:
        raise MeasureError(f"the leg current reads {leg:g} A, so the circuit did not run")
    gain = (gain_up + gain_down) / 2
    # An op that falls back to a transient op leaves a wrong current, which shows as two unequal steps.
    if abs(gain_up - gain_down) > 0.1 * abs(gain):
        raise MeasureError(f"the steps up and down of the hold voltage give {gain_up:g} and {gain_down:g} A/V")
    if gain >= 0:
        raise MeasureError(f"the leg current rises with the hold voltage ({gain:g} A/V), so the step missed the trim")

    droop_v = -leak * ROTATION_S / cap
    droop_pct = gain * droop_v / leg * 100
    tau = cap / -gain
    fraction = 1 - math.exp(-WINDOW_S / tau)
    return {"hold_gain_s": gain,
            "droop_uv": droop_v * 1e6,
            "droop_pct": droop_pct,
            "tau_us": tau * 1e6,
            "fraction": fraction,
            "error_pct": abs(droop_pct) * (1 - fraction) / fraction}


def main(argv):
    return print_figures(default_log(argv[1:]), figures, "droop_post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
