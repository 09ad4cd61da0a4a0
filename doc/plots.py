# Generates the datasheet's curves (doc/curve_*.png) from the run folders of a signoff run.
# make plots RUN=build/signoff/luaxo
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "slow_cold", "fast_hot"]
STYLE = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit("plots: no run folder %s" % folder)
    return folder


def columns(path, count):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) < count:
                raise SystemExit("plots: short line in %s: %s" % (path, line.strip()))
            rows.append([float(value) for value in fields[:count]])
    if not rows:
        raise SystemExit("plots: no data in %s" % path)
    return list(zip(*rows))


def columns_csv(path, count):
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2:
        raise SystemExit("plots: no data in %s" % path)
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != count:
            raise SystemExit("plots: garbled line in %s: %s" % (path, line))
        rows.append([float(value) for value in fields])
    return list(zip(*rows))


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path)
    plt.close(fig)
    print("wrote", path)


# FREQUENCY AGAINST CODE
def frequency(run, out):
    fig, axis = figure("Frequency against code", "load code", "offset from 40 MHz (ppm)")
    for corner in CORNERS:
        path = os.path.join(run_folder(run, "model", corner), "frequency.csv")
        data = columns_csv(path, 4)
        ppm = lambda values: [(value / 40.0e6 - 1.0) * 1e6 for value in values]
        axis.plot(data[0], ppm(data[3]), STYLE[corner], linewidth=2.5, alpha=0.35,
                  label=corner + ", extracted .ac")
        axis.plot(data[0], ppm(data[1]), STYLE[corner] + "--", linewidth=1.0, label=corner + ", model")
    axis.legend(fontsize=7)
    save(fig, out, "curve_frequency.png")


# RNEG AGAINST CODE
def rneg(run, out):
    fig, axis = figure("Negative resistance at 40 MHz", "load code", "rneg (Ohm)")
    for corner in CORNERS:
        log = os.path.join(run_folder(run, "core_ac", corner), "run.log")
        points = re.findall(r"^curve rneg_ohm (\d+) (\S+)$", open(log).read(), re.M)
        if len(points) != 64:
            raise SystemExit("plots: %d rneg points in %s" % (len(points), log))
        axis.plot([int(code) for code, _ in points], [float(value) for _, value in points],
                  STYLE[corner], label=corner)
    axis.axhline(150, color="k", linestyle="--", linewidth=0.8, label="limit")
    axis.legend(fontsize=8)
    save(fig, out, "curve_rneg.png")


# LDO LOOP
def loop(run, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    gain.set_title("LDO loop gain, no load", fontsize=10)
    for corner in CORNERS:
        data = columns(os.path.join(run_folder(run, "ldo_loop", corner + "_iload_0"), "loop_gain.txt"), 4)
        gain.semilogx(data[0], data[1], STYLE[corner], label=corner)
        phase.semilogx(data[2], data[3], STYLE[corner])
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    gain.legend(fontsize=8)
    save(fig, out, "curve_ldo_loop.png")


# VREG NOISE
def noise(run, out):
    fig, axis = figure("vreg noise, chain from the bandgap", "frequency (Hz)", "noise (nV/rtHz)")
    for corner in CORNERS:
        data = columns(os.path.join(run_folder(run, "ldo_noise", corner), "vreg_noise.txt"), 2)
        axis.loglog(data[0], [1e9 * value for value in data[1]], STYLE[corner], label=corner)
    axis.axvline(100e3, color="k", linestyle=":", linewidth=0.8)
    axis.legend(fontsize=8)
    save(fig, out, "curve_vreg_noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = sys.argv[1], sys.argv[2]
    frequency(run, out)
    rneg(run, out)
    loop(run, out)
    noise(run, out)
