#!/usr/bin/env python3
"""Mismatch seeds of make mc"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

LIMITS = {"gain_high": 0.2, "gain_low": 0.4, "ripple_high": 0.05, "ripple_low": 0.05}
FIGURES = ("transfer", "ripple_pct", "vout_in_mv", "vcal_in_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Exception):
    pass


def read_run(path):
    """The whole bench's figures that one run's post script printed."""
    text = Path(path).read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise TableError(f"{path} holds {len(found)} values of {name}, or one that is not a number")
        values[name] = float(found[0])
    return values


def read_batch(folder):
    """Figures of every sample under one batch folder of make mc, by seed."""
    runs = {}
    for path in sorted(Path(folder).rglob("post.log")):
        match = re.search(r"_sample_(\d+)$", path.parent.name)
        if match:
            runs[int(match[1])] = read_run(path)
    if len(runs) < 2:
        raise TableError(f"{folder} holds {len(runs)} mismatch samples of the whole bench, fewer than two")
    return runs


def spread(values, signed):
    """Mean, sigma and |mean| + 3 sigma of a figure over the seeds (sigma with n - 1)."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "bound": (abs(mean) if signed else mean) + 3 * sigma}


def summary(row, batches, noise_pct=0.0):
    """Per-seed lines and the spread of the row's figure against half its limit."""
    if row not in LIMITS:
        raise TableError(f"unknown row {row}")
    gain = row.startswith("gain")
    lines = ["| Set | Seed | Transfer - 1 (%) | Ripple (%) | V(NOUT) - V(NIN) (mV) | V(NCAL) - V(NIN) (mV) |",
             "|---|---|---|---|---|---|"]
    figures = []
    for name, runs in batches:
        for seed, values in sorted(runs.items()):
            error = (values["transfer"] - 1) * 100
            figures.append(error if gain else values["ripple_pct"])
            lines.append(f"| {name} | {seed} | {error:+.4f} | {values['ripple_pct']:.4f} | "
                         f"{values['vout_in_mv']:+.2f} | {values['vcal_in_mv']:+.2f} |")
    result = spread(figures, signed=gain)
    half = LIMITS[row] / 2
    bound = result["bound"] + (0.0 if gain else noise_pct)
    what = "signed error" if gain else "ripple"
    lines.append("")
    lines.append(f"{row}: {len(figures)} seeds, {what} mean {result['mean']:+.4f} %, sigma {result['sigma']:.4f} %, "
                 f"{'|mean|' if gain else 'mean'} + 3 sigma {result['bound']:.4f} %"
                 + ("" if gain else f", with the noise estimate {noise_pct:.4f} % added {bound:.4f} %")
                 + f", against half the limit {half:g} %: {'met' if bound <= half else 'missed'}")
    return lines, bound <= half


def main(argv):
    parser = argparse.ArgumentParser(description="table of make mc's seeds")
    parser.add_argument("row", help="gain_high, gain_low, ripple_high or ripple_low")
    parser.add_argument("batches", nargs="+", help="NAME=FOLDER of each set of seeds")
    parser.add_argument("--noise-pct", type=float, default=0.0, help="ripple added by the calibration noise estimate")
    words = parser.parse_args(argv[1:])
    try:
        batches = []
        for word in words.batches:
            name, _, folder = word.partition("=")
            if not folder:
                raise TableError(f"give each set as NAME=FOLDER, not {word}")
            print(f"mc_table: reading {folder}", file=sys.stderr)
            batches.append((name, read_batch(folder)))
        lines, met = summary(words.row, batches, words.noise_pct)
    except (OSError, TableError, ValueError, statistics.StatisticsError) as error:
        print(f"mc_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if met else 3


if __name__ == "__main__":
    sys.exit(main(sys.argv))
