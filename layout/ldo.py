import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CUTS, STACK, Canvas, Mos, um  # noqa: E402

# SIZES
# Device values as in spice/ldo.spice: w, l, fingers.
DECOUPLE = (100.0, 10.0, 10)    # a row each for xdecouple0-7
BLEEDER = (0.5, 65.0)           # rppd w, l
COMPENSATION_C = 75.0
COMPENSATION_R = (1.0, 18.0)    # rppd w, l
PASS = (400.0, 0.45, 40)
PULL_DOWN = (2.0, 0.5, 1)
HOLD_DOWN = (2.0, 8.0, 1)
HOLD_CLAMP = (1.0, 4.0, 1)
HOLD_UP = (0.5, 10.0, 63)       # rhigh w, l, b
BIAS = (2.0, 8.0, 1)
BIAS_SINK = (1.0, 8.0, 1)       # xbias_p_sink and xcascode_p_sink
DIODES = (2.0, 9.0, 2)          # the cascode_n diode stack, upper finger first
SINKS = (16.0, 8.0, 4)          # xsink_ref and xsink_fb, ABBA
CASCODE_N = (4.0, 1.0, 1)
PAIR = (340.0, 1.0, 34)         # 16 fingers each of xinput_ref and xinput_fb, one dummy at each end
PAIR_UNITS = "ABBA" * 4         # two fingers a unit, sharing the drain
TAIL = (28.0, 4.0, 4)
BIAS_P = (4.0, 4.0, 2)          # xbias_p_diode and xcascode_n_source sharing their vdd source
CASCODE_P_DIODE = (1.0, 4.0, 1)
LOADS = (16.0, 4.0, 4)          # xload_ref and xload_fb, ABBA
CASCODE_P = (8.0, 1.0, 2)


def width(size):
    return size[2] * (size[1] + 0.38) + 0.3


# FLOOR PLAN
# The decoupling grid fills the bottom with Cc over its left part. Above it, inside one
# substrate tap ring, lie the pass row (hold, pull-down, pass device, Rc) and the NMOS
# band of the amplifier; then the routing channel and the PMOS row with its two wells.
GRID_X = 2.2
GRID_Y = 0.6
TIE_BAND = 1.6                  # tie 0.35 um off each row, for pSD.j
GATE_BAND = 0.66                # both rows' gate straps on one line
FINGER_PITCH = DECOUPLE[1] + 0.38
GRID_RIGHT = GRID_X + 0.3 + DECOUPLE[2] * FINGER_PITCH
CC_X, CC_Y = 2.0, 2.0

RING_LEFT = 0.3
RING_BOTTOM = 90.2              # ptap bars of the ring, 1 um tall
RING_MIDDLE = 104.6
RING_TOP = 111.3
OXIDE_Y = 89.9

HOLD_UP_X, HOLD_UP_Y = 2.6, 92.4
HOLD_DOWN_X = 47.2
HOLD_CLAMP_X = 56.7
HOLD_Y = 92.0
HOLD_TRACK = 92.1               # Metal2
PASS_X, PASS_Y = 74.5, 91.8
RC_Y = 102.95                   # Rc's body, over the pass gate strap
RC_ZERO_X = 75.75               # Rc's far end, inside Cc's TopMetal1
BAND_TOP = 110.3                # NMOS band, tops aligned so the gate straps join
DEVICE_GAP = 0.8

TRACK_Y = 112.7                 # Metal3 channel, bottom track
TRACK_PITCH = 0.8
TRACKS = ["ibias", "gate", "mirror", "cascode_n", "bias_p", "cascode_p", "vfb", "vref"]
ROW_X, ROW_Y = 1.8, 119.9       # PMOS row, gates below
WELL_GAP = 2.3                  # between the vdd well and the pair's tail well
TIE_Y = ROW_Y + 10.8
FOLD_FB_Y = ROW_Y + 1.0         # Metal3 bars over the pair
FOLD_REF_Y = ROW_Y + 1.9
TAIL_Y = ROW_Y + 5.0
TOP_REF_Y = ROW_Y + 1.2         # Metal3 bars over the loads and PMOS cascodes
TOP_FB_Y = ROW_Y + 2.6


