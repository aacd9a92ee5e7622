#!/usr/bin/env python3
"""Power-down current and OUT leakage against temperature"""

import math
import sys

from plot_data import MeasureError, finish, need, pick, plot_main, read_values

import powerdown_post

CORNER = "tt"
RANGES = (1, 0)
TEMPERATURES = (-40, 27, 85, 125)
WINDOWS = {"low": "OUT at 0 V", "high": "OUT at VDD - 1.5 V"}
IQ_BUDGET_UA = 1.0
LEAK_BUDGET_NA = 100.0
AGREEMENT = 1e-4


def powerdown_run(folder):
    """Supply current and OUT leakage of one run from the averages in run.log, checked against post.log's iq_ua."""
    result = powerdown_post.figures(read_values((folder / "run.log").read_text()))
    logged = need(read_values((folder / "post.log").read_text()), "iq_ua")
    if not math.isclose(result["iq_ua"], logged, rel_tol=AGREEMENT):
        raise MeasureError(f"{folder}: the averages give {result['iq_ua']:.6g} uA, post.log gives {logged:.6g} uA")

    # refuse what a log scale cannot draw, which is also a supply read with the wrong sign
    for window in WINDOWS:
        if result[f"iq_{window}_ua"] <= 0:
            raise MeasureError(f"{folder}: the supply current with {WINDOWS[window]} reads "
                               f"{result[f'iq_{window}_ua']:.4g} uA, not above zero")
        if result[f"leak_{window}_na"] == 0:
            raise MeasureError(f"{folder}: the OUT leakage with {WINDOWS[window]} reads exactly zero")
    return result


def collect(runs):
    points = {}
    for hirange in RANGES:
        for temp in TEMPERATURES:
            conditions, folder = pick(runs, CORNER, hirange=hirange, temp=temp)
            points[hirange, temp] = powerdown_run(folder) | {"vdd": conditions["vdd"]}
            point = points[hirange, temp]
            print(f"plot_powerdown: RANGE = {hirange}, {temp} C, supply {point['iq_ua']:.4g} uA, OUT leakage "
                  f"{point['leak_low_na']:.4g} nA at 0 V and {point['leak_high_na']:.4g} nA at VDD - 1.5 V")
    return points


def plot(points, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90)
    current_axis, leak_axis = axes
    colours = {1: "tab:blue", 0: "tab:red"}
    markers = {1: "o", 0: "s"}
    sizes = {1: 6, 0: 3.5}
    styles = {"low": "-", "high": "--"}
    for hirange in RANGES:
        colour = colours[hirange]

        # draw the supply current, the worse of the two OUT voltages
        currents = [points[hirange, temp]["iq_ua"] for temp in TEMPERATURES]
        current_axis.plot(TEMPERATURES, currents, color=colour, marker=markers[hirange], markersize=sizes[hirange],
                          label=f"RANGE = {hirange}, {currents[1]:.3g} uA at 27 C, {currents[-1]:.3g} uA at 125 C")

        # draw the leakage magnitude, filled where the IP sources and hollow where it sinks
        for window, style in styles.items():
            leaks = [points[hirange, temp][f"leak_{window}_na"] for temp in TEMPERATURES]
            leak_axis.plot(TEMPERATURES, [abs(value) for value in leaks], color=colour, linestyle=style, linewidth=1,
                           label=f"RANGE = {hirange}, {WINDOWS[window]}")
            for temp, value in zip(TEMPERATURES, leaks):
                leak_axis.plot(temp, abs(value), color=colour, marker=markers[hirange], markersize=sizes[hirange],
                               markerfacecolor=colour if value > 0 else "white")

    current_axis.axhline(IQ_BUDGET_UA, color="black", linestyle=":", linewidth=1)
    current_axis.text(-40, IQ_BUDGET_UA * 1.15, f"budget at 27 C, {IQ_BUDGET_UA:g} uA", fontsize=7)
    current_axis.set_yscale("log")
    current_axis.set_ylabel("VDD and VDDL current (uA)", fontsize=8)
    current_axis.set_title("supply current, worse of the two OUT voltages", fontsize=9)
    current_axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, 0.93))

    leak_axis.axhline(LEAK_BUDGET_NA, color="black", linestyle=":", linewidth=1)
    leak_axis.text(-40, LEAK_BUDGET_NA * 1.15, f"budget at 125 C, {LEAK_BUDGET_NA:g} nA", fontsize=7)
    leak_axis.set_yscale("log")
    leak_axis.set_ylabel("abs(OUT leakage) (nA)", fontsize=8)
    leak_axis.set_title("OUT leakage, filled sourced, hollow sunk", fontsize=9)
    leak_axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, 0.93))
    for axis in axes:
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.set_xticks(TEMPERATURES)
    finish(figure, [axes], title, path, "plot_powerdown")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the powerdown bench at tt, swept in temperature and range",
                     collect, plot, "plot_powerdown", swept_temperature=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
