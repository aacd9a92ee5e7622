#!/usr/bin/env python3
"""Power-down figures from the averages that powerdown.sp prints"""

import sys

from whole_post import default_log, delivered_current, need, print_figures

WINDOWS = ("low", "high")


def figures(values):
    """Supply current of VDD and VDDL together and OUT's leakage, worst of the two output voltages."""
    result = {}
    for window in WINDOWS:
        vdd = delivered_current(values, "vdd", window)
        vddl = delivered_current(values, "vddl", window)
        result[f"iq_vdd_{window}_ua"] = vdd * 1e6
        result[f"iq_vddl_{window}_ua"] = vddl * 1e6
        result[f"iq_{window}_ua"] = (vdd + vddl) * 1e6

        # current out of the OUT pin into the bench, positive where the IP sources it
        result[f"leak_{window}_na"] = need(values, f"iout_{window}") * 1e9
    result["iq_ua"] = max(result[f"iq_{window}_ua"] for window in WINDOWS)
    result["out_leak_na"] = max(abs(result[f"leak_{window}_na"]) for window in WINDOWS)
    return result


def main(argv):
    return print_figures(default_log(argv[1:]), figures, "powerdown_post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
