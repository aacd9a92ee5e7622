# Datasheet plots of the model records

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from plot_data import save  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def gain_plot(records, path):
    """Gain error against input at both ranges and the three corners."""
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100, sharey=True)
    for axis, hirange, title in ((axes[0], 1, "RANGE = 1 (2 mA)"), (axes[1], 0, "RANGE = 0 (200 uA)")):
        for corner in CORNERS:
            rows = records["gain"][f"{corner}_{hirange}"]
            axis.semilogx([row[0] * 100 for row in rows], [row[2] for row in rows], STYLES[corner], label=corner)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("input (% of full scale)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain error (% of full scale)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle("Model, rotation 3 after reset, no noise", fontsize=9)
    figure.tight_layout()
    save(figure, path, "plots")
    plt.close(figure)


def spectrum_plot(records, path, corner="tt"):
    """Spectrum of the slot averages at full scale over 1,000 rotations with noise, both ranges."""
    figure, axis = plt.subplots(figsize=(7.5, 3.0), dpi=100)
    for hirange, style in ((1, "-"), (0, "--")):
        record = records["ripple"][f"{corner}_{hirange}"]
        frequencies = [value / 1e3 for value in record["frequencies"][1:]]
        line, = axis.semilogy(frequencies, record["amplitudes"][1:], style, linewidth=0.4,
                              label=f"RANGE = {hirange}")
        axis.semilogy([tone[0] / 1e3 for tone in record["tones"]], [tone[1] for tone in record["tones"]], "o",
                      markersize=5, markeredgecolor="black", color=line.get_color(), zorder=3)
    axis.set_xlabel("frequency (kHz); dots mark the rotation tones at multiples of 20.83 kHz", fontsize=8)
    axis.set_ylabel("amplitude (% of full scale)", fontsize=8)
    axis.set_title(f"Model at {corner}, full scale, slot averages with noise (estimate from .noise)", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path, "plots")
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots of the model records")
    parser.add_argument("records", help="JSON written by model/records.py")
    parser.add_argument("gain", help="PNG of gain error against input")
    parser.add_argument("spectrum", help="PNG of the ripple spectrum")
    words = parser.parse_args(argv[1:])
    try:
        records = json.loads(Path(words.records).read_text())
        gain_plot(records, words.gain)
        spectrum_plot(records, words.spectrum)
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {words.gain} and {words.spectrum}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
