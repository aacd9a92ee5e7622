# Long records of the model

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import mirror  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (1, 0)
SPECTRUM_ROTATIONS = 1000
SETTLE_ROTATIONS = 3
DRAWS = 10000
SEED = 20261224
INPUTS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.0)
TONES = 6
LIMITS = {"gain_high": 0.2, "gain_low": 0.4, "ripple": 0.05}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


def load_parameters(folder):
    """Fitted parameters of every corner and range found under folder."""
    found = {}
    for path in sorted(Path(folder).rglob("model_params.json")):
        params = mirror.Parameters.from_dict(json.loads(path.read_text()))
        found[(params.corner, params.hirange)] = params
    missing = [f"{corner} RANGE = {hirange}" for corner in CORNERS for hirange in RANGES
               if (corner, hirange) not in found]
    if missing:
        raise RecordError(f"no fitted parameters for {', '.join(missing)} under {folder}")
    return found


def load_sigmas(folder):
    """Untrimmed leg spread of each corner and range, pooled over the mismatch samples of the legs bench."""
    squares = {}
    for path in sorted(Path(folder).rglob("run.log")):
        match = re.search(r"(tt|ss_cold|ff_hot)_hirange_([01])(?:\.0)?_sample_\d+", str(path))
        if not match:
            continue
        values = re.findall(rf"^\s*sigma_pct\s*=\s*({NUMBER})\s*$", path.read_text(), re.M)
        if len(values) != 1:
            raise RecordError(f"{path} holds {len(values)} values of sigma_pct, not 1")
        squares.setdefault((match[1], int(match[2])), []).append(float(values[0]) ** 2)
    sigmas = {}
    for corner in CORNERS:
        for hirange in RANGES:
            found = squares.get((corner, hirange))
            if not found or len(found) < 2:
                raise RecordError(f"fewer than two mismatch samples of the legs bench at {corner}, RANGE = {hirange}")
            sigmas[(corner, hirange)] = math.sqrt(sum(found) / len(found))
    return sigmas


# Ripple spectrum

def slot_spectrum(transfers):
    """Amplitude of each frequency in a sequence of slot averages, as % of full scale, and the frequencies."""
    count = len(transfers)
    if count % mirror.LEGS:
        raise RecordError(f"{count} slots are not whole rotations")
    spectrum = np.fft.rfft(transfers - np.mean(transfers)) / count
    amplitudes = 2 * np.abs(spectrum) * 100
    if count % 2 == 0:
        amplitudes[-1] /= 2
    return np.fft.rfftfreq(count, mirror.SLOT_S), amplitudes


def rotation_tones(frequencies, amplitudes, count):
    """Amplitudes at f_clk / 12 and its harmonics, which fall on exact bins over whole rotations."""
    step = count // mirror.LEGS
    return [(float(frequencies[step * harmonic]), float(amplitudes[step * harmonic])) for harmonic in range(1, TONES + 1)]


def ripple_record(params, sigma_pct, generator, rotations=SPECTRUM_ROTATIONS):
    """Slot averages at full scale over many rotations with noise, after the rotations that settle from reset."""
    drawn = mirror.draw_device_mismatch(params, sigma_pct, generator)
    result = mirror.simulate(drawn, 1.0, SETTLE_ROTATIONS + rotations, generator=generator)
    start = 1 + SETTLE_ROTATIONS * mirror.LEGS
    transfers = result["transfer"][start:]
    ripples = np.ptp(transfers.reshape(rotations, mirror.LEGS), axis=1) * 100
    frequencies, amplitudes = slot_spectrum(transfers)
    return {"transfers": transfers, "ripples": ripples, "frequencies": frequencies, "amplitudes": amplitudes,
            "tones": rotation_tones(frequencies, amplitudes, len(transfers))}


# Gain error against input

def gain_curve(params, inputs=INPUTS):
    """Gain error without noise over rotation 3, as % of the output and as % of full scale."""
    rows = []
    for fs_frac in inputs:
        error = mirror.gain_error_pct(params, fs_frac)
        rows.append((fs_frac, error, error * fs_frac))
    return rows


# Yield over mismatch draws

def draw_figures(params_high, params_low, sigma_high, sigma_low, generator):
    """Gain errors at 90 % of full scale and ripple of rotation 3 at full scale, with noise, for one draw.

    A draw takes the legs' currents, each leg's switching and hold charge and the drain offset between NOUT
    and NIN from their fitted spreads.
    """
    figures = {}
    for name, params, sigma in (("high", params_high, sigma_high), ("low", params_low, sigma_low)):
        drawn = mirror.draw_device_mismatch(params, sigma, generator)
        gain = mirror.simulate(drawn, 0.9, SETTLE_ROTATIONS, generator=generator)
        signed = (mirror.rotation_transfer(gain, SETTLE_ROTATIONS) - 1) * 100
        figures[f"signed_{name}"] = signed
        figures[f"gain_{name}"] = abs(signed)
        ripple = mirror.simulate(drawn, 1.0, SETTLE_ROTATIONS, generator=generator)
        figures[f"ripple_{name}"] = mirror.rotation_ripple_pct(ripple, SETTLE_ROTATIONS)
    return figures


