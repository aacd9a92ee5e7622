#!/usr/bin/env python3
"""Output alarm and drain voltage against time with an open load"""

import sys

from plot_data import MeasureError, finish, need, pick, plot_main, read_table, read_values

CORNER = "tt"
RANGES = (1, 0)
LEVELS = (0.05, 1.0)
COLUMNS = ["time", "v(out)", "v(nout)", "v(nin)", "v(alm)"]
OPEN_US = 1.0
RETURN_US = 24.0
TRIP_BELOW_VDD = 1.0
RISE_TOLERANCE_US = 0.05


def first_crossing(xs, ys, level, after=None, rising=True):
    """x where ys first crosses level in the given direction after x = after, interpolated linearly; None if never."""
    for i in range(1, len(xs)):
        if after is not None and xs[i] <= after:
            continue
        before, now = ys[i - 1] - level, ys[i] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return xs[i - 1] + (xs[i] - xs[i - 1]) * before / (before - now)
    return None


def alarm_run(folder, vdd, vddl):
    """Waveforms of one open-load run in us, V and mV, and the times at which ALM and OUT cross their levels."""
    table = read_table(folder / "alarm.dat", COLUMNS)
    time = [t * 1e6 for t in table["time"]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{folder}: time does not rise along alarm.dat")
    if time[0] > OPEN_US or time[-1] <= RETURN_US:
        raise MeasureError(f"{folder}: alarm.dat runs from {time[0]:g} to {time[-1]:g} us, "
                           f"not over the open load from {OPEN_US:g} to {RETURN_US:g} us")
    drain_mv = [(nout - nin) * 1e3 for nout, nin in zip(table["v(nout)"], table["v(nin)"])]
    alm, out = table["v(alm)"], table["v(out)"]

    # take the crossings from the data, then hold ALM's rise against the bench's own measure
    alm_rise = first_crossing(time, alm, vddl / 2, after=OPEN_US)
    if alm_rise is None or alm_rise > RETURN_US:
        raise MeasureError(f"{folder}: ALM never rises while the load is open")
    logged_rise = need(read_values((folder / "run.log").read_text()), "alm_rise") * 1e6
    if abs(alm_rise - logged_rise) > RISE_TOLERANCE_US:
        raise MeasureError(f"{folder}: ALM rises at {alm_rise:.3f} us in alarm.dat, the log gives {logged_rise:.3f} us")
    alm_fall = first_crossing(time, alm, vddl / 2, after=RETURN_US, rising=False)
    out_pass = first_crossing(time, out, vdd - TRIP_BELOW_VDD, after=OPEN_US)

    opened = [value for t, value in zip(time, drain_mv) if OPEN_US <= t <= RETURN_US]
    returned = [value for t, value in zip(time, drain_mv) if t > RETURN_US]
    return {"time": time, "out": out, "alm": alm, "drain_mv": drain_mv, "alm_rise": alm_rise, "alm_fall": alm_fall,
            "out_pass": out_pass, "open_swing_mv": max(opened, key=abs),
            "return_swing_mv": max(returned, key=abs)}


def collect(runs):
    curves = {}
    for hirange in RANGES:
        for level in LEVELS:
            conditions, folder = pick(runs, CORNER, hirange=hirange, fs_frac=level, open=1)
            vdd, vddl = conditions["vdd"], conditions["params"].get("vddl")
            if vddl is None:
                raise MeasureError(f"{folder}: the deck sets no vddl")
            curve = alarm_run(folder, vdd, vddl) | {"vdd": vdd, "vddl": vddl}
            curves[hirange, level] = curve
            passing = f"stays below VDD - {TRIP_BELOW_VDD:g} V"
            if curve["out_pass"] is not None:
                passing = f"passes VDD - {TRIP_BELOW_VDD:g} V {curve['out_pass'] - OPEN_US:.2f} us after the opening"
            falling = f"{curve['alm_fall'] - RETURN_US:.2f} us" if curve["alm_fall"] is not None else "never"
            print(f"plot_alarm: RANGE = {hirange}, {level:.0%} of full scale, ALM rises "
                  f"{curve['alm_rise'] - OPEN_US:.2f} us after the load opens and falls {falling} after it returns, "
                  f"OUT {passing}, V(NOUT) - V(NIN) reaches {curve['open_swing_mv']:.1f} mV open and "
                  f"{curve['return_swing_mv']:.1f} mV after the return")
    return curves


def plot(curves, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 4.6), dpi=90, sharex=True)
    colours = dict(zip(LEVELS, ("tab:blue", "tab:red")))
    for column, hirange in enumerate(RANGES):
        top, bottom = axes[0][column], axes[1][column]
        alarm_axis = top.twinx()
        vdd = curves[hirange, LEVELS[0]]["vdd"]
        for level in LEVELS:
            curve = curves[hirange, level]
            colour = colours[level]

            # draw OUT with its pass of the trip level, ALM on its own axis, and the drain difference below
            passing = "never"
            if curve["out_pass"] is not None:
                passing = f"{curve['out_pass'] - OPEN_US:.2f} us"
            top.plot(curve["time"], curve["out"], color=colour, linewidth=1,
                     label=f"{level:.0%}: ALM {curve['alm_rise'] - OPEN_US:.2f} us, OUT (dot) {passing} after opening")
            if curve["out_pass"] is not None:
                top.plot(curve["out_pass"], vdd - TRIP_BELOW_VDD, marker="o", color=colour, markersize=4)
            alarm_axis.plot(curve["time"], curve["alm"], color=colour, linewidth=0.8, linestyle="--")
            bottom.plot(curve["time"], curve["drain_mv"], color=colour, linewidth=1,
                        label=f"{level:.0%}: {curve['open_swing_mv']:.0f} mV open, "
                              f"{curve['return_swing_mv']:.0f} mV on return")

        # mark the load's opening and return and OUT's trip level
        top.axhline(vdd - TRIP_BELOW_VDD, color="black", linestyle=":", linewidth=0.8)
        top.text(curves[hirange, LEVELS[0]]["time"][-1], vdd - TRIP_BELOW_VDD - 0.05, f"VDD - {TRIP_BELOW_VDD:g} V",
                 fontsize=7, ha="right", va="top")
        for axis in (top, bottom):
            for moment in (OPEN_US, RETURN_US):
                axis.axvline(moment, color="grey", linestyle=":", linewidth=0.8)
        top.text(OPEN_US, 0.97, " load opens", transform=top.get_xaxis_transform(), fontsize=7, va="top")
        top.text(RETURN_US, 0.97, " load returns", transform=top.get_xaxis_transform(), fontsize=7, va="top")

        scale = "2 mA" if hirange else "200 uA"
        top.set_title(f"RANGE = {hirange} ({scale} full scale)", fontsize=9)
        top.set_ylabel("V(OUT) (V), solid", fontsize=8)
        top.set_ylim(0, vdd + 0.6)
        top.legend(fontsize=6.5, loc="lower center", bbox_to_anchor=(0.5, 0.08))
        alarm_axis.set_ylabel("ALM (V), dashed", fontsize=8)
        alarm_axis.set_ylim(-0.1, 2.2 * curves[hirange, LEVELS[0]]["vddl"])
        alarm_axis.tick_params(labelsize=8)
        bottom.set_ylabel("V(NOUT) - V(NIN) (mV)", fontsize=8)
        bottom.set_xlabel("time (us)", fontsize=8)
        bottom.legend(fontsize=7, loc="lower left")
    finish(figure, axes, title, path, "plot_alarm")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the alarm bench at tt, written with open = 1 and write_data = 1",
                     collect, plot, "plot_alarm")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
