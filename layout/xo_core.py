import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYERS, Canvas, Mos as KitMos, um  # noqa: E402

# SIZES
# Device values as in spice/xo_core.spice, xo_amp.spice and xo_cap_array.spice.
UNIT = 9.56                    # array unit cap_cmim
PITCH = 11.45                  # unit site, 0.6 um between the 10.85 um bottom plates (Mn.f)
CHANNEL = 12.6                 # bus channel on the axis, for the two centre columns
BUS_WIDTH = {3: 1.5, 4: 1.86, 5: 1.96}  # big bits' column buses, widened to their share of residual
SWITCH_FINGER = 1.75           # switch finger, two a unit
SWITCH_LENGTH = 0.13
HOLD = (0.5, 0.5)              # hold PMOS w, l
PLATE_RESISTOR = (46.16, 1)    # rhigh l, b: 93 um unbent
FIXED_IN = (68.0, 37.55)       # two pieces on xi, cap_cmim w, l
FIXED_OUT = (68.0, 45.68)      # two pieces on xo
COUPLE = (67.5, 49.33)         # 5 pF, xi to the NMOS gate
BYPASS = (68.0, 19.06)         # vhalf
AMP_N = (128.0, 0.5, 64)       # w, l, ng
AMP_P = (480.0, 0.5, 120)
DIODE = (2.0, 0.5, 1)
GATE_OFF = (1.0, 0.13, 1)
INPUT_OFF = (1.0, 0.13, 1)
INVERT_N = (0.5, 0.13, 1)
INVERT_P = (1.0, 0.13, 1)
HEADER = (2.0, 0.13, 1)
FEEDBACK = (14.17, 103)        # rhigh l, b: 1543 um unbent, 5 Mohm
BIAS = (4.03, 65)              # 310 um unbent, 1 Mohm
DIVIDER_TOP = (9.92, 3)        # 41.7 um unbent
DIVIDER_BOTTOM = (12.22, 3)    # 50.9 um unbent

# GRID
# Rows alternate between the pins and mirror about the horizontal axis, so the point
# reflection about the centre maps every xi site onto an xi site and every xo site onto
# an xo site. Each array then has 64 sites about the one shared centre: 63 units and a
# grounded unit opposite bit 0.
ROWS = ["xi", "xo", "xi", "xo", "xo", "xi", "xo", "xi"]      # bottom to top
COLUMN_BITS = [5, 4, 5, 3, 5, 4, 5, None, None, 5, 4, 5, 3, 5, 4, 5]
CENTRE = {
    (0, 7): 2, (7, 8): 2, (7, 7): 2, (0, 8): 2, (5, 7): 1, (2, 8): 1, (2, 7): 0, (5, 8): "fixed",
    (1, 8): 2, (6, 7): 2, (6, 8): 2, (1, 7): 2, (4, 8): 1, (3, 7): 1, (3, 8): 0, (4, 7): "fixed",
}

canvas = Canvas("xo_core")
layout, core = canvas.layout, canvas.cell
box, square, hwire, vwire = canvas.box, canvas.square, canvas.hwire, canvas.vwire
via, via_array, label, pcell = canvas.via, canvas.via_array, canvas.label, canvas.pcell


def Mos(kind, x, y, size, gate_side):
    return KitMos(canvas, kind, x, y, size, gate_side)


def site_x(column):
    return (column - 8) * PITCH + (CHANNEL / 2 if column >= 8 else -CHANNEL / 2)


# VERTICAL PLAN
AMP_RAIL = 0.3                 # ptap rail under the amplifier
AMP_N_Y = 2.0
AMP_P_Y = 7.6
AMP_TAP = AMP_P_Y + 4.6        # ntap rail over the PMOS
CODE_Y = [AMP_TAP + 3.2 + 0.6 * bit for bit in range(6)]
SWITCH_Y = CODE_Y[5] + 1.0
SWITCH_RAIL = SWITCH_Y + SWITCH_FINGER + 0.5
VHALF_Y = SWITCH_RAIL + 1.6
GRID_Y = VHALF_Y + 0.6


def site_y(row):
    return GRID_Y + (row + 1) * PITCH


TOP = site_y(9)
VSS_X = -site_x(-1) + 4.0      # vss verticals beside the ring
COLLECTOR_Y = {}
# The pins take turns at the lower collector, bit by bit, so neither has the longer buses.
for index, key in enumerate([(pin, bit) for bit in range(6)
                             for pin in (("xi", "xo") if bit % 2 == 0 else ("xo", "xi"))]):
    COLLECTOR_Y[key] = site_y(-1) + 0.7 + 0.65 * index