def summarize(values):
    """Yield against each limit and the worst and mean of each figure; ripple takes the worse range of each draw.

    The gain rows also give the mean and sigma of the signed error (transfer - 1) and |mean| + 3 sigma.
    """
    ripple = np.maximum(values["ripple_high"], values["ripple_low"])
    series = {"gain_high": values["gain_high"], "gain_low": values["gain_low"], "ripple": ripple}
    summary = {name: {"yield_pct": float(np.mean(figure <= LIMITS[name])) * 100,
                      "worst_pct": float(np.max(figure)), "mean_pct": float(np.mean(figure))}
               for name, figure in series.items()}
    for name in ("high", "low"):
        signed = values[f"signed_{name}"]
        mean, sigma = float(np.mean(signed)), float(np.std(signed, ddof=1))
        summary[f"gain_{name}"] |= {"signed_mean_pct": mean, "signed_sigma_pct": sigma,
                                    "mean_3sigma_pct": abs(mean) + 3 * sigma}
    for name in ("high", "low"):
        ripple_range = values[f"ripple_{name}"]
        mean, sigma = float(np.mean(ripple_range)), float(np.std(ripple_range, ddof=1))
        summary[f"ripple_{name}"] = {"mean_pct": mean, "sigma_pct": sigma, "mean_3sigma_pct": mean + 3 * sigma,
                                     "worst_pct": float(np.max(ripple_range))}
    return summary


def yield_record(params_high, params_low, sigma_high, sigma_low, generator, draws=DRAWS):
    names = ("gain_high", "gain_low", "signed_high", "signed_low", "ripple_high", "ripple_low")
    values = {name: np.empty(draws) for name in names}
    for draw in range(draws):
        for name, value in draw_figures(params_high, params_low, sigma_high, sigma_low, generator).items():
            values[name][draw] = value
    return summarize(values)


def main(argv):
    parser = argparse.ArgumentParser(description="long records of the model")
    parser.add_argument("params", help="folder of the model bench's runs (model_params.json)")
    parser.add_argument("legs", help="folder of the legs bench's mismatch runs")
    parser.add_argument("out", help="JSON of the records")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--rotations", type=int, default=SPECTRUM_ROTATIONS)
    words = parser.parse_args(argv[1:])
    try:
        fitted = load_parameters(words.params)
        sigmas = load_sigmas(words.legs)
    except (OSError, ValueError, TypeError, RecordError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    records = {"ripple": {}, "gain": {}, "yield": {}}
    print("Model figures; noise is an estimate from .noise, which transient runs do not carry.")

    # ripple and its spectrum, with noise
    for corner in CORNERS:
        for hirange in RANGES:
            generator = np.random.default_rng(SEED)
            record = ripple_record(fitted[(corner, hirange)], sigmas[(corner, hirange)], generator, words.rotations)
            ripples = record["ripples"]
            print(f"ripple {corner} RANGE = {hirange}, {words.rotations} rotations with noise: "
                  f"mean {np.mean(ripples):.4f} %, worst {np.max(ripples):.4f} % (limit {LIMITS['ripple']} %)")
            tones = ", ".join(f"{frequency / 1e3:.2f} kHz {amplitude:.5f} %" for frequency, amplitude in record["tones"])
            print(f"tones {corner} RANGE = {hirange}: {tones}")
            records["ripple"][f"{corner}_{hirange}"] = {
                "mean_pct": float(np.mean(ripples)), "worst_pct": float(np.max(ripples)), "tones": record["tones"],
                "frequencies": record["frequencies"].tolist(), "amplitudes": record["amplitudes"].tolist()}

    # gain error against input, without noise
    for corner in CORNERS:
        for hirange in RANGES:
            rows = gain_curve(fitted[(corner, hirange)])
            for fs_frac, error, error_fs in rows:
                print(f"gain {corner} RANGE = {hirange} input {fs_frac * 100:g} %: "
                      f"{error:+.5f} % of output, {error_fs:+.6f} % of full scale")
            records["gain"][f"{corner}_{hirange}"] = rows

    # yield over mismatch draws, with noise
    for corner in CORNERS:
        generator = np.random.default_rng(SEED)
        summary = yield_record(fitted[(corner, 1)], fitted[(corner, 0)], sigmas[(corner, 1)], sigmas[(corner, 0)],
                               generator, words.draws)
        for name in LIMITS:
            figures = summary[name]
            print(f"yield {corner} {name} over {words.draws} draws: {figures['yield_pct']:.2f} % "
                  f"(worst {figures['worst_pct']:.4f} %, mean {figures['mean_pct']:.4f} %, limit {LIMITS[name]} %)")
        for name in ("gain_high", "gain_low"):
            figures = summary[name]
            print(f"spread {corner} {name}: signed mean {figures['signed_mean_pct']:+.4f} %, "
                  f"sigma {figures['signed_sigma_pct']:.4f} %, |mean| + 3 sigma {figures['mean_3sigma_pct']:.4f} % "
                  f"(half the limit {LIMITS[name] / 2} %)")
        for name in ("ripple_high", "ripple_low"):
            figures = summary[name]
            print(f"spread {corner} {name} with noise: mean {figures['mean_pct']:.4f} %, sigma "
                  f"{figures['sigma_pct']:.4f} %, mean + 3 sigma {figures['mean_3sigma_pct']:.4f} % "
                  f"(half the limit {LIMITS['ripple'] / 2} %)")
        records["yield"][corner] = summary | {"sigma_high_pct": sigmas[(corner, 1)], "sigma_low_pct": sigmas[(corner, 0)]}

    Path(words.out).parent.mkdir(parents=True, exist_ok=True)
    Path(words.out).write_text(json.dumps(records) + "\n")
    print(f"records: wrote {words.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
