#!/usr/bin/env python3
"""Bias start-up against time as VDD ramps"""

import sys

from plot_data import MeasureError, need, pick, plot_main, read_table, read_values, save

CORNERS = ("tt", "ss_cold", "ff_hot")
RAMPS_US = (1, 1000)
FINAL_WINDOW = 5e-6
FINAL_TOLERANCE = 0.01
SHOWN_AFTER_RAMP = 10e-6


def startup_run(folder):
    """Time, bias current and supply of a start-up run, with its logged settling time and final current."""
    table = read_table(folder / "startup.dat", ["time", "ibias", "supply_v"])
    values = read_values((folder / "run.log").read_text())
    settle_us, ibias_ua = need(values, "settle_us"), need(values, "ibias_ua")
    time, current = table["time"], table["ibias"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{folder}: time runs backwards in startup.dat")

    # check the data against the logged final current
    window = [value for t, value in zip(time, current) if t >= time[-1] - FINAL_WINDOW]
    final_ua = sum(window) / len(window) * 1e6
    if ibias_ua <= 0 or abs(final_ua / ibias_ua - 1) > FINAL_TOLERANCE:
        raise MeasureError(f"{folder}: startup.dat ends at {final_ua:.3g} uA, the log gives {ibias_ua:.3g} uA")
    return table | {"settle_us": settle_us, "ibias_ua": ibias_ua}


def collect(runs):
    curves = {}
    for ramp in RAMPS_US:
        for corner in CORNERS:
            conditions, folder = pick(runs, corner, ramp_us=ramp)
            curves[ramp, corner] = startup_run(folder) | {"conditions": conditions}
            curve = curves[ramp, corner]
            print(f"plot_startup: {corner}, ramp {ramp} us, settles {curve['settle_us']:.2f} us after the ramp, "
                  f"{curve['ibias_ua']:.2f} uA")
    return curves


def plot(curves, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90)
    colours = dict(zip(CORNERS, ("tab:blue", "tab:purple", "tab:red")))
    top = 2.5 * max(curve["ibias_ua"] for curve in curves.values())
    for axis, ramp in zip(axes, RAMPS_US):
        supply_axis = axis.twinx()
        scale, unit = (1e6, "us") if ramp < 100 else (1e3, "ms")
        notes = []
        for corner in CORNERS:
            curve = curves[ramp, corner]
            conditions = curve["conditions"]
            time = [t * scale for t in curve["time"]]
            current = [value * 1e6 for value in curve["ibias"]]
            label = f"{corner} ({conditions['vdd']:g} V, {conditions['temp']:g} C), {curve['ibias_ua']:.2f} uA"
            axis.plot(time, current, color=colours[corner], linewidth=1, label=label)
            supply_axis.plot(time, curve["supply_v"], color=colours[corner], linewidth=0.8, linestyle="--")
            settling = f"{curve['settle_us']:.1f} us after the ramp" if curve["settle_us"] > 0 else "within the ramp"
            peak = f", peak {max(current):.0f} uA" if max(current) > top else ""
            notes.append(f"{corner}: settles {settling}{peak}")

        # show the ramp and its settling, not the whole 40 us tail
        end = (ramp * 1e-6 + SHOWN_AFTER_RAMP) * scale
        axis.set_xlim(0, min(end, max(time)))
        supply_axis.text(0.98, 0.97, "\n".join(notes), transform=axis.transAxes, ha="right", va="top", fontsize=7,
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
        axis.set_title(f"VDD ramp {ramp} us", fontsize=9)
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("bias current to vi_amp (uA)")
        supply_axis.set_ylabel("VDD (V), dashed")
        supply_axis.set_ylim(0, 8)
        axis.set_ylim(0, top)
        axis.grid(True, linewidth=0.3)
        for each in (axis, supply_axis):
            each.tick_params(labelsize=8)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=7.5, frameon=False)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path, "plot_startup")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the startup bench, written with write_data = 1", collect, plot, "plot_startup")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
