import os
import sys
from pathlib import Path

import numpy as np

REQUIRED = ("time", "motional", "clk_out", "vddd_rail", "xi", "xo", "idd_vdd", "idd_vddd")
EARLY = (1.0e-6, 2.0e-6)
LATE_LENGTH = 1.0e-6
LOW_SHARE, HIGH_SHARE = 0.1, 0.9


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


# WAVEFORM STEPS
def rising_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points)


def whole_cycles(edges, start, stop):
    chosen = edges[(edges >= start) & (edges <= stop)]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than two whole cycles between {start:.3e} and {stop:.3e} s")
    return chosen


def amplitude(time, signal, edges):
    mean_square = integral(time, signal ** 2, edges[0], edges[-1]) / (edges[-1] - edges[0])
    return np.sqrt(2.0 * mean_square)


def clock_follows(time, clock, rail, edges):
    """True when clk_out makes one rail-to-rail cycle for each crystal cycle between the edges."""
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    rising = rising_crossings(time, clock - rail / 2.0, 0.0)
    rising = rising[(rising >= edges[0]) & (rising <= edges[-1])]
    if len(rising) < len(edges) - 2:
        return False
    gaps = np.diff(rising)
    if np.any(gaps < 0.75 * period) or np.any(gaps > 1.25 * period):
        return False
    if rising[0] - edges[0] > 1.25 * period or edges[-1] - rising[-1] > 1.25 * period:
        return False
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        share = clock[inside] / rail[inside]
        if share.min() > LOW_SHARE or share.max() < HIGH_SHARE:
            return False
    return True


def duty_cycle(time, clock, rail, start, stop):
    edges = whole_cycles(rising_crossings(time, clock - rail / 2.0, 0.0), start, stop)
    high = (clock > rail / 2.0).astype(float)
    return integral(time, high, edges[0], edges[-1]) / (edges[-1] - edges[0])


# FIGURES
def measure(data):
    time = data["time"]
    stop = time[-1]
    late = (stop - LATE_LENGTH, stop)
    if late[0] <= EARLY[1]:
        raise MeasureError(f"the run ends at {stop:.3e} s, too short for an early and a late window")

    crossings = rising_crossings(time, data["motional"], 0.0)
    early_edges = whole_cycles(crossings, *EARLY)
    late_edges = whole_cycles(crossings, *late)
    early_amplitude = amplitude(time, data["motional"], early_edges)
    late_amplitude = amplitude(time, data["motional"], late_edges)
    clocked = clock_follows(time, data["clk_out"], data["vddd_rail"], late_edges)

    span = late_edges[-1] - late_edges[0]
    supply = [integral(time, data[name], late_edges[0], late_edges[-1]) / span for name in ("idd_vdd", "idd_vddd")]
    if min(supply) < 0:
        raise MeasureError("a supply current is negative on average; check the probe's sign")

    inside = (time >= late[0]) & (time <= late[1])
    figures = {
        "sustain_ratio": late_amplitude / early_amplitude if clocked else 0.0,
        "clock_follows": 1.0 if clocked else 0.0,
        "motional_early_ma": early_amplitude * 1e3,
        "motional_late_ma": late_amplitude * 1e3,
        "frequency_mhz": (len(late_edges) - 1) / span * 1e-6,
        "duty_cycle": duty_cycle(time, data["clk_out"], data["vddd_rail"], *late) if clocked else 0.0,
        "xi_swing_v": np.ptp(data["xi"][inside]),
        "xo_swing_v": np.ptp(data["xo"][inside]),
        "xi_min_v": data["xi"][inside].min(),
        "xi_max_v": data["xi"][inside].max(),
        "xo_min_v": data["xo"][inside].min(),
        "xo_max_v": data["xo"][inside].max(),
        "xi_mean_v": integral(time, data["xi"], late_edges[0], late_edges[-1]) / span,
        "xo_mean_v": integral(time, data["xo"], late_edges[0], late_edges[-1]) / span,
        "idd_vdd_ma": supply[0] * 1e3,
        "idd_vddd_ma": supply[1] * 1e3,
        "idd_total_ma": sum(supply) * 1e3,
    }
    if "vreg_rail" in data:
        figures["vreg_v"] = data["vreg_rail"][inside].mean()

    # The kick throws xi by about a volt, so plate extremes come from the late window only.
    plates = [name for name in data if name.startswith("plate")]
    if plates:
        figures["plate_max_v"] = max(data[name][inside].max() for name in plates)
        figures["plate_min_v"] = min(data[name][inside].min() for name in plates)
    return figures


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(folder, arguments[1] if len(arguments) > 1 else "xo_run.txt")
    try:
        figures = measure(load(path))
    except MeasureError as error:
        print(f"xo_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
