#!/usr/bin/env python3
"""Output current against the OUT voltage"""

import sys

from plot_data import MeasureError, interpolate, interpolate_crossing, finish, pick, plot_main, read_table

RANGES = (1, 0)
SUPPLIES = (4.5, 5.5)
HEADROOM = 1.5
EDGE_DROP = 0.001


def sweep(folder):
    """OUT voltage, output current and transfer against ten times the set-resistor current, from out_sweep.dat."""
    table = read_table(folder / "out_sweep.dat", ["vout", "iout", "iset"])
    vout, iout, iset = table["vout"], table["iout"], table["iset"]
    if any(b <= a for a, b in zip(vout, vout[1:])):
        raise MeasureError(f"{folder}: the OUT voltage does not rise along the sweep")
    if iset[0] <= 0 or iout[0] <= 0:
        raise MeasureError(f"{folder}: the currents at OUT = {vout[0]:g} V are not positive, so the output path did not run")
    transfer = [out / (10 * rset) for out, rset in zip(iout, iset)]
    return vout, iout, transfer


def edge(vout, iout, drop=EDGE_DROP):
    """Highest OUT voltage before the output current falls by drop below its value at the first point."""
    return interpolate_crossing(vout, [current / iout[0] - 1 for current in iout], -drop)


def shift_pct(vout, transfer, top):
    """Largest change of the transfer from its value at the first point, over OUT up to top, in %."""
    inside = [value for volts, value in zip(vout, transfer) if volts <= top]
    inside.append(interpolate(vout, transfer, top))
    return max(abs(value / transfer[0] - 1) for value in inside) * 100


def collect(runs):
    curves = {}
    # read one sweep for each range and supply
    for hirange in RANGES:
        for vdd in SUPPLIES:
            _, folder = pick(runs, "tt", hirange=hirange, vdd=vdd)
            vout, iout, transfer = sweep(folder)
            curves[hirange, vdd] = {"vout": vout, "iout": iout, "transfer": transfer, "edge": edge(vout, iout),
                                    "shift": shift_pct(vout, transfer, vdd - HEADROOM)}
            print(f"plot_output: RANGE = {hirange}, VDD = {vdd} V, I(OUT) {iout[0] * 1e3:.4f} mA at {vout[0]:.2f} V, "
                  f"shift {curves[hirange, vdd]['shift']:.5f} % up to {vdd - HEADROOM:.1f} V")
    return curves


def plot(curves, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), dpi=90, sharex=True)
    colours = {4.5: "tab:blue", 5.5: "tab:red"}
    for column, hirange in enumerate(RANGES):
        scale, unit = (1e3, "mA") if hirange else (1e6, "uA")
        top, bottom = axes[0][column], axes[1][column]

        # draw the current above and its transfer change below
        for vdd in SUPPLIES:
            curve = curves[hirange, vdd]
            edge_text = f"falls 0.1 % at {curve['edge']:.2f} V" if curve["edge"] is not None else "no fall"
            top.plot(curve["vout"], [value * scale for value in curve["iout"]], color=colours[vdd],
                     label=f"VDD {vdd} V, {edge_text}")
            bottom.plot(curve["vout"], [(value / curve["transfer"][0] - 1) * 100 for value in curve["transfer"]],
                        color=colours[vdd], marker=".", markersize=3, label=f"VDD {vdd} V")
            for axis in (top, bottom):
                axis.axvline(vdd - HEADROOM, color=colours[vdd], linestyle=":", linewidth=0.8)
        top.set_title(f"RANGE = {hirange}, full scale, dotted at VDD - {HEADROOM} V", fontsize=9)
        top.set_ylabel(f"I(OUT) ({unit})")
        top.legend(fontsize=7, loc="lower left")
        bottom.set_ylim(-0.01, 0.01)
        bottom.axhline(0, color="black", linewidth=0.5)
        bottom.set_xlabel("V(OUT) (V)")
        bottom.set_ylabel("transfer change from 0 V (%)")
        bottom.legend(fontsize=7, loc="lower left")
    finish(figure, axes, title, path, "plot_output")


def main(argv):
    return plot_main(argv, __doc__, "run folders of the out_sweep bench", collect, plot, "plot_output")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
