#!/usr/bin/env python3
"""Power-down current and OUT leakage against temperature"""

import math
import sys

from plot_data import MeasureError, need, pick, plot_main, read_values, save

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

    # refuse what a log scale cannot draw
    for name in ("iq_low_ua", "iq_high_ua", "leak_low_na", "leak_high_na"):
        if result[name] == 0:
            raise MeasureError(f"{folder}: {name} reads exactly zero")
    return result


def collect(runs):
    points = {}
    for hirange in RANGES:
        for temp in TEMPERATURES:
            conditions, folder = pick(runs, CORNER, hirange=hirange, temp=temp)
            points[hirange, temp] = powerdown_run(folder) | {"vdd": conditions["vdd"]}
            point = points[hirange, temp]
            print(f"plot_powerdown: RANGE = {hirange}, {temp} C, supply {point['iq_low_ua']:.4g} uA with OUT at 0 V "
                  f"and {point['iq_high_ua']:.4g} uA at VDD - 1.5 V, OUT leakage {point['leak_low_na']:.4g} nA "
                  f"and {point['leak_high_na']:.4g} nA")
    return points


def plot(points, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90)
    colours = {1: "tab:blue", 0: "tab:red"}
    markers = {1: "o", 0: "s"}
    sizes = {1: 6, 0: 3.5}
    styles = {"low": "-", "high": "--"}
    panels = ((axes[0], "iq_{}_ua", IQ_BUDGET_UA, "uA", "budget at 27 C", "VDD and VDDL current (uA)",
               "supply current, filled delivered, hollow absorbed"),
              (axes[1], "leak_{}_na", LEAK_BUDGET_NA, "nA", "budget at 125 C", "abs(OUT leakage) (nA)",
               "OUT leakage, filled sourced, hollow sunk"))
    for axis, name, budget, unit, budget_text, label, heading in panels:

        # draw each magnitude, filled where it flows out of the IP's pin and hollow where it flows in
        for hirange in RANGES:
            for window, style in styles.items():
                values = [points[hirange, temp][name.format(window)] for temp in TEMPERATURES]
                axis.plot(TEMPERATURES, [abs(value) for value in values], color=colours[hirange], linestyle=style,
                          linewidth=1, label=f"RANGE = {hirange}, {WINDOWS[window]}")
                for temp, value in zip(TEMPERATURES, values):
                    axis.plot(temp, abs(value), color=colours[hirange], marker=markers[hirange],
                              markersize=sizes[hirange], markerfacecolor=colours[hirange] if value > 0 else "white")

        axis.axhline(budget, color="black", linestyle=":", linewidth=1)
        axis.text(TEMPERATURES[0], budget * 1.15, f"{budget_text}, {budget:g} {unit}", fontsize=7)
        axis.set_yscale("log")
        axis.set_ylabel(label, fontsize=8)
        axis.set_title(heading, fontsize=9)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.set_xticks(TEMPERATURES)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path, "plot_powerdown")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the powerdown bench at tt, swept in temperature and range",
                     collect, plot, "plot_powerdown", swept_temperature=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