SHIELD_Y = site_y(-1) + PITCH - 1.5    # vss shields drop to the ring above the collectors


# UNIT GRID
def net_of(row, column):
    return CENTRE.get((row, column), COLUMN_BITS[column])


def nets_in(pin, column):
    return sorted({net_of(row, column) for row in range(8) if ROWS[row] == pin},
                  key=lambda item: -1 if item == "fixed" else item, reverse=True)


# Channel lines from the axis outwards, each half alike: the column's own pin ("near")
# and the other pin ("far"). Every bus has the other pin's buses or vss beside it, never
# its own pin's, because a neighbour on the same pin couples the two bits and makes the
# small bits heavy. The same bit of the two pins always has a vss line between, the
# grounded centre unit's bus at 3.5 being one.
CHANNEL_LINES = {("near", 2): 0.8, ("far", 1): 1.7, ("near", 0): 2.6, ("far", "fixed"): 3.5,
                 ("near", 1): 4.4, ("far", 2): 5.3}


def track_x(pin, net, column):
    # The centre columns hold eight nets a side. Their buses run in a channel on the axis,
    # not under the units, so that no small-bit plate lies over five other buses.
    if column in (7, 8):
        side = "near" if (pin == "xi") == (column == 7) else "far"
        offset = CHANNEL_LINES[(side, net)]
        return -offset if column == 7 else offset
    centre = site_x(column) + PITCH / 2
    spread = BUS_WIDTH.get(net, 0.2) / 2 + 0.65
    return centre - spread if pin == "xi" else centre + spread


def shield_x(column):
    if column in (7, 8):
        return -CHANNEL_LINES[("far", "fixed")] if column == 7 else CHANNEL_LINES[("far", "fixed")]
    return site_x(column) + PITCH / 2


tracks = {}
for row in range(8):
    pin = ROWS[row]
    for column in range(16):
        net = net_of(row, column)
        pcell("cmim", site_x(column) + 0.9, site_y(row) + 0.9, w=um(UNIT), l=um(UNIT))
        x = track_x(pin, net, column)
        y = site_y(row) + PITCH / 2
        if column in (7, 8):
            edge = site_x(7) + PITCH - 0.7 if column == 7 else site_x(8) + 0.7
            via(edge, y, "Metal3", "Metal5")
            hwire("Metal3", edge, x, y)
            via(x, y, "Metal3", "Metal4")
        else:
            via(x, y, "Metal4", "Metal5")
        key = (pin, net, x)
        tracks[key] = (min(tracks.get(key, (y, y))[0], y), max(tracks.get(key, (y, y))[1], y))
    box("TopMetal1", site_x(0) + 1.115, site_y(row) + 1.115, site_x(15) + 9.935, site_y(row) + 9.935)

# column buses, drawn to the collectors under the bottom ring; the grounded centre units
# go up to the top ring instead. A bus and its mirror image on the other pin end on the
# same row, so both pins see the same wiring.
ends = {}
for (pin, net, x), (low, high) in tracks.items():
    key = (net, round(abs(x), 3))
    ends[key] = max(ends.get(key, high), high)
for (pin, net, x), (low, high) in tracks.items():
    high = ends[(net, round(abs(x), 3))]
    if net == "fixed":
        vwire("Metal4", x, low, site_y(8) + PITCH / 2, 0.2)
        via(x, site_y(8) + PITCH / 2, "Metal4", "Metal5")
    else:
        width = 0.2 if abs(x) < CHANNEL / 2 else BUS_WIDTH.get(net, 0.2)
        vwire("Metal4", x, COLLECTOR_Y[(pin, net)], high, width)
        via(x, COLLECTOR_Y[(pin, net)], "Metal2", "Metal4")

# vss shields between the two pins' buses, from the bottom ring to the top ring
for column in range(16):
    if column == 8:
        continue
    for x in ([shield_x(7), 0.0, shield_x(8)] if column == 7 else [shield_x(column)]):
        vwire("Metal4", x, SHIELD_Y, site_y(8) + PITCH / 2, 0.3)
        via(x, SHIELD_Y, "Metal4", "Metal5")
        via(x, site_y(8) + PITCH / 2, "Metal4", "Metal5")

