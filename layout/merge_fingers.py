import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
GRID = 1e-10                   # finger widths are compared on this grid
TOLERANCE = 1e-5               # relative, for sums printed to six digits


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words, line_number, merged=False):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"line {line_number}: '{word}' is not a parameter")
        values[name.lower()] = value
    missing = [name for name in SUMMED + ("l",) if name not in values]
    if missing:
        raise MergeError(f"line {line_number}: transistor without {', '.join(missing)}")
    if "m" in values or ("ng" in values and not merged):
        raise MergeError(f"line {line_number}: transistor already has ng or m")
    return values


def transistor(line, line_number, merged=False):
    """A MOS line as (nets, model, parameters), or None for any other line."""
    words = line.split()
    if line.startswith("+"):
        raise MergeError(f"line {line_number}: continuation lines are not read")
    if words and words[0][0] in "xX" and len(words) > 5 and words[5] in MOS:
        return words[1:5], words[5], parameters(words[6:], line_number, merged)
    return None


def transistors(text, merged=False):
    found = [transistor(line, index, merged) for index, line in enumerate(text.splitlines(), start=1)]
    return [item for item in found if item is not None]


def finger_width(values):
    fingers = number(values.get("ng", "1"))
    if fingers < 1 or fingers != int(fingers):
        raise MergeError(f"ng={values['ng']} is not a count of fingers")
    return round(number(values["w"]) / fingers / GRID)


def merge(text):
    """Magic writes each finger as a transistor of its own; fingers that share all four
    nets, model, length and width become one instance with ng fingers and summed sizes."""
    lines = text.splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    order = []
    for line_number, line in enumerate(lines, start=1):
        found = transistor(line, line_number)
        if found is None:
            order.append(line)
            continue
        (drain, gate, source, bulk), model, values = found
        if drain > source:
            drain, source = source, drain
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        key = (drain, gate, source, bulk, model, number(values["l"]), finger_width(values))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(values)

    merged = []
    for index, item in enumerate(order):
        if isinstance(item, str):
            merged.append(item)
            continue
        drain, gate, source, bulk, model = item[:5]
        fingers = groups[item]
        total = {name: sum(number(values[name]) for values in fingers) for name in SUMMED}
        merged.append(
            f"xm{index} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} "
            f"l={fingers[0]['l']} ng={len(fingers)} as={total['as']:.6g} ad={total['ad']:.6g} "
            f"ps={total['ps']:.6g} pd={total['pd']:.6g}"
        )
    return "\n".join(merged) + "\n", sum(len(fingers) for fingers in groups.values()), len(groups)


def net_sums(text, merged=False):
    """Width on every terminal's net, and junction area and perimeter on the drain's and
    the source's net, by net, model, length and finger width. Merging may exchange drain
    and source, so as and ad (ps and pd) are summed on the net that they lie on."""
    sums = defaultdict(lambda: defaultdict(float))
    for (drain, gate, source, bulk), model, values in transistors(text, merged):
        kind = (model, number(values["l"]), finger_width(values))
        for net in (drain, gate, source, bulk):
            sums[(net,) + kind]["w"] += number(values["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            sums[(net,) + kind]["area"] += number(values[area])
            sums[(net,) + kind]["perimeter"] += number(values[perimeter])
    return sums


def compare(extracted, merged):
    """Fails unless every net carries the same sums in both netlists."""
    before = net_sums(extracted)
    after = net_sums(merged, merged=True)
    for key in sorted(set(before) | set(after), key=str):
        for name in ("w", "area", "perimeter"):
            old, new = before[key][name], after[key][name]
            if not math.isclose(old, new, rel_tol=TOLERANCE):
                net, model, length, width = key
                raise MergeError(
                    f"net {net} ({model}, l={length:g}, finger w={width * GRID:g}): "
                    f"{name} {old:.6g} extracted, {new:.6g} merged"
                )


def main(arguments):
    if len(arguments) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(arguments[1])
    try:
        if not source.is_file():
            raise MergeError(f"{source} is missing")
        extracted = source.read_text()
        text, fingers, devices = merge(extracted)
        compare(extracted, text)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = f"* generated by layout/merge_fingers.py from {source}: {fingers} fingers as {devices} transistors\n"
    Path(arguments[2]).write_text(header + text)
    print(f"merge_fingers: {fingers} fingers as {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
