#!/usr/bin/env python3
"""Gain error against the input level"""

import sys

from plot_data import MeasureError, finish, need, pick, plot_main, read_values

import whole_post

CORNER = "tt"
RANGES = (1, 0)
LEVELS = (0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0, 1.1, 1.2)
LIMITS_PCT = {1: 0.2, 0: 0.4}
ROW_LEVEL = 0.9
AGREEMENT = 2e-6


def gain_run(folder):
    """Signed gain error in % of reading, (transfer - 1) x 100, from the averages in run.log, with post.log's
    transfer held against it."""
    transfer = whole_post.figures(read_values((folder / "run.log").read_text()))["transfer"]
    logged = need(read_values((folder / "post.log").read_text()), "transfer")
    if abs(transfer - logged) > AGREEMENT:
        raise MeasureError(f"{folder}: the averages give a transfer of {transfer:.7f}, post.log gives {logged:.7f}")
    return (transfer - 1) * 100


def collect(runs):
    errors = {}
    for hirange in RANGES:
        for level in LEVELS:
            _, folder = pick(runs, CORNER, hirange=hirange, fs_frac=level)
            errors[hirange, level] = gain_run(folder)
            print(f"plot_gain_input: RANGE = {hirange}, {level * 100:g} % of full scale, "
                  f"gain error {errors[hirange, level]:+.4f} %")
    return errors


def plot(errors, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.8), dpi=90)
    percent = [level * 100 for level in LEVELS]
    for axis, hirange in zip(axes, RANGES):
        limit = LIMITS_PCT[hirange]
        values = [errors[hirange, level] for level in LEVELS]
        axis.plot(percent, values, color="tab:blue", marker="o", markersize=4,
                  label=f"{values[LEVELS.index(ROW_LEVEL)]:+.4f} % at 90 %, {values[-1]:+.4f} % at 120 %")

        # mark the row's limits, its input level and the over-range
        for sign in (1, -1):
            axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1)
        axis.text(1, limit, f" row limit +/-{limit:g} %, at 90 % and over-range", color="tab:red", fontsize=7,
                  va="bottom")
        axis.axvline(ROW_LEVEL * 100, color="grey", linestyle=":", linewidth=0.8)
        axis.axvspan(100, 120, color="grey", alpha=0.12, linewidth=0)
        axis.text(110, 0.97, "over-range", transform=axis.get_xaxis_transform(), fontsize=7, ha="center",
                  va="top", rotation=90)
        axis.axhline(0, color="black", linewidth=0.5)

        scale = "2 mA" if hirange else "200 uA"
        axis.set_title(f"RANGE = {hirange} ({scale} full scale)", fontsize=9)
        axis.set_xscale("log")
        axis.set_xticks([1, 2, 5, 10, 20, 50, 100], labels=["1", "2", "5", "10", "20", "50", "100"])
        axis.set_xlim(0.8, 130)
        axis.set_xlabel("input (% of full scale)", fontsize=8)
        axis.set_ylabel("gain error (% of reading)", fontsize=8)
        top = max(limit, *(abs(value) for value in values)) * 1.25
        axis.set_ylim(-top, top)
        axis.legend(fontsize=7, loc="lower right", bbox_to_anchor=(0.93, 0.12))
    finish(figure, [axes], title, path, "plot_gain_input")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the whole bench at tt, swept in fs_frac and range",
                     collect, plot, "plot_gain_input")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