# DUMMY RING
# Both plates of every ring unit go to vss: the bottom plates and the top plates are
# each merged round the ring, and TopVia1 joins them in the gaps between units.
ring = [(row, column) for row in range(-1, 9) for column in range(-1, 17)
        if row in (-1, 8) or column in (-1, 16)]
for row, column in ring:
    pcell("cmim", site_x(column) + 0.9, site_y(row) + 0.9, w=um(UNIT), l=um(UNIT))
for row in (-1, 8):
    box("Metal5", site_x(-1) + 0.3, site_y(row) + 0.3, site_x(17) - 0.3, site_y(row) + PITCH - 0.3)
    box("TopMetal1", site_x(-1) + 1.115, site_y(row) + 1.115, site_x(16) + 9.935, site_y(row) + 9.935)
    for column in range(0, 17):
        square("TopVia1", site_x(column), site_y(row) + PITCH / 2, 0.42)
for column in (-1, 16):
    box("Metal5", site_x(column) + 0.3, site_y(-1) + 0.3, site_x(column) + PITCH - 0.3, site_y(9) - 0.3)
    box("TopMetal1", site_x(column) + 1.115, site_y(-1) + 1.115, site_x(column) + 9.935, site_y(8) + 9.935)
    for row in range(0, 9):
        square("TopVia1", site_x(column) + PITCH / 2, site_y(row), 0.42)


# ARRAY EDGE
# Switches under the bottom ring, from the axis outwards in bit order. The plate
# resistors lie under the middle of the grid and the hold PMOS between the two arrays'
# switches, so that no bus runs out to the array's side.
def place(kind, x, y, width, sign, **params):
    return pcell(kind, x if sign > 0 else -x - width, y, **params)


def resistor_x(bit):
    return -2.4 - 2.0 * bit


def hold_x(bit):
    return resistor_x(bit) + 0.78


# Metal3 verticals through the ring band meet the buses' vias
blocked = sorted(set(round(value, 3) for (pin, net, x) in tracks for value in (x, -x)))
RAIL_GAP = 12.6                # rail kept off the holds' well


def clear_x(x, low, high):
    """Nearest x in [low, high] that is 0.6 um from every blocked vertical."""
    step = 0.01
    for distance in range(0, 4000):
        for candidate in (x + distance * step, x - distance * step):
            if low <= candidate <= high and all(abs(candidate - value) >= 0.6 for value in blocked):
                return candidate
    raise ValueError("no clear x near %g" % x)


