import os

import pya

# SIZES
# Device values as in spice/xo_core.spice, xo_amp.spice and xo_cap_array.spice.
UNIT = 9.65                    # array unit cap_cmim
PITCH = 11.45                  # unit site, 0.6 um between the 10.85 um bottom plates (Mn.f)
CHANNEL = 12.6                 # bus channel on the axis, for the two centre columns
BUS_WIDTH = {3: 1.5, 4: 1.86, 5: 1.96}  # big bits' column buses, widened to their share of residual
SWITCH_FINGER = 1.75           # switch finger, two a unit
SWITCH_LENGTH = 0.13
HOLD = (0.5, 0.5)              # hold PMOS w, l
PLATE_RESISTOR = (46.16, 1)    # rhigh l, b: 93 um unbent
FIXED_IN = (68.0, 37.04)       # two pieces on xi, cap_cmim w, l
FIXED_OUT = (68.0, 45.25)      # two pieces on xo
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

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {   # cut above each layer: name, size, pad below, pad above
    "Metal1": ("Via1", 0.19, 0.3, 0.38),          # pads at the minimum areas
    "Metal2": ("Via2", 0.19, 0.38, 0.38),
    "Metal3": ("Via3", 0.19, 0.38, 0.38),
    "Metal4": ("Via4", 0.19, 0.38, 0.38),
    "Metal5": ("TopVia1", 0.42, 0.62, 1.64),
    "TopMetal1": ("TopVia2", 0.9, 1.9, 2.0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
core = layout.create_cell("xo_core")


def box(name, x1, y1, x2, y2):
    core.shapes(layout.layer(*LAYERS[name])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(name, x1, x2, y, width=0.3):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(x, y, lower, upper):
    for name in STACK[STACK.index(lower):STACK.index(upper)]:
        cut, size, below, above = CUTS[name]
        square(name, x, y, below)
        square(cut, x, y, size)
        square(STACK[STACK.index(name) + 1], x, y, above)


def label(name, x, y, text):
    core.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def um(value):
    return "%gu" % value


class Mos:
    """A kit MOS with its gates strapped in poly on one side and its fingers listed."""

    def __init__(self, kind, x, y, size, gate_side):
        width, length, fingers = size
        pcell(kind, x, y, w=um(width), l=um(length), ng=fingers)
        self.x, self.y = x, y
        self.finger = width / fingers
        self.pitch = length + 0.38
        self.strips = [x + 0.15 + i * self.pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + i * self.pitch for i in range(fingers)]
        self.right = x + 0.3 + fingers * self.pitch
        if gate_side == "below":
            self.gate_y = y - 0.33
        else:
            self.gate_y = y + self.finger + 0.33
        box("GatPoly", self.gates[0] - 0.15, self.gate_y - 0.15, self.gates[-1] + 0.15, self.gate_y + 0.15)
        for gate in self.gates:
            square("Cont", gate, self.gate_y, 0.16)
        box("Metal1", self.gates[0] - 0.15, self.gate_y - 0.13, self.gates[-1] + 0.15, self.gate_y + 0.13)

    def tap(self, strips, y):
        """Via1 on each listed strip at height y above the device's origin."""
        for strip in strips:
            box("Metal1", strip - 0.105, self.y + y - 0.145, strip + 0.105, self.y + y + 0.145)
            square("Via1", strip, self.y + y, 0.19)

    def gate_via(self, x, upper, reach=0.45):
        """Gate strap carried out in Metal1 by reach, then a via up; gives the via's y."""
        y = self.gate_y - reach if self.gate_y < self.y else self.gate_y + reach
        vwire("Metal1", x, self.gate_y, y, 0.3)
        via(x, y, "Metal1", upper)
        return y

    def taps(self, strips, low, high):
        """A column of Via1 on each listed strip, from height low to high."""
        count = int((high - low) / 0.45) + 1
        for strip in strips:
            box("Metal1", strip - 0.105, self.y + low - 0.145, strip + 0.105, self.y + high + 0.145)
            for step in range(count):
                square("Via1", strip, self.y + low + step * (high - low) / max(count - 1, 1), 0.19)

    def extend(self, strips, y):
        """Metal1 strips carried past the active edge to height y."""
        for strip in strips:
            box("Metal1", strip - 0.08, self.y + self.finger / 2, strip + 0.08, y)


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
for index, key in enumerate([(pin, bit) for bit in range(6) for pin in ("xi", "xo")]):
    COLLECTOR_Y[key] = site_y(-1) + 0.7 + 0.65 * index


# UNIT GRID
def net_of(row, column):
    return CENTRE.get((row, column), COLUMN_BITS[column])


def nets_in(pin, column):
    return sorted({net_of(row, column) for row in range(8) if ROWS[row] == pin},
                  key=lambda item: -1 if item == "fixed" else item, reverse=True)


def track_x(pin, net, column):
    # The centre columns hold eight nets a side. Their buses run in a channel on the axis,
    # not under the units, so that no small-bit plate lies over five other buses.
    if column in (7, 8):
        first = (pin == "xi") == (column == 7)
        index = nets_in(pin, column).index(net)
        offset = (0.5 if first else 1.5) + 2.0 * index
        return -offset if column == 7 else offset
    centre = site_x(column) + PITCH / 2
    return centre - 1.1 if pin == "xi" else centre + 1.1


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
# go up to the top ring instead
for (pin, net, x), (low, high) in tracks.items():
    if net == "fixed":
        vwire("Metal4", x, low, site_y(8) + PITCH / 2, 0.2)
        via(x, site_y(8) + PITCH / 2, "Metal4", "Metal5")
    else:
        width = 0.2 if abs(x) < CHANNEL / 2 else BUS_WIDTH.get(net, 0.2)
        vwire("Metal4", x, COLLECTOR_Y[(pin, net)], high, width)
        via(x, COLLECTOR_Y[(pin, net)], "Metal2", "Metal4")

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
blocked = sorted(set(round(x, 3) for (pin, net, x) in tracks))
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
        stubs = sorted({clear_x(value, drains[0] - 0.8, drains[-1] + 0.8) for value in drains[::8]})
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
    xs = xs + [x for (track_pin, net, x) in tracks if track_pin == pin and net == bit]
    hwire("Metal2", min(xs), max(xs), COLLECTOR_Y[(pin, bit)])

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
# xn and xp on the axis, the xo drains joined in a Metal3 sheet, xi from TopMetal2 onto
# the PMOS gate strap, and the small devices to the right.
amp_n = Mos("nmos", -(0.3 + AMP_N[2] * (AMP_N[1] + 0.38)) / 2, AMP_N_Y, AMP_N, "above")
amp_n.extend(amp_n.strips[0::2], AMP_RAIL + 0.5)
amp_n.taps(amp_n.strips[1::2], 0.55, 1.45)
box("Metal2", amp_n.strips[1] - 0.15, AMP_N_Y + 0.35, amp_n.strips[-2] + 0.15, AMP_N_Y + 1.65)
amp_p = Mos("pmos", -(0.3 + AMP_P[2] * (AMP_P[1] + 0.38)) / 2, AMP_P_Y, AMP_P, "below")
amp_p.extend(amp_p.strips[0::2], AMP_TAP + 0.5)
amp_p.taps(amp_p.strips[1::2], 0.6, 3.3)
box("Metal2", amp_p.strips[1] - 0.15, AMP_P_Y + 0.4, amp_p.strips[-2] + 0.15, AMP_P_Y + 3.5)

# xo sheet
box("Metal3", amp_n.strips[1] - 0.15, AMP_N_Y + 0.35, amp_n.strips[-2] + 0.15, AMP_P_Y + 3.5)
box("Metal3", amp_p.strips[1] - 0.15, AMP_P_Y + 0.4, amp_p.strips[-2] + 0.15, AMP_P_Y + 3.5)
x = amp_n.strips[1]
while x < amp_n.strips[-2]:
    square("Via2", x, AMP_N_Y + 1.0, 0.19)
    x += 1.0
x = amp_p.strips[1]
while x < amp_p.strips[-2]:
    for height in (0.9, 1.95, 3.0):
        square("Via2", x, AMP_P_Y + height, 0.19)
    x += 1.0
for x in (35.0, 42.0, 49.0):
    via(x, AMP_P_Y + 2.0, "Metal3", "TopMetal2")
box("TopMetal2", 30.0, AMP_P_Y, -TRUNK[0], AMP_P_Y + 4.0)

# xi onto the PMOS gates, and the feedback resistor's xi end
for x in (-50.0, -40.0):
    via(x, amp_p.gate_y, "Metal1", "TopMetal2")
box("TopMetal2", TRUNK[0], amp_p.gate_y - 2.0, -36.0, amp_p.gate_y + 2.0)
feedback = pcell("rhigh", -130.0, 1.0, w="0.5u", l=um(FEEDBACK[0]), b=FEEDBACK[1])
feedback_xi = -130.0 + 0.25
feedback_xo = -130.0 + 0.25 + 0.68 * FEEDBACK[1]
via(feedback_xi, 0.72, "Metal1", "Metal3")
trunk_middle = (TRUNK[0] + TRUNK[1]) / 2
hwire("Metal3", feedback_xi, trunk_middle, 0.72)
via(trunk_middle, 0.72, "Metal3", "TopMetal2")
via(feedback_xo, 0.72, "Metal1", "Metal3")
vwire("Metal3", feedback_xo, 0.72, AMP_P_Y + 2.0)
hwire("Metal3", feedback_xo, amp_p.strips[1], AMP_P_Y + 2.0)

# input off
input_off = Mos("pmos", -57.5, AMP_P_Y, INPUT_OFF, "below")
input_off.extend([input_off.strips[1]], AMP_TAP + 0.5)
input_off.tap([input_off.strips[0]], 0.5)
via(input_off.strips[0], AMP_P_Y + 0.5, "Metal2", "TopMetal2")
en_y = 1.5
vwire("Metal2", input_off.gates[0], input_off.gate_via(input_off.gates[0], "Metal2"), en_y)
via(input_off.gates[0], en_y, "Metal2", "Metal4")

# NMOS gate from the coupling capacitor
gate_y = amp_n.gate_y
hwire("Metal1", amp_n.gates[0] - 0.15, amp_n.gates[0] - 1.6, gate_y, 0.26)
via(amp_n.gates[0] - 1.6, gate_y, "Metal1", "Metal4")
hwire("Metal4", amp_n.gates[0] - 1.6, couple[2] - 1.5, gate_y)
via(couple[2] - 1.5, gate_y, "Metal4", "Metal5")

# rails and wells
pcell("ptap1", -32.0, AMP_RAIL, w="64.3u", l="1u")
hwire("Metal1", -32.0, 32.3, AMP_RAIL + 0.5, 0.8)
WELL = (-58.0, 86.5)
pcell("ntap1", WELL[0] + 0.4, AMP_TAP, w=um(WELL[1] - WELL[0] - 0.8), l="1u")
hwire("Metal1", WELL[0] + 0.4, WELL[1] - 0.4, AMP_TAP + 0.5, 0.8)
box("NWell", WELL[0], AMP_P_Y - 0.31, WELL[1], AMP_TAP + 1.3)
label("Metal1", 0.0, AMP_TAP + 0.5, "vreg")
label("Metal1", 0.0, AMP_RAIL + 0.5, "vss")
hwire("Metal1", -VSS_X, VSS_X + 2.0, -0.2)
for x in (-31.0, 31.0):
    vwire("Metal1", x, -0.2, AMP_RAIL + 0.5)
for sign in (1, -1):
    vwire("Metal1", sign * VSS_X, -0.2, SWITCH_RAIL + 0.5)
vwire("Metal1", VSS_X + 2.0, -0.2, bypass[1] + 1.0)
via(VSS_X + 2.0, bypass[1] + 1.0, "Metal1", "Metal5")

# NMOS gate to the bias resistor and the disable switch
gate_end = amp_n.gates[-1] + 1.3
hwire("Metal1", amp_n.gates[-1] + 0.15, gate_end, gate_y, 0.26)
via(gate_end, gate_y, "Metal1", "Metal2")
gate_off = Mos("nmos", 30.5, AMP_N_Y, GATE_OFF, "above")
gate_off.extend([gate_off.strips[0]], AMP_RAIL + 0.5)
gate_off.tap([gate_off.strips[1]], 0.5)
bias_x = 33.0
pcell("rhigh", bias_x, 0.9, w="0.5u", l=um(BIAS[0]), b=BIAS[1])
bias_gate = bias_x + 0.25
bias_ibias = bias_x + 0.25 + 0.68 * BIAS[1]
via(bias_gate, 0.62, "Metal1", "Metal2")
vwire("Metal2", gate_end, gate_y, AMP_N_Y + 0.5)
hwire("Metal2", gate_end, bias_gate, AMP_N_Y + 0.5)
vwire("Metal2", bias_gate, AMP_N_Y + 0.5, 0.62)

# bias diode
diode = Mos("nmos", bias_ibias + 1.55, AMP_N_Y, DIODE, "above")
pcell("ptap1", diode.right + 0.5, AMP_N_Y, w="1u", l="2u")
hwire("Metal1", diode.strips[1], diode.right + 1.0, AMP_N_Y + 0.9, 0.3)
vwire("Metal1", diode.right + 1.0, -0.2, AMP_N_Y + 1.0, 0.5)
diode.extend([diode.strips[0]], diode.gate_y)
box("Metal1", diode.strips[0] - 0.08, diode.gate_y - 0.13, diode.gates[0], diode.gate_y + 0.13)
via(bias_ibias, 0.62, "Metal1", "Metal2")
diode.tap([diode.strips[0]], 1.0)
vwire("Metal2", bias_ibias, 0.62, AMP_N_Y + 1.0)
hwire("Metal2", bias_ibias, diode.strips[0], AMP_N_Y + 1.0)
label("Metal2", diode.strips[0], AMP_N_Y + 1.0, "ibias")

# enable inverter and plate-bias header
invert_n = Mos("nmos", diode.right + 3.0, AMP_N_Y, INVERT_N, "above")
invert_p = Mos("pmos", diode.right + 3.0, AMP_P_Y, INVERT_P, "below")
header = Mos("pmos", diode.right + 5.0, AMP_P_Y, HEADER, "below")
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

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/xo_core.gds")
