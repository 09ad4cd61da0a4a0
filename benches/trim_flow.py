import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
VDDD_V = 1.2
STAGE = "ihp-sg13g2/trim_engine/base"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# ROUTING AND DRC
def route_violations(log, report):
    """Violations that the detailed router left: the last count in its log, or the entries
    of its DRC report where these are more."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ReportError("the routing log holds no violation count")
    return max(int(counts[-1]), len(re.findall(r"^\s*violation type:", report, re.MULTILINE)))


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from the router's last antenna check."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise ReportError("the antenna log holds no net and pin counts")
    return int(nets[-1]) + int(pins[-1])


def drc_violations(text):
    """Markers in KLayout's report database, as (rule markers, density markers). Density
    categories are those whose description names a density or a coverage ratio."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not a report database: {error}") from None
    if database.tag != "report-database":
        raise ReportError(f"the DRC report's root is {database.tag}, not report-database")
    density = set()
    for category in database.iter("category"):
        name, description = category.findtext("name"), category.findtext("description") or ""
        if name and re.search(r"density|coverage ratio", description, re.IGNORECASE):
            density.add(name)
    rules = 0
    found = 0
    items = database.find("items")
    for item in [] if items is None else items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if not name:
            raise ReportError("a DRC marker has no category")
        if name in density:
            found += 1
        else:
            rules += 1
    return rules, found


# TIMING
def worst_slack(text):
    """Worst setup or hold slack in ns from the timing run's slack report."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in ("setup_slack_ns", "hold_slack_ns"):
            continue
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise ReportError(f"the slack report reads '{line.strip()}'") from None
    missing = {"setup_slack_ns", "hold_slack_ns"} - set(found)
    if missing:
        raise ReportError(f"the slack report lacks {', '.join(sorted(missing))}")
    return min(found.values())


def setup_warnings(text):
    """Warnings of check_setup (unclocked registers, unconstrained ports, loops), each
    counted once, since the slack does not cover what they name."""
    return len(re.findall(r"^Warning", text, re.MULTILINE))


def derate_pct(text):
    """Least derate in percent that the timing session applied, early and late, on cell
    and net delays, read from the constraints it wrote back. A kind with no derate is 0."""
    applied = {}
    lines = [line for line in text.splitlines() if line.strip().startswith("set_timing_derate")]
    if not re.search(r"^\s*create_clock", text, re.MULTILINE):
        raise ReportError("the written constraints hold no clock, so they are not the timing run's")
    for line in lines:
        words = line.split()
        numbers = [word for word in words[1:] if not word.startswith("-")]
        try:
            factor = float(numbers[0])
        except (IndexError, ValueError):
            raise ReportError(f"cannot read '{line.strip()}'") from None
        edges = [edge for edge in ("early", "late") if f"-{edge}" in words] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        if "-cell_check" in words and "-cell_delay" not in words and "-net_delay" not in words:
            continue
        for edge in edges:
            for kind in kinds:
                share = factor - 1 if edge == "late" else 1 - factor
                applied[(edge, kind)] = min(applied.get((edge, kind), share), share)
    least = min(applied.get((edge, kind), 0.0) for edge in ("early", "late") for kind in ("cell", "net"))
    return 100 * least


# AREA
def die_um(text):
    """Die width and height in um from the routed DEF."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not die:
        raise ReportError("the DEF has no UNITS or rectangular DIEAREA")
    left, bottom, right, top = (int(value) / int(units.group(1)) for value in die.groups())
    return right - left, top - bottom


# POWER
def total_power_w(text):
    """Total power and its leakage part in watts from OpenSTA's report_power."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "Total" and len(words) >= 5:
            try:
                return float(words[4]), float(words[3])
            except ValueError:
                raise ReportError(f"the power report reads '{line.strip()}'") from None
    raise ReportError("the power report has no Total line")


# RUNS
def run(command, log, environment=None):
    with Path(log).open("w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})}).returncode
    if status != 0:
        raise ReportError(f"{' '.join(str(word) for word in command)} exited with {status}, see {log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_flow"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    # The flow starts from the RTL every time, because make would keep the stages of an older run.
    shutil.rmtree(work, ignore_errors=True)
    if "FLOW_HOME" not in os.environ:
        print("trim_flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    # Detailed routing took 7 of the flow's 11 minutes on two threads (signoff sim
    # trim_flow on commit c5487cf, alone on the machine).
    cores = os.environ.get("FLOW_CORES", "4")
    try:
        run([ROOT / "flow" / "run.sh", "finish", "drc"], folder / "flow.log",
            {"FLOW_WORK": str(work), "FLOW_CORES": cores})

        route_log = read(work / "logs" / STAGE / "5_2_route.log")
        routed = route_violations(route_log, read(reports / "5_route_drc.rpt"))
        antenna = antenna_violations(route_log)
        drc, density = drc_violations(read(reports / "6_drc.lyrdb"))
        width, height = die_um(read(results / "6_final.def"))

        slack = {}
        derate = []
        warnings = 0
        for corner in ("slow", "fast"):
            out = folder / corner
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", ROOT / "flow" / "timing.tcl"],
                f"{out}.log", {"TIMING_LIB": str(platform / LIBRARIES[corner]), "TIMING_OUT": str(out),
                               "RESULTS": str(results), "PROJECT_ROOT": str(ROOT)})
            slack[corner] = worst_slack(read(f"{out}.slack.rpt"))
            derate.append(derate_pct(read(f"{out}.applied.sdc")))
            warnings += setup_warnings(read(f"{out}.check.rpt"))

        out = folder / "idle.power.rpt"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", ROOT / "flow" / "power.tcl"],
            folder / "power.log", {"POWER_LIB": str(platform / LIBRARIES["typ"]), "POWER_OUT": str(out),
                                   "RESULTS": str(results), "PROJECT_ROOT": str(ROOT)})
        power, leakage = total_power_w(read(out))
    except ReportError as error:
        print(f"trim_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {routed}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"density_violations = {density}")
    print(f"violations = {routed + antenna + drc}")
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"derate_pct = {min(derate):.2f}")
    print(f"timing_setup_warnings = {warnings}")
    print(f"idle_ua = {1e6 * power / VDDD_V:.3f}")
    print(f"stopped_ua = {1e6 * leakage / VDDD_V:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