collectors = {}
for pin, sign in (("xi", 1), ("xo", -1)):
    x = -RAIL_GAP - 0.4
    for bit in range(6):
        fingers = 2 ** (bit + 1)
        width = 0.3 + fingers * (SWITCH_LENGTH + 0.38)
        x -= width
        origin = x if sign > 0 else -x - width
        switch = Mos("nmos", origin, SWITCH_Y, (SWITCH_FINGER * fingers, SWITCH_LENGTH, fingers), "below")
        switch.extend(switch.strips[0::2], SWITCH_RAIL + 0.5)
        drains = switch.strips[1::2]
        switch.tap(drains, SWITCH_FINGER / 2)
        drain_y = SWITCH_Y + SWITCH_FINGER / 2
        outward = drains if sign < 0 else drains[::-1]
        stubs = sorted({clear_x(value, drains[0] - 0.8, drains[-1] + 0.8) for value in outward[::8]})
        hwire("Metal2", min(drains + stubs), max(drains + stubs), drain_y, 0.38)
        for stub in stubs:
            via(stub, drain_y, "Metal2", "Metal3")
            vwire("Metal3", stub, drain_y, COLLECTOR_Y[(pin, bit)])
            via(stub, COLLECTOR_Y[(pin, bit)], "Metal2", "Metal3")
        collectors.setdefault((pin, bit), []).extend(stubs)
        gate = switch.gates[len(switch.gates) // 2]
        vwire("Metal2", gate, switch.gate_via(gate, "Metal2"), CODE_Y[bit])
        via(gate, CODE_Y[bit], "Metal2", "Metal3")
        x -= 1.0

    for bit in range(6):
        resistor = resistor_x(bit)
        resistor_y = site_y(0) + 0.8
        place("rhigh", resistor, resistor_y, 1.18, sign, w="0.5u", l=um(PLATE_RESISTOR[0]), b=PLATE_RESISTOR[1])
        plate_end = sign * (resistor + 0.25)
        hold_end = sign * (resistor + 0.93)
        hold = Mos("pmos", sign * hold_x(bit) if sign > 0 else -hold_x(bit) - 1.18,
                   SWITCH_Y, (HOLD[0], HOLD[1], 1), "below")
        vhalf_strip = hold.strips[1] if sign > 0 else hold.strips[0]
        collectors[(pin, bit)].append(plate_end)
        # Metal1, clear of the channel buses' vias, through the gap in the rail
        vwire("Metal1", plate_end, resistor_y - 0.28, COLLECTOR_Y[(pin, bit)], 0.2)
        via(plate_end, COLLECTOR_Y[(pin, bit)], "Metal1", "Metal2")
        vwire("Metal1", hold_end, resistor_y - 0.28, SWITCH_Y + 0.3, 0.2)
        via(vhalf_strip, SWITCH_Y + 0.25, "Metal1", "Metal2")
        vwire("Metal2", vhalf_strip, SWITCH_Y + 0.25, VHALF_Y)
        gate = hold.gates[0]
        vwire("Metal2", gate, hold.gate_via(gate, "Metal2"), CODE_Y[bit])
        via(gate, CODE_Y[bit], "Metal2", "Metal3")


# hold well, tied to vhalf under the holds
box("NWell", hold_x(5) - 0.31, SWITCH_Y - 2.6, -hold_x(5) + 0.31, SWITCH_Y + 0.81)
pcell("ntap1", -0.5, SWITCH_Y - 2.2, w="1u", l="1u")
via(0.0, SWITCH_Y - 1.7, "Metal1", "Metal2")
vwire("Metal2", 0.0, SWITCH_Y - 1.7, VHALF_Y)

for (pin, bit), xs in collectors.items():
    xs = sorted(xs + [x for (track_pin, net, x) in tracks if track_pin == pin and net == bit])
    hwire("Metal2", xs[0], xs[-1], COLLECTOR_Y[(pin, bit)])
    # vias closer than a pad and a space would leave a notch in the line
    for left, right in zip(xs, xs[1:]):
        if right - left < 0.8:
            hwire("Metal2", left, right, COLLECTOR_Y[(pin, bit)], 0.38)

# switch rail, code lines and vhalf
for sign in (1, -1):
    place("ptap1", site_x(0) + 0.8, SWITCH_RAIL, -RAIL_GAP - site_x(0) - 0.8, sign,
          w=um(-RAIL_GAP - site_x(0) - 0.8), l="1u")
    hwire("Metal1", sign * VSS_X, sign * RAIL_GAP, SWITCH_RAIL + 0.5, 0.8)
for bit in range(6):
    hwire("Metal3", site_x(0), site_x(16), CODE_Y[bit])
    label("Metal3", site_x(0) + 0.2, CODE_Y[bit], "code%d" % bit)
hwire("Metal2", site_x(0), site_x(16), VHALF_Y)

# SIDE COLUMNS
# Fixed load pieces, xi's on the left and xo's on the right, under the pin trunks'
# TopMetal2. The coupling capacitor and the vhalf bypass take the bottom of each side.
EDGE = site_x(-1) - 0.6        # inner edge of the side MIM, TopMetal1 1.64 um off the ring's
COUPLE_BOTTOM = 1.44           # coupling capacitor's bottom plate reaches down to the NMOS gate line


def side_cap(sign, top, size, inset=0.0):
    width, length = size
    right = EDGE - inset
    left = right - width
    origin = left if sign > 0 else -right
    pcell("cmim", origin, top - length, w=um(width), l=um(length))
    return origin, top - length, origin + width, top


TRUNK = (site_x(-1) + 1.5, site_x(-1) + 9.5)
for pin, sign, pieces in (("xi", 1, FIXED_IN), ("xo", -1, FIXED_OUT)):
    top = TOP - 0.6
    plates = []
    for piece in range(2):
        plates.append(side_cap(sign, top, pieces))
        top -= pieces[1] + 2.0     # TopMetal1 1.64 um apart
    for x1, y1, x2, y2 in plates:
        inner = x2 + 0.6 if sign > 0 else x1 - 0.6
        box("Metal5", inner, y1 - 0.6, sign * (site_x(-1) + 0.4), y2 + 0.6)
    if pin == "xi":
        plates.append(side_cap(sign, COUPLE_BOTTOM + COUPLE[1], COUPLE, inset=0.5))
        couple = plates[-1]
    else:
        bypass = side_cap(sign, top, BYPASS)
        box("Metal5", bypass[0] - 0.6, bypass[1] - 0.6, -(site_x(-1) + 0.4), bypass[3] + 0.6)
    for x1, y1, x2, y2 in plates:
        middle = (y1 + y2) / 2
        inner = sign * TRUNK[0]
        box("TopMetal2", x1 + 1.5 if sign > 0 else inner, middle - 3.0, inner if sign > 0 else x2 - 1.5, middle + 3.0)
        steps = int((x2 - x1 - 4.0) / 2.5)
        for step in range(steps):
            square("TopVia2", x1 + 2.5 + 2.5 * step, middle, 0.9)

    # trunk and row feeders
    box("TopMetal2", sign * TRUNK[0], 0.0, sign * TRUNK[1], site_y(7) + PITCH - 1.0)
    for row in range(8):
        if ROWS[row] != pin:
            continue
        middle = site_y(row) + PITCH / 2
        box("TopMetal2", sign * TRUNK[0], middle - 2.0, sign * (site_x(0) + 6.0), middle + 2.0)
        for offset in (2.5, 4.5):
            square("TopVia2", sign * (site_x(0) + offset), middle, 0.9)
    label("TopMetal1", sign * (site_x(0) + 3.5), site_y(ROWS.index(pin)) + PITCH / 2, pin)

# AMPLIFIER
# The NMOS row is two halves of xn with the bias diode between two dummies at its
# centre, so the 64:1 mirror shares one centroid. xp lies above it on the axis, the xo
# drains are joined in a Metal3 sheet, and xi reaches the PMOS gate strap at both ends.
def row_width(fingers, length):
    return 0.3 + fingers * (length + 0.38)


ROW_GAP = 0.6
HALF = (AMP_N[0] / 2, AMP_N[1], AMP_N[2] // 2)
DUMMY = (DIODE[0], DIODE[1], 1)
row = [HALF, DUMMY, DIODE, DUMMY, HALF]
row_left = -(sum(row_width(size[2], size[1]) for size in row) + ROW_GAP * (len(row) - 1)) / 2
placed = []
x = row_left
for size in row:
    placed.append(Mos("nmos", x, AMP_N_Y, size, "below" if size is DUMMY else "above"))
    x = placed[-1].right + ROW_GAP
row_right = placed[-1].right
halves = (placed[0], placed[4])
diode = placed[2]
for half in halves:
    half.extend(half.strips[0::2], AMP_RAIL + 0.5)
    half.taps(half.strips[1::2], 0.55, 1.45)
    box("Metal2", half.strips[1] - 0.15, AMP_N_Y + 0.35, half.strips[-2] + 0.15, AMP_N_Y + 1.65)
    x = half.strips[1]
    while x < half.strips[-2]:
        square("Via2", x, AMP_N_Y + 1.0, 0.19)
        x += 1.0
for dummy in (placed[1], placed[3]):
    dummy.extend(dummy.strips, AMP_RAIL + 0.5)
    box("Metal1", dummy.strips[0] - 0.08, dummy.gate_y - 0.13, dummy.gates[0], dummy.gate_y + 0.13)
via(halves[0].gates[-1], halves[0].gate_y, "Metal1", "Metal2")
via(halves[1].gates[0], halves[1].gate_y, "Metal1", "Metal2")
hwire("Metal2", halves[0].gates[-1], halves[1].gates[0], halves[0].gate_y)

amp_p = Mos("pmos", -row_width(AMP_P[2], AMP_P[1]) / 2, AMP_P_Y, AMP_P, "below")
amp_p.extend(amp_p.strips[0::2], AMP_TAP + 0.5)
amp_p.taps(amp_p.strips[1::2], 0.6, 3.3)
box("Metal2", amp_p.strips[1] - 0.15, AMP_P_Y + 0.4, amp_p.strips[-2] + 0.15, AMP_P_Y + 3.5)

# xo sheet
box("Metal3", halves[0].strips[1] - 0.15, AMP_N_Y + 0.35, halves[1].strips[-2] + 0.15, AMP_P_Y + 3.5)
box("Metal3", amp_p.strips[1] - 0.15, AMP_P_Y + 0.4, amp_p.strips[-2] + 0.15, AMP_P_Y + 3.5)
x = amp_p.strips[1]
while x < amp_p.strips[-2]:
    for height in (0.9, 1.95, 3.0):
        square("Via2", x, AMP_P_Y + height, 0.19)
    x += 1.0
xo_vias = [amp_p.right - offset for offset in (20.0, 13.0)]
for x in xo_vias:
    via(x, AMP_P_Y + 2.0, "Metal3", "TopMetal2")
box("TopMetal2", xo_vias[0] - 5.0, AMP_P_Y, -TRUNK[0], AMP_P_Y + 4.0)

# xi onto both ends of the PMOS gate strap: TopMetal2 from the trunk on the left, and a
# TopMetal1 strap under the xo sheet's edge to the right end
xi_left = [amp_p.gates[0] + 2.36, amp_p.gates[0] + 12.36]
xi_right = [amp_p.right - 6.0, amp_p.right - 2.0]
for x in xi_left:
    via(x, amp_p.gate_y, "Metal1", "TopMetal2")
for x in xi_right:
    via(x, amp_p.gate_y, "Metal1", "TopMetal1")
box("TopMetal1", xi_left[0] - 0.95, amp_p.gate_y - 1.97, xi_right[-1] + 0.82, amp_p.gate_y - 0.33)
box("TopMetal2", TRUNK[0], amp_p.gate_y - 2.0, xi_left[-1] + 4.0, amp_p.gate_y + 2.0)

# input off, and the feedback resistor beyond it
input_off = Mos("pmos", amp_p.x - 4.55, AMP_P_Y, INPUT_OFF, "below")
input_off.extend([input_off.strips[1]], AMP_TAP + 0.5)
input_off.tap([input_off.strips[0]], 0.5)
via(input_off.strips[0], AMP_P_Y + 0.5, "Metal2", "TopMetal2")
en_y = 1.5
vwire("Metal2", input_off.gates[0], input_off.gate_via(input_off.gates[0], "Metal2"), en_y)
via(input_off.gates[0], en_y, "Metal2", "Metal4")

feedback_x = input_off.x - 72.5
feedback = pcell("rhigh", feedback_x, 1.0, w="0.5u", l=um(FEEDBACK[0]), b=FEEDBACK[1])
feedback_xi = feedback_x + 0.25
feedback_xo = feedback_x + 0.25 + 0.68 * FEEDBACK[1]
via(feedback_xi, 0.72, "Metal1", "Metal3")
trunk_middle = (TRUNK[0] + TRUNK[1]) / 2
hwire("Metal3", feedback_xi, trunk_middle, 0.72)
via(trunk_middle, 0.72, "Metal3", "TopMetal2")
via(feedback_xo, 0.72, "Metal1", "Metal3")
vwire("Metal3", feedback_xo, 0.72, AMP_P_Y + 2.0)
hwire("Metal3", feedback_xo, amp_p.strips[1], AMP_P_Y + 2.0)

# NMOS gate from the coupling capacitor
gate_y = halves[0].gate_y
hwire("Metal1", halves[0].gates[0] - 0.15, halves[0].gates[0] - 1.6, gate_y, 0.26)
via(halves[0].gates[0] - 1.6, gate_y, "Metal1", "Metal4")
hwire("Metal4", halves[0].gates[0] - 1.6, couple[2] - 1.5, gate_y)
via(couple[2] - 1.5, gate_y, "Metal4", "Metal5")

# rails and wells
gate_off = Mos("nmos", row_right + 2.2, AMP_N_Y, GATE_OFF, "above")
pcell("ptap1", row_left - 0.6, AMP_RAIL, w=um(gate_off.right + 0.6 - row_left), l="1u")
hwire("Metal1", row_left - 0.6, gate_off.right, AMP_RAIL + 0.5, 0.8)
bias_x = gate_off.right + 1.32
anchor = bias_x + 0.25 + 0.68 * BIAS[1] + 1.55 + row_width(1, DIODE[1])   # old diode's right edge
invert_n = Mos("nmos", anchor + 3.0, AMP_N_Y, INVERT_N, "above")
invert_p = Mos("pmos", anchor + 3.0, AMP_P_Y, INVERT_P, "below")
header = Mos("pmos", anchor + 5.0, AMP_P_Y, HEADER, "below")
WELL = (input_off.x - 0.5, header.right + 0.51)
pcell("ntap1", WELL[0] + 0.4, AMP_TAP, w=um(WELL[1] - WELL[0] - 0.8), l="1u")
hwire("Metal1", WELL[0] + 0.4, WELL[1] - 0.4, AMP_TAP + 0.5, 0.8)
box("NWell", WELL[0], AMP_P_Y - 0.31, WELL[1], AMP_TAP + 1.3)
label("Metal1", 0.0, AMP_TAP + 0.5, "vreg")
hwire("Metal1", -VSS_X, VSS_X + 2.0, -0.2)
for x in (row_left + 0.3, row_right - 0.3):
    vwire("Metal1", x, -0.2, AMP_RAIL + 0.5)
for sign in (1, -1):
    vwire("Metal1", sign * VSS_X, -0.2, SWITCH_RAIL + 0.5)
vwire("Metal1", VSS_X + 2.0, -0.2, bypass[1] + 1.0)
via(VSS_X + 2.0, bypass[1] + 1.0, "Metal1", "Metal5")

# NMOS gate to the bias resistor's far end and the disable switch; the near end is ibias
gate_end = halves[1].gates[-1] + 1.3
hwire("Metal1", halves[1].gates[-1] + 0.15, gate_end, gate_y, 0.26)
via(gate_end, gate_y, "Metal1", "Metal2")
gate_off.extend([gate_off.strips[0]], AMP_RAIL + 0.5)
gate_off.tap([gate_off.strips[1]], 0.5)
pcell("rhigh", bias_x, 0.9, w="0.5u", l=um(BIAS[0]), b=BIAS[1])
bias_ibias = bias_x + 0.25
bias_gate = bias_x + 0.25 + 0.68 * BIAS[1]
via(bias_gate, 0.62, "Metal1", "Metal2")
vwire("Metal2", gate_end, gate_y, AMP_N_Y + 0.5)
hwire("Metal2", gate_end, bias_gate, AMP_N_Y + 0.5)
vwire("Metal2", bias_gate, AMP_N_Y + 0.5, 0.62)

# bias diode: drain and gate on ibias, source on the rail
diode.extend([diode.strips[0]], AMP_RAIL + 0.5)
diode.extend([diode.strips[1]], diode.gate_y)
box("Metal1", diode.gates[0], diode.gate_y - 0.13, diode.strips[1] + 0.08, diode.gate_y + 0.13)
via(diode.strips[1], AMP_N_Y + 1.0, "Metal1", "Metal2")
vwire("Metal2", diode.strips[1], AMP_N_Y + 1.0, 0.62)
hwire("Metal2", diode.strips[1], bias_ibias, 0.62)
via(bias_ibias, 0.62, "Metal1", "Metal2")
label("Metal2", diode.strips[1], AMP_N_Y + 1.0, "ibias")

# old diode site: substrate tie for the enable inverter
pcell("ptap1", anchor + 0.5, AMP_N_Y, w="1u", l="2u")
vwire("Metal1", anchor + 1.0, -0.2, AMP_N_Y + 1.0, 0.5)

# enable inverter and plate-bias header
invert_n.extend([invert_n.strips[0]], -0.2)
invert_p.extend([invert_p.strips[0]], AMP_TAP + 0.5)
header.extend([header.strips[0]], AMP_TAP + 0.5)
vwire("Metal1", invert_n.gates[0], invert_n.gate_y, invert_p.gate_y)
invert_n.tap([invert_n.strips[1]], 0.25)
invert_p.tap([invert_p.strips[1]], 0.5)
vwire("Metal2", invert_n.strips[1], AMP_N_Y + 0.25, AMP_P_Y + 0.5)
header_gate = header.gate_via(header.gates[0], "Metal2")
hwire("Metal2", invert_n.strips[1], header.gates[0], header_gate)
enable_b = gate_off.gate_via(gate_off.gates[0], "Metal4")
via(invert_n.strips[1], AMP_N_Y + 0.25, "Metal2", "Metal4")
vwire("Metal4", invert_n.strips[1], AMP_N_Y + 0.25, enable_b)
hwire("Metal4", gate_off.gates[0], invert_n.strips[1], enable_b)
middle = (invert_n.gate_y + invert_p.gate_y) / 2
en_x = invert_n.x - 0.3
hwire("Metal1", en_x, invert_n.gates[0], middle, 0.26)
via(en_x, middle, "Metal1", "Metal3")
vwire("Metal3", en_x, middle, en_y)
via(en_x, en_y, "Metal3", "Metal4")
hwire("Metal4", input_off.gates[0], en_x, en_y)
label("Metal4", 0.0, en_y, "en")

# plate-bias divider
top_x = header.right + 2.0
bottom_x = top_x + 3.5
pcell("rhigh", top_x, 1.0, w="0.5u", l=um(DIVIDER_TOP[0]), b=DIVIDER_TOP[1])
pcell("rhigh", bottom_x, 1.0, w="0.5u", l=um(DIVIDER_BOTTOM[0]), b=DIVIDER_BOTTOM[1])
header.tap([header.strips[1]], 1.0)
via(top_x + 0.25, 0.72, "Metal1", "Metal2")
hwire("Metal2", header.strips[1], top_x - 0.6, AMP_P_Y + 1.0)
vwire("Metal2", top_x - 0.6, AMP_P_Y + 1.0, 0.72)
hwire("Metal2", top_x - 0.6, top_x + 0.25, 0.72)
vhalf_x = top_x + 0.25 + 0.68 * DIVIDER_TOP[1]
hwire("Metal1", vhalf_x, bottom_x + 0.25, 0.72, 0.26)
vwire("Metal1", bottom_x + 0.25 + 0.68 * DIVIDER_BOTTOM[1], 0.72, -0.2, 0.26)
via((vhalf_x + bottom_x + 0.25) / 2, 0.72, "Metal1", "Metal4")
vwire("Metal4", (vhalf_x + bottom_x + 0.25) / 2, 0.72, VHALF_Y)
via((vhalf_x + bottom_x + 0.25) / 2, VHALF_Y, "Metal2", "Metal4")

# bypass top plate, down to vhalf
island_x = bypass[0] + 1.5
box("TopMetal1", bypass[0] + 0.5, bypass[1] - 3.2, bypass[0] + 2.5, bypass[1] + 1.0)
via(island_x, bypass[1] - 2.2, "Metal4", "TopMetal1")
hwire("Metal4", (vhalf_x + bottom_x + 0.25) / 2, island_x, bypass[1] - 2.2)

# VSS RETURN
# Resistance between the switches' sources is in series with the load, and the
# capacitance-only extraction cannot see it. Both switch rails and the amplifier's tap
# rail therefore reach a Metal5 band on the dummy ring through multi-cut stacks wherever
# the lower metals leave room, and the pin is the ring's TopMetal1.
def free_spans(y1, y2, x1, x2, margin=0.25, layers=("Metal2", "Metal3", "Metal4")):
    window = pya.DBox(x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    taken = []
    for name in layers:
        index = layout.layer(*LAYERS[name])
        for shape in core.begin_shapes_rec_touching(index, window).each():
            bounds = shape.shape().dbbox().transformed(shape.dtrans())
            if bounds.top > window.bottom and bounds.bottom < window.top:
                taken.append((bounds.left - margin, bounds.right + margin))
    spans, start = [], x1
    for left, right in sorted(taken):
        if left > start:
            spans.append((start, min(left, x2)))
        start = max(start, right)
    if start < x2:
        spans.append((start, x2))
    return [(left, right) for left, right in spans if right - left >= 1.0]


rail_y = SWITCH_RAIL + 0.5
band_top = GRID_Y + 0.5
box("Metal5", site_x(-1) + 0.3, rail_y - 0.4, site_x(17) - 0.3, band_top)
# both sides' spans are found before either is drawn, or the first side's stacks
# would fill the second side's window
spans = [span for x1, x2 in ((RAIL_GAP + 0.4, site_x(17) - 0.8), (-site_x(17) + 0.8, -RAIL_GAP - 0.4))
         for span in free_spans(rail_y - 0.4, rail_y + 0.4, x1, x2)]
for left, right in spans:
    via_array(left, rail_y - 0.4, right, rail_y + 0.4, "Metal1", "Metal5")

STRAPS = (-24.0, -12.0, 12.0, 24.0)
for x in STRAPS:
    box("Metal1", x - 1.5, -0.6, x + 1.5, AMP_RAIL + 0.9)
    via_array(x - 1.5, -0.6, x + 1.5, 0.2, "Metal1", "Metal5")
    box("Metal5", x - 1.5, -0.6, x + 1.5, rail_y)
label("TopMetal1", site_x(-1) + PITCH / 2, site_y(-1) + PITCH / 2, "vss")

canvas.write()
