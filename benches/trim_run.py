import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("tb/trim_tb.sv", "model/luaxo_model.sv", "rtl/trim_engine.sv")
MODEL_PARAMETERS = ("FS_HZ", "CM_F", "C0_F", "RM_OHM", "TAU_S", "CPIN_F", "CACROSS_F", "CXI0_F", "LSBXI_F",
                    "CXO0_F", "LSBXO_F", "CXIXO_F", "LSBXIXO_F", "VREG0_V", "PUSH_PPM_PER_V",
                    "XO_FUNDAMENTAL", "AMPLITUDE_PPM", "AMPLITUDE_PUSH_PPM_PER_V")
CODES = 64

# ENGINE TIMING IN CLK_REF CYCLES
REFERENCE_HZ = 10.0e6
GATE_CYCLES = 1 << 20
SETTLE_CYCLES = 1 << 14
TIMEOUT_CYCLES = 1 << 21
PULSE_CYCLES = 1 << 12
TARGET_COUNT = 1 << 22                    # 40 MHz over the gate
OVERHEAD_CYCLES = 256                     # crossings, setup, hold and the tester's pulses

# A trim is eight counts, so a trim_start that restarted the search would add one.
TRIM_CYCLES_MAX = 8 * (SETTLE_CYCLES + GATE_CYCLES) + PULSE_CYCLES + OVERHEAD_CYCLES
OPEN_CYCLES_MAX = SETTLE_CYCLES + GATE_CYCLES + TIMEOUT_CYCLES + OVERHEAD_CYCLES

# CASES
# Offsets are placed where the target falls at a fractional code of the crystal's own
# pulling curve: both ends and 0.2 LSB beyond them, inside the first and last steps,
# the MSB transitions, and points spread over the range.
OFFSET_POSITIONS = (-0.2, 0.0, 0.25, 0.5, 1.5, 2.5, 7.5, 10.7, 15.5, 21.3, 26.9, 31.5, 32.1, 37.3, 42.7, 47.5, 53.1,
                    58.9, 60.5, 61.5, 62.5, 62.75, 63.0, 63.2)
BEYOND_STEPS = 10.0
DRIFT_PPM = 20.0
NICENESS = 10
SPECIAL_CASES = (
    # name, scenario, position, target count, outcome, end code
    ("open_crystal", "open", 31.5, TARGET_COUNT, "timeout", None),
    ("wrong_target", "trim", 31.5, TARGET_COUNT // 2, "range", 63),
    ("slow_crystal", "trim", -BEYOND_STEPS, TARGET_COUNT, "range", 0),
    ("fast_crystal", "trim", 63.0 + BEYOND_STEPS, TARGET_COUNT, "range", 63),
    ("start_while_busy", "start_busy", 20.4, TARGET_COUNT, "pass", None),
    ("reset_in_search", "reset_search", 44.6, TARGET_COUNT, "pass", None),
    ("reset_in_pulse", "reset_pulse", 45.1, TARGET_COUNT, "partial", None),
    ("drifting_crystal", "drift", 27.4, TARGET_COUNT, "fail", None),
)

RESULT_KEYS = {
    "all": ("untrimmed_code", "untrimmed_fuse_code", "done", "busy", "fail", "range", "searched_code",
            "busy_starts", "trim_cycles", "pulses", "pulse_cycles", "pulse_data", "setup_cycles", "data_moves",
            "data_moves_in_pulse", "fuse_code", "fused_code", "target_hz", "finished"),
    "held": ("held_code", "held_done"),
    "fused": ("fused_hz",),
    "reset_search": ("rest_code", "rest_fuse_code", "rest_fuse_data", "rest_flags"),
    "reset_pulse": ("interrupted_pulse_cycles",),
}


class TrimError(Exception):
    pass


# READING
def read_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TrimError(f"parameters {path}: {error}") from None
    if not isinstance(params, dict):
        raise TrimError(f"parameters {path}: not a table of names")
    for name, value in params.items():
        if name not in MODEL_PARAMETERS:
            raise TrimError(f"parameters {path}: {name} is not a parameter of luaxo_model")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"parameters {path}: {name} is not a number")
    return params


