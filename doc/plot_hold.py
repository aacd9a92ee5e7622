#!/usr/bin/env python3
"""Hold-voltage convergence plot"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from whole_post import LEGS, ROTATIONS, MeasureError, need_all, read_values  # noqa: E402


def hold_voltages(text):
    """Hold voltage of each leg at the end of its calibration, as [rotation][leg]."""
    found = need_all(read_values(text), "hold_end", ROTATIONS * LEGS)
    return [found[rotation * LEGS:(rotation + 1) * LEGS] for rotation in range(ROTATIONS)]


def untrimmed(text):
    """Untrimmed deviation of each leg from the standard leg, in %."""
    return need_all(read_values(text), "leg_dev_pct", LEGS)


def plot(holds, deviations, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.bar(range(LEGS), deviations, color="tab:gray")
    left.axhline(0, color="black", linewidth=0.6)
    left.set_xlabel("leg")
    left.set_ylabel("untrimmed error (%)")
    left.set_title("untrimmed legs (legs bench)")
    for leg in range(LEGS):
        right.plot(range(1, ROTATIONS + 1), [holds[rotation][leg] for rotation in range(ROTATIONS)], marker="o", markersize=3)
    right.set_xticks(range(1, ROTATIONS + 1))
    right.set_xlabel("rotation")
    right.set_ylabel("hold voltage at end of calibration (V)")
    right.set_title("hold voltages (whole bench)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("whole_log", type=Path)
    parser.add_argument("legs_log", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv[1:])
    try:
        holds = hold_voltages(args.whole_log.read_text())
        deviations = untrimmed(args.legs_log.read_text())
    except (OSError, MeasureError) as error:
        print(f"plot_hold: {error}", file=sys.stderr)
        return 1
    print(f"plot_hold: writing {args.output}")
    plot(holds, deviations, args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
