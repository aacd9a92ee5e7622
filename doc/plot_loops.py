#!/usr/bin/env python3
"""Loop gain and phase of a loop bench"""

import sys

from plot_data import MeasureError, interpolate, interpolate_crossing, need_all, pick, finish, plot_main, read_table, read_values

RANGES = (1, 0)
LEVELS = ("0.01", "0.1", "1.0", "1.2")
PM_TOLERANCE = 0.5


def phase_margin(frequency, gain_db, phase):
    """Crossover frequency and phase margin 180 + phase at the last fall of the gain through 0 dB."""
    crossover = interpolate_crossing(frequency, gain_db, 0.0, falling=True)
    if crossover is None:
        raise MeasureError("the loop gain never falls through 0 dB")
    return crossover, 180 + interpolate(frequency, phase, crossover)


def loop_run(folder):
    """Loop gain of each input level and its phase margin, checked against the pm_deg lines of the run's log."""
    printed = need_all(read_values((folder / "run.log").read_text()), "pm_deg", len(LEVELS))
    result = {}
    # compare each data file's margin with the printed one
    for level, logged in zip(LEVELS, printed):
        table = read_table(folder / f"loop_{level}.dat", ["frequency", "loop_db", "loop_ph"])
        crossover, margin = phase_margin(table["frequency"], table["loop_db"], table["loop_ph"])
        if abs(margin - logged) > PM_TOLERANCE:
            raise MeasureError(f"{folder}: the data of VIN = {level} V give {margin:.2f} deg, the log {logged:.2f} deg")
        result[level] = table | {"crossover": crossover, "margin": margin}
    return result


def hertz(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def collect(runs):
    loops = {}
    for hirange in RANGES:
        _, folder = pick(runs, "tt", hirange=hirange)
        loops[hirange] = loop_run(folder)
        margins = ", ".join(f"{loops[hirange][level]['margin']:.1f}" for level in LEVELS)
        print(f"plot_loops: RANGE = {hirange}, phase margins {margins} deg at VIN = {', '.join(LEVELS)} V")
    return loops


def plot(loops, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), dpi=90, sharex=True)
    colours = dict(zip(LEVELS, ("tab:green", "tab:orange", "tab:blue", "tab:red")))
    for column, hirange in enumerate(RANGES):
        gain, phase = axes[0][column], axes[1][column]

        # draw gain above and phase below for each VIN level
        for level in LEVELS:
            data = loops[hirange][level]
            label = f"VIN {level} V, PM {data['margin']:.1f} deg at {hertz(data['crossover'])}"
            gain.semilogx(data["frequency"], data["loop_db"], color=colours[level], linewidth=1, label=label)
            phase.semilogx(data["frequency"], data["loop_ph"], color=colours[level], linewidth=1)

            # mark the margin at the crossover
            crossing_phase = data["margin"] - 180
            gain.plot([data["crossover"]], [0], "o", color=colours[level], markersize=3)
            phase.plot([data["crossover"]] * 2, [-180, crossing_phase], color=colours[level], linewidth=2)
            phase.plot([data["crossover"]], [crossing_phase], "o", color=colours[level], markersize=3)
        gain.axhline(0, color="black", linewidth=0.5)
        phase.axhline(-180, color="black", linewidth=0.5)
        gain.set_title(f"RANGE = {hirange}", fontsize=9)
        gain.set_ylabel("loop gain (dB)")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        low = min(min(loops[hirange][level]["loop_ph"]) for level in LEVELS)
        phase.set_ylim(max(low, -360) - 10, 30)
        phase.set_yticks(range(-360, 31, 45))
        gain.legend(fontsize=7, loc="lower left")
    finish(figure, axes, title, path, "plot_loops")


def main(argv):
    return plot_main(argv, __doc__, "run folders of one loop bench, written with write_data = 1", collect, plot, "plot_loops")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
