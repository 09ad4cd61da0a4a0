import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import xo_amplitude
import xo_measure

CODE = 42


class FitError(Exception):
    pass


# READING
def read_log_figures(path):
    """'name = number' lines of a command's log; other lines are left alone."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{path}: {line!r} is not numeric") from None
    return figures


def model_figures(folder):
    figures = read_log_figures(Path(folder, "command.log"))
    needed = (f"load_code{CODE}_mhz", "vreg_v", "push_code0_ppm_per_v", "push_code63_ppm_per_v")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FitError(f"the model bench in {folder} printed no {missing[0]}")
    return figures


def run_folders(folder, bench, key):
    """Run folders of one bench at tt, keyed by the value of an --at parameter."""
    runs = {}
    path = Path(folder, "spec", bench)
    if not path.is_dir():
        raise FitError(f"{path} is missing")
    for run in sorted(path.iterdir()):
        match = re.fullmatch(rf"tt_(?:.+_)?{key}_([^_]+)(?:_.+)?", run.name)
        if run.is_dir() and match:
            runs[match.group(1)] = run
    if not runs:
        raise FitError(f"{path} holds no runs at tt with {key}")
    return runs


def run_figures(run, needed):
    post = Path(run, "post.log")
    if not post.is_file():
        raise FitError(f"{run.name} has no figures, so its simulation or measurement failed")
    figures = xo_amplitude.read_figures(post)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FitError(f"{run.name} printed no {missing[0]}")
    return figures


# XO FUNDAMENTAL
def xo_fundamental(data):
    """Amplitude of xo's fundamental over the whole cycles of the motional current in the
    last microsecond."""
    time = data["time"]
    edges = xo_measure.whole_cycles(xo_measure.rising_crossings(time, data["motional"], 0.0),
                                    time[-1] - xo_measure.LATE_LENGTH, time[-1])
    span = edges[-1] - edges[0]
    omega = 2.0 * math.pi * (len(edges) - 1) / span
    phase = omega * (time - edges[0])
    cosine = xo_measure.integral(time, data["xo"] * np.cos(phase), edges[0], edges[-1]) * 2.0 / span
    sine = xo_measure.integral(time, data["xo"] * np.sin(phase), edges[0], edges[-1]) * 2.0 / span
    return math.hypot(cosine, sine)


# FIT
def amplitude_terms(kicks, settled, load_hz, vreg):
    """Frequency against the .ac load and xo's fundamental at the settled charge, from
    kicked runs {charge: (frequency_hz, xo_fundamental_v)} fitted as lines in ln Q."""
    if len(kicks) < 2:
        raise FitError("two kicks at least are needed")
    charges = sorted(kicks)
    if not charges[0] <= settled <= charges[-1]:
        raise FitError(f"the settled {settled * 1e12:.2f} pC lies outside the kicks")
    logs = np.log(charges)
    shifts = [(kicks[charge][0] / load_hz - 1.0) * 1e6 for charge in charges]
    swings = [kicks[charge][1] for charge in charges]
    slope, offset = np.polyfit(logs, shifts, 1)
    swing_slope, swing_offset = np.polyfit(logs, swings, 1)
    at = math.log(settled)
    return {
        "AMPLITUDE_PPM": offset + slope * at,
        "XO_FUNDAMENTAL": 2.0 * (swing_offset + swing_slope * at) / vreg,
        "fixed_rail_ppm_per_v": slope / vreg,
    }


def vreg_pushing(pair):
    """ppm per volt between two runs {reference: (frequency_hz, vreg_v)}."""
    if len(pair) != 2:
        raise FitError("two references are needed")
    (low_hz, low_v), (high_hz, high_v) = sorted(pair.values(), key=lambda run: run[1])
    if high_v - low_v < 1e-3:
        raise FitError("the two runs' vreg are not apart")
    return (high_hz / low_hz - 1.0) * 1e6 / (high_v - low_v)


def main(arguments):
    parser = argparse.ArgumentParser(description="amplitude terms of luaxo_model from xo_run at tt")
    parser.add_argument("--model", required=True, help="the model bench's run folder at tt")
    parser.add_argument("--kicks", required=True, help="signoff sim folder of xo_run at tt with kicks")
    parser.add_argument("--settled", required=True, help="settled charge at tt, such as 15.7p")
    parser.add_argument("--vref", required=True, help="signoff sim folder of xo_run_vref at two references")
    options = parser.parse_args(arguments)
    try:
        model = model_figures(options.model)
        load_hz = model[f"load_code{CODE}_mhz"] * 1e6
        static = 0.5 * (model["push_code0_ppm_per_v"] + model["push_code63_ppm_per_v"])

        kicks = {}
        for text, run in run_folders(options.kicks, "xo_run", "kick").items():
            figures = run_figures(run, ("frequency_mhz", "motional_late_ma"))
            swing = xo_fundamental(xo_measure.load(Path(run, "xo_run.txt")))
            kicks[xo_amplitude.charge(text)] = (figures["frequency_mhz"] * 1e6, swing)
            print(f"# kick {text}: {figures['frequency_mhz']:.7f} MHz, "
                  f"{(figures['frequency_mhz'] * 1e6 / load_hz - 1.0) * 1e6:+.2f} ppm from the .ac load, "
                  f"motional {figures['motional_late_ma']:.3f} mA, xo fundamental {swing:.4f} V")
        terms = amplitude_terms(kicks, xo_amplitude.charge(options.settled), load_hz, model["vreg_v"])

        pair = {}
        for text, run in run_folders(options.vref, "xo_run_vref", "reference").items():
            figures = run_figures(run, ("frequency_mhz", "vreg_v"))
            pair[text] = (figures["frequency_mhz"] * 1e6, figures["vreg_v"])
            print(f"# reference {text} V: vreg {figures['vreg_v']:.4f} V, {figures['frequency_mhz']:.7f} MHz")
        total = vreg_pushing(pair)
    except (FitError, xo_amplitude.AmplitudeError, xo_measure.MeasureError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1

    print(f"load_code{CODE}_mhz = {load_hz * 1e-6:.9g}")
    print(f"amplitude_ppm = {terms['AMPLITUDE_PPM']:.4g}")
    print(f"xo_fundamental = {terms['XO_FUNDAMENTAL']:.4g}")
    print(f"fixed_rail_ppm_per_v = {terms['fixed_rail_ppm_per_v']:.4g}")
    print(f"total_push_ppm_per_v = {total:.4g}")
    print(f"static_push_ppm_per_v = {static:.4g}")
    print(f"amplitude_push_ppm_per_v = {total - static:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
