"""Run folders and data files of the datasheet benches"""

import argparse
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "mirror.toml"

sys.path.insert(0, str(ROOT / "benches"))
from whole_post import NUMBER, MeasureError, need, need_all, read_values  # noqa: E402, F401


def read_table(path, names):
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, as lists by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(row)} values under {len(header)} names")
        for name in names:
            word = row[header.index(name.lower())]
            value = float(word) if re.fullmatch(NUMBER, word) else math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {name} reads {word}")
            columns[name].append(value)
    return columns


def config_tables(config, key, seen=None):
    """Every [[key]] table of a sign-off configuration and of the files it includes, the included first."""
    seen = set() if seen is None else seen
    path = Path(config).resolve()
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    tables = []
    for name in [included] if isinstance(included, str) else included:
        tables += config_tables(ROOT / name, key, seen)
    return tables + data.get(key, [])


def load_corners(config):
    """The [[corner]] tables of a sign-off configuration and the files it includes, by name."""
    corners = {corner["name"]: corner for corner in config_tables(config, "corner")}
    if not corners:
        raise MeasureError(f"{config} and its includes define no corner")
    return corners


def run_conditions(text, corners, swept_temperature=False):
    """Corner, supply, temperature, mismatch and parameters of a run, from the head of the deck that signoff wrote.

    With swept_temperature, --at has moved the temperature as well, so the corner is named by its process and
    passives alone.
    """
    lines = text.splitlines()
    head = r"\* run at (\w+), (" + NUMBER + r") V, (" + NUMBER + r") C(?:, res (\w+), cap (\w+))?\s*$"
    match = re.match(head, lines[0] if lines else "")
    if not match:
        raise MeasureError("the deck does not begin with signoff's '* run at' line")
    process, vdd, temp = match[1], float(match[2]), float(match[3])
    res, cap = match[4] or "typical", match[5] or "typical"

    # name the corner by its process, temperature and passives, since --at may move the supply
    names = [name for name, corner in corners.items()
             if corner["process"] == process and (swept_temperature or math.isclose(corner["temp"], temp))
             and corner.get("res", "typical") == res and corner.get("cap", "typical") == cap]
    if len(names) != 1:
        raise MeasureError(f"{len(names)} corners fit {process}, {temp:g} C, res {res}, cap {cap}, not one")
    conditions = {"corner": names[0], "vdd": vdd, "temp": temp}

    # read signoff's own parameters, which stand above the cells
    params = {}
    for line in lines[1:]:
        if line.lower().startswith(".include cells.spice"):
            break
        found = re.fullmatch(r"\.param (\w+)=(" + NUMBER + r")", line.strip())
        if found:
            params[found[1].lower()] = float(found[2])
    else:
        raise MeasureError("the deck has no '.include cells.spice' line")
    conditions["mismatch"] = params.pop("mc_mm_switch", 0.0) != 0
    conditions["params"] = params
    return conditions


def read_runs(folders, config, swept_temperature=False):
    """Conditions of each run folder, as a list of (conditions, folder) in the order given."""
    corners = load_corners(config)
    runs = []
    for folder in map(Path, folders):
        deck = folder / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"{folder} holds no run.sp")
        runs.append((run_conditions(deck.read_text(), corners, swept_temperature), folder))
    if not runs:
        raise MeasureError("no run folder was given")
    return runs


def pick(runs, corner=None, **params):
    """The one run at a corner and parameter values; fails when none or more than one fits."""
    found = []
    for conditions, folder in runs:
        if corner is not None and conditions["corner"] != corner:
            continue
        values = conditions["params"] | {"vdd": conditions["vdd"], "temp": conditions["temp"]}
        if all(name in values and math.isclose(values[name], value) for name, value in params.items()):
            found.append((conditions, folder))
    wanted = ", ".join([corner or "any corner"] + [f"{name} = {value:g}" for name, value in params.items()])
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run folders at {wanted}, not one")
    if found[0][0]["mismatch"]:
        raise MeasureError(f"the run at {wanted} has mismatch, which the datasheet curves leave off")
    return found[0]


def interpolate_crossing(xs, ys, level, falling=True):
    """x where ys last crosses level in the given direction, interpolated linearly in x."""
    crossing = None
    for i in range(1, len(xs)):
        before, after = ys[i - 1] - level, ys[i] - level
        if (falling and before > 0 >= after) or (not falling and before < 0 <= after):
            crossing = xs[i - 1] + (xs[i] - xs[i - 1]) * before / (before - after)
    return crossing


def interpolate(xs, ys, x):
    """ys at x, linear between the neighbouring points of an ascending xs."""
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for i in range(1, len(xs)):
        if x <= xs[i]:
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    return ys[-1]


def save(figure, path, tool):
    """Write a figure as a small PNG and report its size."""
    from PIL import Image

    # Reduce to 64 colours, because line plots need no more and the file shrinks about fourfold.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=figure.dpi)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    size = Path(path).stat().st_size
    print(f"{tool}: wrote {path}, {size // 1024} kB")
    if size > 100 * 1024:
        print(f"{tool}: {path} is over 100 kB", file=sys.stderr)


def finish(figure, axes, title, path, tool):
    """Grid and small ticks on every panel, the title above, and the figure saved."""
    for axis in (axis for row in axes for axis in row):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, path, tool)


def plot_main(argv, about, runs_help, collect, plot, tool, swept_temperature=False):
    """Read the run folders named on the command line, collect their curves and plot them; 1 on a bad input."""
    parser = argparse.ArgumentParser(description=about)
    parser.add_argument("runs", nargs="+", help=runs_help)
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration that defines the corners")
    args = parser.parse_args(argv[1:])
    try:
        curves = collect(read_runs(args.runs, args.config, swept_temperature))
    except (OSError, MeasureError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    plot(curves, args.title, args.output)
    return 0
