import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_geometry import Core, GeometryError  # noqa: E402

PINS = ("xi", "xo")
BITS = range(6)
TOLERANCE = 0.01               # um, for a reflected site


def classify(core):
    """Each array unit as (pin, class, x, y): class is the bit whose switch gate sits on
    the unit's bottom plate, or 'fixed' for a unit with its bottom plate on vss."""
    codes = {"code%d" % bit: bit for bit in BITS}
    placed = []
    for x, y, top, bottom in core.units()[1]:
        pin = core.name_of(top)
        if pin not in PINS:
            continue
        if core.name_of(bottom) == "vss":
            placed.append((pin, "fixed", x, y))
            continue
        if bottom is None:
            raise GeometryError("the unit at (%.2f, %.2f) has no bottom plate" % (x, y))
        bits = {codes[name] for name in core.gate_names(bottom) if name in codes}
        if len(bits) != 1:
            raise GeometryError("the unit at (%.2f, %.2f) reaches %d code gates" % (x, y, len(bits)))
        placed.append((pin, bits.pop(), x, y))
    if not placed:
        raise GeometryError("no unit has its top plate on xi or xo")
    return placed


def partner(kind):
    # bit 0 and the pin's grounded unit take the two sites nearest the centre
    return {0: "fixed", "fixed": 0}.get(kind, kind)


def judge(placed):
    """Units that break the binary count of each pin and bit, and units whose point
    reflection about the grid centre does not hold the matching unit of the same pin."""
    xs = [x for _, _, x, _ in placed]
    ys = [y for _, _, _, y in placed]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    count_errors = {}
    for pin in PINS:
        for kind in list(BITS) + ["fixed"]:
            expected = 1 if kind == "fixed" else 2 ** kind
            found = sum(1 for unit in placed if unit[0] == pin and unit[1] == kind)
            if found != expected:
                count_errors[(pin, kind)] = abs(found - expected)
    breaks = []
    for pin, kind, x, y in placed:
        reflected = (2 * centre[0] - x, 2 * centre[1] - y)
        match = [unit for unit in placed
                 if abs(unit[2] - reflected[0]) < TOLERANCE and abs(unit[3] - reflected[1]) < TOLERANCE]
        if not match or match[0][0] != pin or match[0][1] != partner(kind):
            breaks.append((pin, kind, x, y))
    return centre, count_errors, breaks


def main(arguments):
    gds = arguments[1] if len(arguments) > 1 else "build/gds/xo_core.gds"
    try:
        placed = classify(Core(gds, "xo_core"))
        centre, count_errors, breaks = judge(placed)
    except GeometryError as error:
        print("array_placement: %s" % error, file=sys.stderr)
        return 1
    print("units read: %d, grid centre (%.3f, %.3f)" % (len(placed), centre[0], centre[1]))
    for pin in PINS:
        counts = ["%s:%d" % (kind, sum(1 for unit in placed if unit[0] == pin and unit[1] == kind))
                  for kind in list(BITS) + ["fixed"]]
        print("%s units by bit %s" % (pin, " ".join(counts)))
    for (pin, kind), error in sorted(count_errors.items(), key=str):
        print("count off: %s bit %s by %d" % (pin, kind, error))
    for pin, kind, x, y in breaks:
        print("not point-symmetric: %s bit %s at (%.2f, %.2f)" % (pin, kind, x, y))
    print("count_errors = %d" % sum(count_errors.values()))
    print("symmetry_breaks = %d" % len(breaks))
    print("placement_errors = %d" % (sum(count_errors.values()) + len(breaks)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