def parse_log(text):
    table = {}
    results = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("table", "result"):
            continue
        if len(words) != 3:
            raise TrimError(f"garbled line {line!r}")
        try:
            if words[0] == "table":
                table[int(words[1])] = float(words[2])
            else:
                results[words[1]] = float(words[2])
        except ValueError:
            raise TrimError(f"garbled line {line!r}") from None
    if sorted(table) != list(range(CODES)):
        raise TrimError(f"frequency table has {len(table)} of {CODES} codes")
    frequencies = [table[code] for code in range(CODES)]
    if any(not math.isfinite(value) or value <= 0 for value in frequencies):
        raise TrimError("frequency table holds a value that is not a frequency")
    if any(later >= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise TrimError("frequency table does not fall with code")
    if results.get("finished") != 1:
        raise TrimError("run did not finish")
    return frequencies, results


def check_keys(results, scenario):
    needed = list(RESULT_KEYS["all"])
    if results.get("done") == 1:
        needed += RESULT_KEYS["held"]
    if results.get("pulses", 0) > 0:
        needed += RESULT_KEYS["fused"]
    needed += RESULT_KEYS.get(scenario, ())
    missing = [key for key in needed if key not in results]
    if missing:
        raise TrimError("missing results " + ", ".join(missing))


# JUDGING
def local_step(frequencies, target_hz):
    """Step between the two codes around the target, or the end step beyond them."""
    for code in range(CODES - 1):
        if frequencies[code + 1] <= target_hz:
            return frequencies[code] - frequencies[code + 1]
    return frequencies[-2] - frequencies[-1]


def ideal_code(frequencies, target_hz):
    return min(range(CODES), key=lambda code: (abs(frequencies[code] - target_hz), code))


def residual_lsb(frequencies, code, target_hz):
    return abs(frequencies[code] - target_hz) / local_step(frequencies, target_hz)


def interpolate(frequencies, position):
    """Frequency at a fractional code, extrapolated linearly beyond the ends."""
    lower = min(max(int(math.floor(position)), 0), CODES - 2)
    fraction = position - lower
    return frequencies[lower] + fraction * (frequencies[lower + 1] - frequencies[lower])


def offset_for(frequencies, position, target_hz):
    """Crystal offset that puts target_hz at this position; the model scales every code by it."""
    return (target_hz / interpolate(frequencies, position) - 1.0) * 1.0e6


def target_hz_of(count):
    return count * REFERENCE_HZ / GATE_CYCLES


def judge(case, frequencies, results):
    """Named checks that failed, and the accuracy of the part as it leaves the tester."""
    outcome = case["outcome"]
    target_hz = target_hz_of(case["target_count"])
    step = local_step(frequencies, target_hz)
    failed = []

    def check(name, good):
        if not good:
            failed.append(name)

    check("untrimmed_code", results["untrimmed_code"] == results["untrimmed_fuse_code"] == 0)
    check("target", abs(results["target_hz"] - target_hz) <= 1e-6 * target_hz)
    check("fused_code", results["fused_code"] == results["fuse_code"])
    if outcome == "partial":
        check("done", results["done"] == 0 and results["busy"] == 0)
    else:
        check("done", results["done"] == 1 and results["busy"] == 0)
    if results["done"] == 1:
        check("held_code", results["held_code"] == results["searched_code"] and results["held_done"] == 1)

    expected_flags = {"pass": (0, 0), "partial": (0, 0), "range": (1, 1), "fail": (1, 0), "timeout": (1, 0)}
    check("flags", (results["fail"], results["range"]) == expected_flags[outcome])

    if outcome in ("pass", "partial"):
        check("pulse", results["pulses"] == 1)
        check("pulse_data", results["pulse_data"] == results["searched_code"])
        check("fuse_data_steady", results["data_moves"] == (results["searched_code"] != 0)
              and results["data_moves_in_pulse"] == 0 and results["setup_cycles"] >= 1)
    else:
        check("no_pulse", results["pulses"] == 0)
        check("fuse_pins_at_rest", results["data_moves"] == 0 and results["fuse_code"] == 0)

    if outcome == "pass":
        check("pulse_cycles", results["pulse_cycles"] == PULSE_CYCLES)
        check("fuse_code", results["fuse_code"] == results["searched_code"])
    if outcome == "range":
        check("end_code", results["searched_code"] == case["end_code"])
    if outcome == "timeout":
        check("timeout_cycles", results["trim_cycles"] <= OPEN_CYCLES_MAX)
    if case["scenario"] == "start_busy":
        check("busy_starts", results["busy_starts"] == 1)
        check("trim_cycles", results["trim_cycles"] <= TRIM_CYCLES_MAX)
    if case["scenario"] == "reset_search":
        check("rest_after_reset", results["rest_flags"] == 0 and results["rest_fuse_data"] == 0
              and results["rest_code"] == results["rest_fuse_code"])

    # The production measurement at the fuses must accept a good part and reject a
    # partly programmed one.
    fused = int(results["fused_code"])
    measured_lsb = None
    if "fused_hz" in results:
        measured_lsb = abs(results["fused_hz"] - target_hz) / step
        check("fused_frequency", abs(results["fused_hz"] - frequencies[fused]) <= 0.05 * step)
    if outcome == "partial":
        check("partial_rejected", measured_lsb is not None and measured_lsb > 1.0
              and results["fuse_code"] != results["searched_code"]
              and 0 < results["interrupted_pulse_cycles"] < PULSE_CYCLES)

    residual = residual_lsb(frequencies, fused, target_hz)
    miss = outcome == "pass" and (residual > 1.0 or measured_lsb is None or measured_lsb > 1.0)
    return {
        "failed": failed,
        "ideal_code": ideal_code(frequencies, target_hz),
        "residual_lsb": residual,
        "searched_residual_lsb": residual_lsb(frequencies, int(results["searched_code"]), target_hz),
        "measured_lsb": measured_lsb,
        "miss": miss,
    }


def summarise(entries):
    failures = sum(len(entry["failed"]) for entry in entries)
    misses = sum(1 for entry in entries if entry["miss"])
    residuals = [entry["residual_lsb"] for entry in entries if entry["outcome"] == "pass"]
    return failures, misses, max(residuals) if residuals else None


# PLAN
def plan_cases(frequencies, which):
    target_hz = target_hz_of(TARGET_COUNT)
    cases = []
    for position in OFFSET_POSITIONS:
        cases.append({
            "name": f"offset_at_code_{position:g}".replace(".", "p").replace("-", "minus"),
            "scenario": "trim",
            "offset_ppm": offset_for(frequencies, position, target_hz),
            "target_count": TARGET_COUNT,
            "outcome": "pass",
            "end_code": None,
        })
    if which == "all":
        for name, scenario, position, count, outcome, end_code in SPECIAL_CASES:
            cases.append({
                "name": name,
                "scenario": scenario,
                "offset_ppm": offset_for(frequencies, position, target_hz),
                "target_count": count,
                "outcome": outcome,
                "end_code": end_code,
            })
    return cases


# RUNNING
def build(out, params, jobs):
    definition = ", ".join(f".{name}({float(value):.17e})" for name, value in sorted(params.items()))
    (out / "model_params.svh").write_text(f"`define MODEL_PARAMS {definition}\n")
    command = ["verilator", "--binary", "--timing", "-O2", "-CFLAGS", "-O2", "--build-jobs", str(jobs),
               "-Wno-WIDTH", "-Wno-ZERODLY", "--top-module", "trim_tb", "-Mdir", str(out / "obj"),
               str(out / "model_params.svh")] + [str(ROOT / source) for source in SOURCES]
    with open(out / "build.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    binary = out / "obj" / "Vtrim_tb"
    if status != 0 or not binary.exists():
        raise TrimError(f"Verilator build failed, see {out / 'build.log'}")
    return binary


def lower_priority():
    os.nice(NICENESS)


def simulate(binary, folder, arguments):
    folder.mkdir(parents=True, exist_ok=True)
    # The cases run side by side with the sign-off's transistor benches and the
    # engine's flow, whose runs are longer, so the cases give way to them.
    with open(folder / "run.log", "w") as log:
        status = subprocess.run([str(binary)] + arguments, cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, preexec_fn=lower_priority).returncode
    text = (folder / "run.log").read_text()
    if status != 0:
        raise TrimError(f"simulation exited with status {status}, see {folder / 'run.log'}")
    return text


def run_case(binary, out, case):
    arguments = [f"+case={case['name']}", f"+scenario={case['scenario']}", f"+offset={case['offset_ppm']:.9f}",
                 f"+target={case['target_count']}"]
    if case["scenario"] == "drift":
        arguments.append(f"+drift={DRIFT_PPM}")
    entry = dict(case)
    try:
        text = simulate(binary, out / "cases" / case["name"], arguments)
        frequencies, results = parse_log(text)
        check_keys(results, case["scenario"])
        entry.update(judge(case, frequencies, results))
        entry["searched_code"] = int(results["searched_code"])
        entry["fused_code"] = int(results["fused_code"])
        entry["flags"] = {key: int(results[key]) for key in ("done", "fail", "range")}
        entry["error"] = None
    except TrimError as error:
        entry.update({"failed": ["run"], "miss": case["outcome"] == "pass", "residual_lsb": math.inf,
                      "error": str(error)})
    return entry


def describe(entry):
    if entry["error"]:
        return f"case {entry['name']}: did not run, {entry['error']}"
    flags = "".join(name for name in ("fail", "range") if entry["flags"][name]) or "clean"
    text = (f"case {entry['name']}: offset {entry['offset_ppm']:.3f} ppm, searched {entry['searched_code']}, "
            f"fused {entry['fused_code']}, ideal {entry['ideal_code']}, residual {entry['residual_lsb']:.3f} LSB, "
            f"flags {flags}")
    if entry["failed"]:
        text += ", FAILED " + " ".join(entry["failed"])
    if entry["miss"]:
        text += ", MISS"
    return text


def record(entry):
    fields = ("name", "scenario", "offset_ppm", "target_count", "searched_code", "fused_code", "ideal_code",
              "residual_lsb", "searched_residual_lsb", "measured_lsb", "flags", "failed", "miss", "error")
    values = {key: entry.get(key) for key in fields}
    for key in ("residual_lsb", "searched_residual_lsb", "measured_lsb"):
        if values[key] is not None and not math.isfinite(values[key]):
            values[key] = None
    return values


def main(arguments):
    parser = argparse.ArgumentParser(description="Trim engine bench around the oscillator model")
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cases", choices=("all", "offsets"), default="all")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        params = read_params(options.params)
        binary = build(out, params, options.jobs)
        frequencies, _ = parse_log(simulate(binary, out / "table", ["+scenario=table"]))
    except TrimError as error:
        print(f"trim_run: {error}", file=sys.stderr)
        return 1

    cases = plan_cases(frequencies, options.cases)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        entries = list(pool.map(lambda case: run_case(binary, out, case), cases))

    for entry in entries:
        print(describe(entry))
    failures, misses, residual_max = summarise(entries)
    for entry in entries:
        for name in entry["failed"]:
            print(f"failure {entry['name']} {name}")
        if entry["miss"]:
            print(f"miss {entry['name']}")
    print(f"failures = {failures}")
    print(f"misses = {misses}")
    if residual_max is not None and math.isfinite(residual_max):
        print(f"residual_max_lsb = {residual_max:.4f}")

    (out / "results.json").write_text(json.dumps([record(entry) for entry in entries], indent=1) + "\n")
    return 1 if any(entry["error"] for entry in entries) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
