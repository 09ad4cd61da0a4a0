import math
import os
import re
import sys
from pathlib import Path

# n.x1.xldo.xpass.nsg13_hv_nmos d g s b x1.xldo.xpass:sg13g2_hv_nmos_psp w=...
DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_hv_[np]mos\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_hv_([np])mos\S*\s")


class StressError(Exception):
    pass


# READING
def read(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    return path.read_text()


def devices_from_text(text):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, bulk, kind = match.groups()
            found.append({"name": name, "kind": kind, "d": drain, "g": gate, "s": source, "b": bulk})
    if not found:
        raise StressError("the expanded listing names no hv device")
    return found


def values_from_text(text):
    lines = text.splitlines()
    try:
        start = lines.index("Variables:")
        middle = lines.index("Values:")
    except ValueError:
        raise StressError("the operating point is not an ASCII raw file") from None
    names = []
    for line in lines[start + 1:middle]:
        words = line.split()
        if len(words) != 3:
            raise StressError(f"unreadable variable line '{line}'")
        names.append(words[1])
    words = " ".join(lines[middle + 1:]).split()
    if len(words) != len(names) + 1:
        raise StressError(f"{len(words) - 1} values for {len(names)} variables")
    values = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise StressError(f"'{word}' is not a number") from None
        if not math.isfinite(value):
            raise StressError(f"{name} is not finite")
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            values[match.group(1)] = value
    values["0"] = 0.0
    return values


# STRESS
def stress(found, node):
    """Largest gate-source, gate-drain and drain-source voltage, and largest reverse
    bias of a junction to the bulk, with the device and terminal pair of each."""
    def level(net):
        if net not in node:
            raise StressError(f"no voltage for node {net}")
        return node[net]

    terminal = (-1.0, None)
    junction = (-1.0, None)
    for device in found:
        drain, gate, source, bulk = (level(device[key]) for key in "dgsb")
        for pair, value in (("gs", gate - source), ("gd", gate - drain), ("ds", drain - source)):
            if abs(value) > terminal[0]:
                terminal = (abs(value), f"{device['name']} v{pair}")
        # reverse bias: n+ above the p bulk for NMOS, p+ below the n well for PMOS, and
        # the PMOS well above the substrate
        sign = 1.0 if device["kind"] == "n" else -1.0
        reverse = [("db", sign * (drain - bulk)), ("sb", sign * (source - bulk))]
        if device["kind"] == "p":
            reverse.append(("well", bulk))
        for pair, value in reverse:
            if value > junction[0]:
                junction = (value, f"{device['name']} v{pair}")
    return terminal, junction


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = devices_from_text(read(folder / "expanded.txt"))
        terminal, junction = stress(found, values_from_text(read(folder / "hv_stress.raw")))
    except StressError as error:
        print(f"hv_stress: {error}", file=sys.stderr)
        return 1
    print(f"largest terminal voltage: {terminal[1]}")
    print(f"largest junction reverse bias: {junction[1]}")
    print(f"hv_devices = {len(found)}")
    print(f"terminal_max_v = {terminal[0]:.6g}")
    print(f"junction_max_v = {junction[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
