import math
import re
import sys
from pathlib import Path

MOTIONAL_RESISTANCE = 30.0
RAIL_EXCURSION = 0.3
CORNERS = ("tt", "slow_cold", "fast_hot")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURES = ("sustain_ratio", "motional_late_ma", "xi_swing_v", "xi_min_v", "xi_max_v", "xi_mean_v", "xo_swing_v",
           "xo_min_v", "xo_max_v", "xo_mean_v", "plate_min_v", "plate_max_v", "vreg_v")
COLUMNS = (
    ("Corner", None),
    ("Settled charge (pC)", "charge_pc"),
    ("Motional current (mA)", "motional_late_ma"),
    ("Drive level (uW)", "drive_uw"),
    ("xi swing (V)", "xi_swing_v"),
    ("xi min (V)", "xi_min_v"),
    ("xi max (V)", "xi_max_v"),
    ("xi mean (V)", "xi_mean_v"),
    ("xo swing (V)", "xo_swing_v"),
    ("xo min (V)", "xo_min_v"),
    ("xo max (V)", "xo_max_v"),
    ("xo mean (V)", "xo_mean_v"),
    ("Off plate min (V)", "plate_min_v"),
    ("Off plate max (V)", "plate_max_v"),
    ("Worst excursion (V)", "excursion_v"),
)


class AmplitudeError(Exception):
    pass


# READING
def charge(text):
    match = re.fullmatch(r"\s*([0-9.]+(?:e-?[0-9]+)?)\s*([fpnum]?)\s*", text)
    if not match:
        raise AmplitudeError(f"kick {text!r} is not a charge")
    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if value <= 0:
        raise AmplitudeError(f"kick {text!r} is not positive")
    return value


def read_figures(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise AmplitudeError(f"{path} line {number} is not a figure")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise AmplitudeError(f"{path} line {number} is not numeric") from None
    return figures


def read_runs(folder):
    """Figures of every xo_run run in a signoff sim folder, keyed by corner and then kick in coulombs."""
    bench = Path(folder, "spec", "xo_run")
    if not bench.is_dir():
        raise AmplitudeError(f"{bench} is missing")
    runs = {}
    corners = "|".join(sorted(CORNERS, key=len, reverse=True))
    for run in sorted(bench.iterdir()):
        match = re.fullmatch(rf"({corners})_(?:.+_)?kick_([^_]+)(?:_.+)?", run.name)
        if not run.is_dir() or not match:
            continue
        post = run / "post.log"
        if not post.is_file():
            raise AmplitudeError(f"{run.name} has no figures, so its simulation or measurement failed")
        runs.setdefault(match.group(1), {})[charge(match.group(2))] = read_figures(post)
    if not runs:
        raise AmplitudeError(f"{bench} holds no kicked runs")
    return runs


# INTERPOLATION
def settle(runs):
    """Zero-growth charge of one corner from kicks that bracket it, with every figure taken
    linearly in ln Q between the two kicks."""
    ordered = sorted(runs.items())
    for kick, figures in ordered:
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise AmplitudeError(f"the run kicked with {kick * 1e12:.3g} pC lacks {', '.join(missing)}")
        if not figures["sustain_ratio"] > 0 or not all(math.isfinite(value) for value in figures.values()):
            raise AmplitudeError(f"the run kicked with {kick * 1e12:.3g} pC did not oscillate and clock")
    if len(ordered) < 2:
        raise AmplitudeError("fewer than two kicks")

    for (low_kick, low), (high_kick, high) in zip(ordered[:-1], ordered[1:]):
        low_growth, high_growth = math.log(low["sustain_ratio"]), math.log(high["sustain_ratio"])
        if low_growth >= 0 >= high_growth and low_growth > high_growth:
            share = low_growth / (low_growth - high_growth)
            settled = {name: low[name] + share * (high[name] - low[name]) for name in FIGURES}
            settled["charge_pc"] = math.exp(math.log(low_kick) + share * math.log(high_kick / low_kick)) * 1e12
            current = settled["motional_late_ma"] * 1e-3
            settled["drive_uw"] = MOTIONAL_RESISTANCE * current ** 2 / 2 * 1e6
            rail = settled["vreg_v"]
            settled["excursion_v"] = max(-settled["xi_min_v"], -settled["xo_min_v"], -settled["plate_min_v"],
                                         settled["xi_max_v"] - rail, settled["xo_max_v"] - rail,
                                         settled["plate_max_v"] - rail)
            return settled
    ratios = ", ".join(f"{kick * 1e12:.3g} pC {figures['sustain_ratio']:.4f}" for kick, figures in ordered)
    raise AmplitudeError(f"the kicks do not bracket zero growth ({ratios})")


def summary(table):
    """Worst figures over the corners: the smallest settled charge, the largest drive and excursion."""
    smallest = min(table, key=lambda corner: table[corner]["charge_pc"])
    largest = max(table, key=lambda corner: table[corner]["drive_uw"])
    worst = max(table, key=lambda corner: table[corner]["excursion_v"])
    return {
        "smallest_charge": (smallest, table[smallest]["charge_pc"]),
        "largest_drive": (largest, table[largest]["drive_uw"]),
        "worst_excursion": (worst, table[worst]["excursion_v"]),
    }


# REPORT
def markdown(table):
    lines = ["| " + " | ".join(title for title, _ in COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for corner, settled in table.items():
        cells = [corner] + [f"{settled[key]:.{1 if key == 'drive_uw' else 3}f}" for _, key in COLUMNS[1:]]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2:
        print("usage: xo_amplitude.py RUN_FOLDER [TABLE]", file=sys.stderr)
        return 2
    try:
        runs = read_runs(arguments[1])
        table = {}
        for corner in CORNERS:
            if corner not in runs:
                raise AmplitudeError(f"no run at {corner}")
            try:
                table[corner] = settle(runs[corner])
            except AmplitudeError as error:
                raise AmplitudeError(f"{corner}: {error}") from None
        worst = summary(table)
    except AmplitudeError as error:
        print(f"xo_amplitude: {error}", file=sys.stderr)
        return 1

    corner, value = worst["smallest_charge"]
    lines = [
        markdown(table),
        "",
        f"smallest settled charge = {value:.3f} pC at {corner}, 80% of it {0.8 * value:.2f} pC",
        "largest drive level = {1:.1f} uW at {0}".format(*worst["largest_drive"]),
        "worst excursion beyond vss or vreg = {1:.3f} V at {0}, limit {2} V".format(*worst["worst_excursion"],
                                                                                  RAIL_EXCURSION),
    ]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if len(arguments) > 2:
        Path(arguments[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