def snap(value):
    return round(value / 0.005) * 0.005


def via_field(canvas, x1, y1, x2, y2, lower, upper):
    """Cuts filling a box on every level from lower to upper. Rows are spread to the
    wider spacing that large arrays need."""
    for name in STACK[STACK.index(lower):STACK.index(upper)]:
        cut, size, _, _ = CUTS[name]
        canvas.box(name, x1, y1, x2, y2)
        canvas.box(STACK[STACK.index(name) + 1], x1, y1, x2, y2)
        pitch_x, pitch_y = size + 0.22, size + 0.29
        columns = max(1, int((x2 - x1 - 0.1 - size) / pitch_x) + 1)
        rows = max(1, int((y2 - y1 - 0.1 - size) / pitch_y) + 1)
        left = (x1 + x2) / 2 - (columns - 1) * pitch_x / 2
        bottom = (y1 + y2) / 2 - (rows - 1) * pitch_y / 2
        for column in range(columns):
            for row in range(rows):
                canvas.square(cut, snap(left + column * pitch_x), snap(bottom + row * pitch_y), size)


ldo = Canvas("ldo")
track = {net: TRACK_Y + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
reach = {net: [] for net in TRACKS}


def drop(x, y, net):
    """Metal2 from a Via1 at (x, y) to the net's channel track."""
    ldo.via(x, y, "Metal1", "Metal2")
    ldo.vwire("Metal2", x, y, track[net], 0.38)
    ldo.via(x, track[net], "Metal2", "Metal3")
    reach[net].append(x)


def link(device, strip):
    """Metal1 from a strip at the gate side onto the device's own gate strap."""
    inner = device.gates[0] if strip < device.gates[0] else device.gates[-1]
    top = device.y + device.finger
    if device.gate_y > device.y:
        y1, y2 = top - 0.5, device.gate_y + 0.13
    else:
        y1, y2 = device.gate_y - 0.13, device.y + 0.5
    ldo.box("Metal1", min(strip, inner) - 0.08, y1, max(strip, inner) + 0.08, y2)


def widen(device, left, right):
    """Gate strap Metal1 carried past a lone finger, for the minimum area."""
    ldo.box("Metal1", device.gates[0] - left, device.gate_y - 0.13, device.gates[-1] + right, device.gate_y + 0.13)


def ptap(x1, y1, x2, y2):
    ldo.pcell("ptap1", x1, y1, w=um(x2 - x1), l=um(y2 - y1))


# DECOUPLING GRID
# sg13_lv_nmos with the gate on vreg and source, drain and bulk on vss. Each row's strips
# run into its tie band. Metal2 columns join the gate bands (vreg) and the tie bands (vss).
rows = []
y = GRID_Y
for row in range(8):
    rows.append(snap(y))
    y += DECOUPLE[0] / DECOUPLE[2] + (TIE_BAND if row % 2 == 0 else GATE_BAND)
tie_bands = [rows[row] + 10.0 for row in (0, 2, 4, 6)]
gate_bands = [rows[0] - 0.33] + [rows[row] + 10.33 for row in (1, 3, 5, 7)]

for row, row_y in enumerate(rows):
    below = row % 2 == 0
    device = Mos(ldo, "nmos", GRID_X, row_y, DECOUPLE, "below" if below else "above")
    device.extend(device.strips, row_y + 10.8 if below else row_y - 0.8)
    if row == 0:
        finger_x = device.gates
        strip_x = device.strips
for band in tie_bands:
    ldo.pcell("ptap1", GRID_X, band + 0.35, w=um(GRID_RIGHT - GRID_X), l="0.9u")

vreg_columns = finger_x[0::2]
vss_columns = finger_x[1::2]
for x in vreg_columns:
    ldo.vwire("Metal2", x, gate_bands[0], gate_bands[-1], 1.0)
    for band in gate_bands:
        via_field(ldo, x - 0.5, band - 0.13, x + 0.5, band + 0.13, "Metal1", "Metal2")
for x in vss_columns:
    ldo.vwire("Metal2", x, tie_bands[0] + 0.4, RING_BOTTOM + 0.5, 1.0)
    for band in tie_bands:
        via_field(ldo, x - 0.5, band + 0.45, x + 0.5, band + 1.15, "Metal1", "Metal2")
    ldo.via(x, RING_BOTTOM + 0.5, "Metal1", "Metal2")

# BLEEDER
# Beside the grid's left edge, from the r5/r6 gate band down to the bottom row's first strip.
bleeder_top = gate_bands[3]
bleeder_x = 0.6
bleeder_y = snap(bleeder_top - BLEEDER[1] - 0.28)
ldo.pcell("rppd", bleeder_x, bleeder_y, w=um(BLEEDER[0]), l=um(BLEEDER[1]), b=0)
ldo.hwire("Metal1", bleeder_x + 0.25, finger_x[0], bleeder_top, 0.26)
ldo.hwire("Metal1", bleeder_x + 0.25, strip_x[0], bleeder_y - 0.28, 0.3)

# COMPENSATION CAPACITOR
# Cc's bottom plate takes vss from the grid's vss columns below it.
ldo.pcell("cmim", CC_X, CC_Y, w=um(COMPENSATION_C), l=um(COMPENSATION_C))
for x in vss_columns[:3]:
    for band in tie_bands[:3]:
        via_field(ldo, x - 0.5, band + 0.45, x + 0.5, band + 1.15, "Metal2", "Metal5")
ldo.label("Metal5", vss_columns[0], tie_bands[0] + 0.8, "vss")

# PMOS ROW PLACE
# Left to right in the vdd well, then the pair in its own well on tail.
x = ROW_X
row_devices = {}
for name, size in (("cascode_p_diode", CASCODE_P_DIODE), ("bias_p", BIAS_P), ("loads", LOADS),
                   ("cascode_p_ref", CASCODE_P), ("cascode_p_fb", CASCODE_P), ("tail", TAIL)):
    row_devices[name] = Mos(ldo, "pmosHV", x, ROW_Y, size, "below")
    x += width(size) + DEVICE_GAP
vdd_well_right = x - DEVICE_GAP + 0.62
PAIR_X = vdd_well_right + WELL_GAP + 0.62
PAIR_RIGHT = PAIR_X + width(PAIR)
CELL_RIGHT = PAIR_RIGHT + 1.3
RING_RIGHT = CELL_RIGHT - 0.3
cascode_p_diode, bias_p, loads = row_devices["cascode_p_diode"], row_devices["bias_p"], row_devices["loads"]
cascode_p_ref, cascode_p_fb, tail = row_devices["cascode_p_ref"], row_devices["cascode_p_fb"], row_devices["tail"]

# NMOS BAND PLACE
# The sinks lie under the pair's centre with a cascode at each side.
SINK_X = snap((PAIR_X + PAIR_RIGHT) / 2 - width(SINKS) / 2)
sinks = Mos(ldo, "nmosHV", SINK_X, BAND_TOP - SINKS[0] / SINKS[2], SINKS, "above")
cascode_fb = Mos(ldo, "nmosHV", SINK_X + width(SINKS) + DEVICE_GAP, BAND_TOP - CASCODE_N[0], CASCODE_N, "above")
x = SINK_X
band = {}
for name, size in (("cascode_ref", CASCODE_N), ("diodes", DIODES), ("cascode_p_sink", BIAS_SINK),
                   ("bias_p_sink", BIAS_SINK), ("bias", BIAS)):
    x -= width(size) + DEVICE_GAP
    band[name] = Mos(ldo, "nmosHV", x, BAND_TOP - size[0] / size[2], size, "above")
cascode_ref, diodes = band["cascode_ref"], band["diodes"]
cascode_p_sink, bias_p_sink, bias = band["cascode_p_sink"], band["bias_p_sink"], band["bias"]

# TAP RING
# One substrate ring round the pass row and the NMOS band, with a bar between them.
for bar in (RING_BOTTOM, RING_MIDDLE, RING_TOP):
    ptap(RING_LEFT, bar, RING_RIGHT, bar + 1.0)
# The sides stop short of the bars, whose contacts would crowd theirs, and the gaps
# are filled with plain active and Metal1.
for low, high in ((RING_BOTTOM + 1.0, RING_MIDDLE), (RING_MIDDLE + 1.0, RING_TOP)):
    for left in (RING_LEFT, RING_RIGHT - 1.0):
        ptap(left, low + 0.3, left + 1.0, high - 0.3)
        for name, margin in (("Activ", 0.0), ("pSD", -0.03), ("Metal1", 0.21)):
            ldo.box(name, left + margin, low - 0.1, left + 1.0 - margin, high + 0.1)

# NMOS BAND
# Sources fall to the middle bar, drains rise to the channel across the gate straps.
for device in (bias, bias_p_sink, cascode_p_sink, sinks):
    device.extend(device.strips[1::2], RING_MIDDLE + 0.5)
diodes.extend(diodes.strips[2:], RING_MIDDLE + 0.5)
ldo.hwire("Metal1", bias.gates[0], cascode_p_sink.gates[0], bias.gate_y, 0.26)
ldo.hwire("Metal1", diodes.gates[-1], cascode_ref.gates[0], diodes.gate_y, 0.26)
widen(cascode_fb, 0.15, 0.3)
link(bias, bias.strips[0])
link(diodes, diodes.strips[0])
drop(bias.gates[0], bias.gate_y, "ibias")
drop(sinks.gates[1], sinks.gate_y, "ibias")
drop(bias_p_sink.strips[0], BAND_TOP - 0.3, "bias_p")
drop(diodes.gates[0], diodes.gate_y, "cascode_n")
drop(cascode_fb.gates[0], cascode_fb.gate_y, "cascode_n")
drop(cascode_ref.strips[1], BAND_TOP - 0.3, "mirror")
drop(cascode_fb.strips[1], BAND_TOP - 0.3, "gate")

# PASS DEVICE
# Source strips (vreg) are the even ones, collected by a Metal2 bar over the lower half
# and taken down into the vreg sheet. Drain strips (vdd) go up through a Metal2 bar over
# the upper half to a Metal5 sheet, which vdd reaches at both ends of the row.
passing = Mos(ldo, "nmosHV", PASS_X, PASS_Y, PASS, "above")
passing.taps(passing.strips[0::2], 0.5, 4.5)
passing.taps(passing.strips[1::2], 5.5, 9.5)
pass_left, pass_right = passing.strips[0] - 0.3, passing.strips[-1] + 0.3
ldo.box("Metal2", pass_left, PASS_Y + 0.3, pass_right, PASS_Y + 4.7)
via_field(ldo, pass_left + 0.2, PASS_Y + 0.4, pass_right - 0.2, PASS_Y + 4.6, "Metal2", "Metal3")
via_field(ldo, pass_left, PASS_Y + 5.3, pass_right, PASS_Y + 9.7, "Metal2", "Metal5")
feeds = (pass_left - 2.9, pass_right + 1.5)
ldo.box("Metal5", feeds[0], PASS_Y + 5.3, feeds[1] + 1.6, PASS_Y + 9.7)
widen(passing, 0.15, cascode_fb.strips[1] + 0.3 - passing.gates[-1])

# pass gate: from the cascode's drain straight down across the middle bar
ldo.vwire("Metal2", cascode_fb.strips[1], passing.gate_y, BAND_TOP - 0.3)
ldo.via(cascode_fb.strips[1], passing.gate_y, "Metal1", "Metal2")

# VREG SHEET
# Metal3 over the grid's top row joins its vreg columns to the pass device's sources.
ldo.box("Metal3", GRID_X + 0.3, rows[7] + 0.3, GRID_RIGHT - 0.3, rows[7] + 9.7)
ldo.box("Metal3", PASS_X, rows[7] + 0.3, pass_right, PASS_Y + 4.6)
for x in vreg_columns:
    via_field(ldo, x - 0.5, rows[7] + 0.3, x + 0.5, rows[7] + 9.7, "Metal2", "Metal3")
ldo.label("Metal3", GRID_X + 1.0, rows[7] + 5.0, "vreg")

# COMPENSATION RESISTOR
# Rc lies along the pass gate strap, its near end dropping onto the strap and its far
# end climbing to TopMetal1, which runs down onto Cc's top plate.
rc_x = RC_ZERO_X + COMPENSATION_R[1] + 0.28
ldo.pcell("rppd", rc_x, RC_Y, rotation=1, w=um(COMPENSATION_R[0]), l=um(COMPENSATION_R[1]), b=0)
rc_gate = (rc_x + 0.28, RC_Y + 0.5)
ldo.vwire("Metal1", rc_gate[0], passing.gate_y, rc_gate[1], 0.3)
ldo.via(RC_ZERO_X, RC_Y + 0.5, "Metal1", "TopMetal1")
ldo.box("TopMetal1", RC_ZERO_X - 0.82, CC_Y + COMPENSATION_C - 3.0, RC_ZERO_X + 0.82, RC_Y + 1.32)

# START-UP HOLD
# hold_up's far end, both hold drains and the pull-down's gate share one Metal2 track.
ldo.pcell("rhigh", HOLD_UP_X, HOLD_UP_Y, w=um(HOLD_UP[0]), l=um(HOLD_UP[1]), b=HOLD_UP[2])
hold_up_vdd = (HOLD_UP_X + 0.25, HOLD_UP_Y - 0.28)     # the PCell's end contacts at this l and b
hold_up_end = (HOLD_UP_X + 43.09, HOLD_UP_Y - 0.48)
hold_down = Mos(ldo, "nmosHV", HOLD_DOWN_X, HOLD_Y, HOLD_DOWN, "above")
hold_clamp = Mos(ldo, "nmosHV", HOLD_CLAMP_X, HOLD_Y, HOLD_CLAMP, "above")
pull_down = Mos(ldo, "nmosHV", PASS_X - DEVICE_GAP - width(PULL_DOWN), PASS_Y + 10.0 - PULL_DOWN[0], PULL_DOWN,
                "below")
for device in (hold_down, hold_clamp):
    device.extend(device.strips[1:], RING_BOTTOM + 0.5)
pull_down.extend(pull_down.strips[:1], RING_BOTTOM + 0.5)
link(hold_clamp, hold_clamp.strips[0])
widen(hold_down, 0.3, 0.3)

ldo.via(*hold_up_end, "Metal1", "Metal2")
pull_down_via = pull_down.gate_via(pull_down.gates[0], "Metal2")
ldo.hwire("Metal2", hold_up_end[0], pull_down.gates[0], HOLD_TRACK, 0.5)
ldo.vwire("Metal2", pull_down.gates[0], HOLD_TRACK, pull_down_via)
for device in (hold_down, hold_clamp):
    ldo.via(device.strips[0], HOLD_TRACK + 0.3, "Metal1", "Metal2")
drop(hold_down.gates[0], hold_down.gate_y, "ibias")

# pull-down drain onto the pass gate strap
pull_down.extend(pull_down.strips[1:], passing.gate_y)
ldo.hwire("Metal1", pull_down.strips[1], passing.gates[0], passing.gate_y, 0.26)

# PMOS ROW
# Gate straps face the channel. Sources climb to the vdd tie.
for device, strips in ((cascode_p_diode, [1]), (bias_p, [1]), (loads, [1, 3]), (tail, [0, 2, 4])):
    device.extend([device.strips[index] for index in strips], TIE_Y + 0.5)
link(cascode_p_diode, cascode_p_diode.strips[0])
link(bias_p, bias_p.strips[0])
ldo.hwire("Metal1", cascode_p_ref.gates[-1], cascode_p_fb.gates[0], cascode_p_ref.gate_y, 0.26)

drop(cascode_p_diode.gates[0], cascode_p_diode.gate_y, "cascode_p")
drop(bias_p.gates[-1], bias_p.gate_y, "bias_p")
drop(bias_p.strips[2], ROW_Y + 0.3, "cascode_n")
drop(loads.gates[1], loads.gate_y, "mirror")
drop(cascode_p_ref.strips[1], ROW_Y + 0.3, "mirror")
# cascode_p: the sink's drain runs straight up to the bridge between the two straps
ldo.via(cascode_p_sink.strips[0], BAND_TOP - 0.3, "Metal1", "Metal2")
ldo.vwire("Metal2", cascode_p_sink.strips[0], BAND_TOP - 0.3, cascode_p_ref.gate_y, 0.38)
ldo.via(cascode_p_sink.strips[0], cascode_p_ref.gate_y, "Metal1", "Metal2")
ldo.via(cascode_p_sink.strips[0], track["cascode_p"], "Metal2", "Metal3")
reach["cascode_p"].append(cascode_p_sink.strips[0])
drop(cascode_p_fb.strips[1], ROW_Y + 0.3, "gate")
drop(tail.gates[1], tail.gate_y, "bias_p")

# loads and PMOS cascodes: top_ref and top_fb bars
for device, strips, bar in ((loads, [0, 4], TOP_REF_Y), (loads, [2], TOP_FB_Y), (cascode_p_ref, [0, 2], TOP_REF_Y),
                            (cascode_p_fb, [0, 2], TOP_FB_Y)):
    for index in strips:
        ldo.via(device.strips[index], bar, "Metal1", "Metal3")
ldo.hwire("Metal3", loads.strips[0], cascode_p_ref.strips[-1], TOP_REF_Y)
ldo.hwire("Metal3", loads.strips[2], cascode_p_fb.strips[-1], TOP_FB_Y)

# INPUT PAIR
# One row of 34 fingers in the tail's own well: a dummy at each end, then units of two
# fingers about a shared drain in the order ABBA ABBA ABBA ABBA. Both gate straps lie
# below, B (vfb) on the near line and A (vref) on the far one, each finger through its
# own poly stub, since a poly strap would join the two.
ldo.pcell("pmosHV", PAIR_X, ROW_Y, w=um(PAIR[0]), l=um(PAIR[1]), ng=PAIR[2])
pair_strips = [PAIR_X + 0.15 + index * (PAIR[1] + 0.38) for index in range(PAIR[2] + 1)]
pair_gates = [PAIR_X + 0.34 + PAIR[1] / 2 + index * (PAIR[1] + 0.38) for index in range(PAIR[2])]
fingers = {"A": [], "B": [], "dummy": [0, PAIR[2] - 1]}
drains = {"A": [], "B": []}
for unit, side in enumerate(PAIR_UNITS):
    fingers[side] += [1 + 2 * unit, 2 + 2 * unit]
    drains[side].append(pair_strips[2 + 2 * unit])
sources = [pair_strips[0]] + pair_strips[1::2] + [pair_strips[-1]]
stub_y = {"A": ROW_Y - 1.1, "B": ROW_Y - 0.33, "dummy": ROW_Y - 0.33}
for side in ("A", "B", "dummy"):
    for finger in fingers[side]:
        x = pair_gates[finger]
        ldo.box("GatPoly", x - PAIR[1] / 2, stub_y[side] - 0.15, x + PAIR[1] / 2, ROW_Y)
        ldo.square("Cont", x, stub_y[side], 0.16)
    if side != "dummy":
        xs = [pair_gates[finger] for finger in fingers[side]]
        ldo.hwire("Metal1", xs[0] - 0.15, xs[-1] + 0.15, stub_y[side], 0.26)
for finger, strip in ((0, pair_strips[0]), (PAIR[2] - 1, pair_strips[-1])):
    ldo.hwire("Metal1", min(strip, pair_gates[finger]) - 0.05, max(strip, pair_gates[finger]) + 0.05,
              stub_y["dummy"], 0.26)
    ldo.vwire("Metal1", strip, stub_y["dummy"], ROW_Y + 0.5, 0.16)
drop(pair_gates[fingers["A"][0]], stub_y["A"], "vref")
drop(pair_gates[fingers["B"][0]], stub_y["B"], "vfb")

# drains on the fold bars, sources on the tail bar and up to the well tie
for side, bar in (("A", FOLD_REF_Y), ("B", FOLD_FB_Y)):
    for strip in drains[side]:
        ldo.via(strip, bar, "Metal1", "Metal3")
    ldo.hwire("Metal3", drains[side][0], drains[side][-1], bar)
for strip in sources:
    ldo.box("Metal1", strip - 0.08, ROW_Y + PAIR[0] / PAIR[2] / 2, strip + 0.08, TIE_Y + 0.5)
    ldo.via(strip, TAIL_Y, "Metal1", "Metal3")
for strip in tail.strips[1::2]:
    ldo.via(strip, TAIL_Y, "Metal1", "Metal3")
ldo.hwire("Metal3", tail.strips[1], sources[-1], TAIL_Y)

# FOLDING NODES
# Metal4 from each fold bar down onto the sinks' and cascodes' strips.
for x, bar in ((sinks.strips[0], FOLD_REF_Y), (sinks.strips[4], FOLD_REF_Y), (cascode_ref.strips[0], FOLD_REF_Y),
               (sinks.strips[2], FOLD_FB_Y), (cascode_fb.strips[0], FOLD_FB_Y)):
    ldo.via(x, bar, "Metal3", "Metal4")
    ldo.vwire("Metal4", x, BAND_TOP - 0.6, bar)
    ldo.via(x, BAND_TOP - 0.6, "Metal1", "Metal4")

# CHANNEL
# Each track spans its own drops. The ports run on to the left edge.
for net in ("ibias", "vfb", "vref"):
    reach[net].append(0.3)
    ldo.label("Metal3", 0.5, track[net], net)
for net in TRACKS:
    ldo.hwire("Metal3", min(reach[net]), max(reach[net]), track[net])

# WELLS AND TIES
# The ties' buried layers keep 3.2 um apart, so tail's last source reaches the vdd tie
# in Metal1.
tie_end = PAIR_X - 0.3 - 0.48 - 3.4
ldo.pcell("ntap1", ROW_X, TIE_Y, w=um(tie_end - ROW_X), l="1u")
ldo.hwire("Metal1", tie_end - 0.5, tail.strips[-1], TIE_Y + 0.5, 0.5)
ldo.pcell("ntap1", PAIR_X - 0.3, TIE_Y, w=um(width(PAIR) + 0.6), l="1u")
ldo.box("NWell", ROW_X - 0.62, ROW_Y - 0.62, vdd_well_right, TIE_Y + 1.62)
ldo.box("NWell", PAIR_X - 0.92, ROW_Y - 0.62, PAIR_RIGHT + 0.92, TIE_Y + 1.62)
ldo.box("pSD", ROW_X - 0.18, ROW_Y - 0.4, tail.right + 0.18, ROW_Y + TAIL[0] / TAIL[2] + 0.4)

# VDD
# Metal5 rail over the ties, fed down to the pass device's drain sheet at both ends and
# to hold_up's top.
ldo.box("Metal5", RING_LEFT, TIE_Y - 0.3, RING_RIGHT, TIE_Y + 1.3)
via_field(ldo, ROW_X + 0.5, TIE_Y + 0.15, tie_end - 0.5, TIE_Y + 0.85, "Metal1", "Metal5")
for x in feeds:
    ldo.box("Metal5", x, PASS_Y + 5.3, x + 1.6, TIE_Y)
ldo.via(*hold_up_vdd, "Metal1", "Metal5")
ldo.vwire("Metal5", hold_up_vdd[0], hold_up_vdd[1], TIE_Y, 1.0)
ldo.label("Metal5", 10.0, TIE_Y + 0.5, "vdd")

# THICK OXIDE
ldo.box("ThickGateOx", 0.0, OXIDE_Y, CELL_RIGHT, TIE_Y + 1.9)

ldo.write()
