import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bandgap", "ref_filter", "ldo", "clock_buffer", "luaxo")
REQUIRED = ("time", "motional", "xo", "vreg")

# Windows in seconds around step_start of the step deck. The one after the step leaves
# 100 ns for the rail's 10 ns edge and the amplifier's fast nodes.
STEP_START = 2.0e-6
BEFORE = (STEP_START - 0.4e-6, STEP_START)
AFTER = (STEP_START + 0.1e-6, STEP_START + 0.5e-6)
LEAST_STEP_V = 0.05
NOISE_FIGURE = re.compile(r"^\s*vn_100k_nv\s*=\s*(\S+)\s*$", re.MULTILINE)


class MeasureError(Exception):
    pass


# READING
def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0]
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_nv(text):
    found = NOISE_FIGURE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the noise run printed vn_100k_nv {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the noise run printed vn_100k_nv = {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"the noise run printed vn_100k_nv = {found[0]}")
    return value


# PHASE
def rising_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, signal), points) / (stop - start)


def wrap(angle):
    return (angle + np.pi) % (2 * np.pi) - np.pi


def window_phase(time, reference, signal, start, stop, centre=None):
    """Mean phase of signal against reference over the whole reference cycles in the window,
    in radians, positive when signal leads. Each crossing of signal is taken at its mean over
    those cycles, so a shift of its level with the supply does not read as phase."""
    edges = rising_crossings(time, reference, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise MeasureError(f"fewer than three reference cycles between {start:.3e} and {stop:.3e} s")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    level = window_mean(time, signal, edges[0], edges[-1])
    crossings = rising_crossings(time, signal, level)
    if len(crossings) < 2:
        raise MeasureError(f"the signal does not cross its mean between {start:.3e} and {stop:.3e} s")
    phases = []
    for edge in edges[:-1]:
        nearest = crossings[np.argmin(np.abs(crossings - edge))]
        phases.append(2 * np.pi * (edge - nearest) / period)
    phases = np.array(phases)
    if centre is None:
        centre = np.angle(np.mean(np.exp(1j * phases)))
    phases = centre + wrap(phases - centre)
    return float(np.mean(phases)), float(np.std(phases)), period


def phase_step(data, before=BEFORE, after=AFTER):
    """Phase of xo against the motional current after the supply step less that before it,
    with the step of the core's rail measured over the same windows."""
    time = data["time"]
    if time[0] > before[0] or time[-1] < after[1]:
        raise MeasureError(f"the run covers {time[0]:.3e} to {time[-1]:.3e} s, not both windows")
    phase_before, spread_before, period = window_phase(time, data["motional"], data["xo"], *before)
    phase_after, spread_after, _ = window_phase(time, data["motional"], data["xo"], *after, centre=phase_before)
    rail_before = window_mean(time, data["vreg"], *before)
    rail_after = window_mean(time, data["vreg"], *after)
    step_v = rail_after - rail_before
    if abs(step_v) < LEAST_STEP_V:
        raise MeasureError(f"the core's rail moved {1e3 * step_v:.1f} mV, not a supply step")
    dphi = phase_after - phase_before
    middle = (before[0] + before[1]) / 2
    early = window_phase(time, data["motional"], data["xo"], before[0], middle, centre=phase_before)[0]
    late = window_phase(time, data["motional"], data["xo"], middle, before[1], centre=phase_before)[0]
    return {
        "drift_rad": late - early,
        "phase_before_rad": phase_before,
        "phase_after_rad": phase_after,
        "phase_spread_rad": max(spread_before, spread_after),
        "frequency_mhz": 1e-6 / period,
        "step_v": step_v,
        "dphi_dv_rad_per_v": dphi / step_v,
    }


def phase_noise_dbc(dphi_dv, vn_nv):
    """Single-sideband phase noise from a rail noise density through dphi/dV."""
    phase_density = (dphi_dv * vn_nv * 1e-9) ** 2
    if phase_density <= 0:
        raise MeasureError("dphi/dV is zero, so the phase noise cannot be put in dBc/Hz")
    return 10 * math.log10(phase_density / 2)


# RUNS
def deck(title, body, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    lines += [f".include {ROOT / 'benches' / 'crystal.spice'}", f".include {ROOT / 'benches' / body}", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    logged = log.read_text()
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small", logged,
                                re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}.sp (exit status {status}), see {log}")
    return logged


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"pn_supply: {missing} is not set, run it through signoff", file=sys.stderr)
        return 1
    try:
        logged = simulate(folder, "noise", deck("Luaxo vreg noise at 100 kHz for the phase-noise estimate",
                                                "pn_noise.inc", header, netlist))
        vn = noise_nv(logged)
        simulate(folder, "step", deck("Luaxo core phase against a step of its supply",
                                      "pn_step.inc", header, netlist))
        step = phase_step(load(folder / "step.txt"))
        level = phase_noise_dbc(step["dphi_dv_rad_per_v"], vn)
    except MeasureError as error:
        print(f"pn_supply: {error}", file=sys.stderr)
        return 1
    print("pn_supply: l_100k_dbc is an estimate, from the rail's .noise and dphi/dV of one transient")
    print(f"vn_100k_nv = {vn:.4g}")
    print(f"step_mv = {1e3 * step['step_v']:.4g}")
    print(f"phase_spread_mrad = {1e3 * step['phase_spread_rad']:.4g}")
    print(f"drift_before_mrad = {1e3 * step['drift_rad']:.4g}")
    print(f"dphi_dv_rad_per_v = {step['dphi_dv_rad_per_v']:.5g}")
    print(f"l_100k_dbc = {level:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
