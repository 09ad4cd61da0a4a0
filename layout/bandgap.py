import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, Mos, um  # noqa: E402

# SIZES
# Device values as in spice/bandgap.spice: w, l, fingers.
NOISE = (70.0, 10.0, 7)        # a row of the lv noise capacitor, six rows for both devices
MIM = (73.4, 62.1, 58.0)       # cap_cmim w over the MOS rows, w over the bipolars, l of all three
SEGMENT = (1.0, 40.0)          # rppd w, l of every R1, R2 and R4 segment
CTAT = (0.5, 120.0)
KICK = (0.5, 20.0, 59)         # rhigh w, l, b
SINK = (40.0, 4.0, 4)          # half of xmn1, one each side of xmn2
SINK_PAIR = (80.0, 4.0, 8)     # xmn2, both halves sharing a source strip
SINK_DUMMY = (10.0, 4.0, 1)
CASCODE_SINK = (10.0, 4.0, 1)  # xmnb
FOLLOWER = (20.0, 2.0, 2)      # half of xmnd
BUFFER = (40.0, 2.0, 4)        # xmnf, between the halves of xmnd
FOLLOWER_DUMMY = (10.0, 2.0, 1)
STARTUP = (0.5, 2.0, 1)        # xmsl1-3, xmsk, xmsc
STARTUP_DRAIN = (1.0, 1.0, 1)  # xmsd
MIRROR = (64.0, 8.0, 8)        # xmp1a-b and xmp2a-b in one ABBA row of 8 um fingers
OUTPUT = (18.56, 8.0, 2)       # xmp4a-b or xmp5a-b, the stack in two fingers
FOLLOWER_SOURCE = (10.0, 8.0, 1)  # xmp3a or xmp3b
MIRROR_DUMMY = (8.0, 8.0, 1)
BIAS_STACK = (4.0, 8.0, 2)     # xmpba-bb
CASCODE = (20.0, 1.0, 2)       # xmc1, xmc2
OUTPUT_CASCODE = (11.6, 1.0, 2)  # xmc4, xmc5

canvas = Canvas("bandgap")
box, hwire, vwire, via, label = canvas.box, canvas.hwire, canvas.vwire, canvas.via, canvas.label


def well_tie(x1, y1, x2, y2):
    """An n well tie: Activ, a row of contacts and Metal1."""
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)
    if x2 - x1 > y2 - y1:
        for step in range(int((x2 - x1 - 0.4) / 0.36) + 1):
            canvas.square("Cont", x1 + 0.2 + step * 0.36, (y1 + y2) / 2, 0.16)
    else:
        for step in range(int((y2 - y1 - 0.4) / 0.36) + 1):
            canvas.square("Cont", (x1 + x2) / 2, y1 + 0.2 + step * 0.36, 0.16)


def mos_width(size):
    return 0.3 + size[2] * (size[1] + 0.38)


def mos_row(kind, x, y, sizes, gate_side, gap=0.6):
    """Devices left to right from x, bottoms on y."""
    devices = []
    for size in sizes:
        devices.append(Mos(canvas, kind, x, y, size, gate_side))
        x += mos_width(size) + gap
    return devices


def resistor(x, y, size):
    """An rppd segment lying along x from x, centred on y; gives its two head centres."""
    width, length = size
    canvas.pcell("rppd", x, y + width / 2, rotation=3, w=um(width), l=um(length), b=0)
    return (x - 0.28, y), (x + length + 0.28, y)


# NOISE CAPACITOR
# Six rows of seven fingers in one well on nc3, beside the bipolar array. Rows pair up
# about a shared gate strap, and a well tie runs below and above every pair. The straps
# join on a Metal1 spine at the left. Each row's strips meet a Metal2 bar, and the bars
# and ties end on a Metal1 spine at the right.
CAP_X = 1.2
CAP_Y = 0.62
FINGER = NOISE[0] / NOISE[2]
TIE = 0.5                      # well tie strip
TIE_GAP = 0.7                  # tie to the rows' active, clear of their pSD
ROW_PAIR = 2 * FINGER + 0.66 + TIE + 2 * TIE_GAP
CAP_SPINE = 0.5
cap_rows = []
for pair in range(3):
    lower = CAP_Y + TIE + TIE_GAP + pair * ROW_PAIR
    cap_rows.append(Mos(canvas, "pmos", CAP_X, lower, NOISE, "above"))
    cap_rows.append(Mos(canvas, "pmos", CAP_X, lower + FINGER + 0.66, NOISE, "below"))
    box("pSD", CAP_X - 0.18, lower - 0.3, cap_rows[-1].right + 0.18, lower + 2 * FINGER + 0.96)   # one implant over the pair
CAP_TOP = cap_rows[-1].y + FINGER + TIE_GAP + TIE
CAP_RIGHT = cap_rows[0].right
CAP_EAST = CAP_RIGHT + 0.6     # nc3 spine

for pair in range(4):
    low = CAP_Y + pair * ROW_PAIR
    well_tie(CAP_X - 0.2, low, CAP_RIGHT + 0.2, low + TIE)
    hwire("Metal1", CAP_RIGHT, CAP_EAST, low + TIE / 2, 0.3)
box("NWell", CAP_X - 0.82, CAP_Y - 0.62, CAP_RIGHT + 0.82, CAP_TOP + 0.62)
vwire("Metal1", CAP_EAST, CAP_Y + TIE / 2, CAP_TOP - TIE / 2, 0.4)

for row in cap_rows[::2]:
    hwire("Metal1", CAP_SPINE, row.gates[0], row.gate_y, 0.26)
vwire("Metal1", CAP_SPINE, cap_rows[0].gate_y, cap_rows[-1].gate_y, 0.3)

for row in cap_rows:
    row.tap(row.strips, FINGER / 2)
    hwire("Metal2", row.strips[0], CAP_EAST, row.y + FINGER / 2, 0.4)
    via(CAP_EAST, row.y + FINGER / 2, "Metal1", "Metal2")

# BIPOLAR ARRAY
# Forty Q2 of ten emitters in five columns of eight with the Q1 row at the centre,
# inside a ring of dummies. Neighbouring devices share their substrate rings. Each
# collector meets its base in Metal1 at the device's right end, with the via above the
# emitter bar.
NPN_X = CAP_RIGHT + 10.8       # first emitter of the bottom left device, 1 um clear of the well
NPN_Y = 3.13
NPN_PITCH_X = 22.45            # ten-emitter device, rings shared
NPN_PITCH_Y = 6.21
SMALL_PITCH = 5.8              # single-emitter device, rings shared
COLUMNS = 5
ROWS = 11                      # eight Q2 rows, the centre row and two dummy rows
CENTRE_ROW = 5
CENTRE_ORDER = ["nc4", "nc3", "nc1", "vss", "nc1", "nc3", "nc4"]
DIODE_VIA = 2.2                # collector and base via, above the emitter bar
TRACKS = {"nc1": 2.2, "nc3": -2.1, "nc4": 3.6}   # Metal4 in the centre row
RIGHT_EDGE = (COLUMNS - 1) * NPN_PITCH_X + 19.8
CENTRE_X = NPN_X + (RIGHT_EDGE - 3.15) / 2
SIDES = (NPN_X - SMALL_PITCH, NPN_X + RIGHT_EDGE + 2.65)
CENTRE_Y = NPN_Y + CENTRE_ROW * NPN_PITCH_Y
npn_vias = {"nc1": [], "nc2": [], "nc3": [], "nc4": []}


def diode(x, y, emitters, net):
    """Collector to base in Metal1 beside the emitters, or all three on vss."""
    right = x + 1.85 * (emitters - 1) + 0.975
    if net == "vss":
        box("Metal1", x - 0.975, y - 1.26, right, y + 1.25)
        return
    bar = right + 0.45
    box("Metal1", right - 0.3, y + 1.02, bar + 0.2, y + 1.25)
    box("Metal1", right - 0.3, y - 1.26, bar + 0.2, y - 1.02)
    via_y = y + (TRACKS[net] if net in TRACKS else DIODE_VIA)
    box("Metal1", bar - 0.2, min(y - 1.26, via_y - 0.2), bar + 0.2, max(y + 1.25, via_y + 0.2))
    npn_vias[net].append((bar, via_y))


for row in range(ROWS):
    y = NPN_Y + row * NPN_PITCH_Y
    for side in SIDES:
        canvas.pcell("npn13G2", side, y, Nx=1)
        diode(side, y, 1, "vss")
    if row == CENTRE_ROW:
        for index, net in enumerate(CENTRE_ORDER):
            x = CENTRE_X + (index - 3) * SMALL_PITCH
            canvas.pcell("npn13G2", x, y, Nx=1)
            diode(x, y, 1, net)
        # the gaps between the centre row and the side rings, filled as substrate
        for left, right in ((NPN_X - 3.15, CENTRE_X - 3 * SMALL_PITCH - 2.65),
                            (CENTRE_X + 3 * SMALL_PITCH + 2.65, NPN_X + RIGHT_EDGE)):
            box("Activ", left, y - 3.13, right, y + 3.58)
            box("pSD", left, y - 3.33, right, y + 3.78)
    else:
        for column in range(COLUMNS):
            x = NPN_X + column * NPN_PITCH_X
            canvas.pcell("npn13G2", x, y, Nx=10)
            diode(x, y, 10, "vss" if row in (0, ROWS - 1) else "nc2")
    # emitters of the whole row on one Metal2 bar, which meets the ring's ties
    box("Metal2", SIDES[0] - 3.1, y - 0.785, SIDES[1] + 3.1, y + 0.77)
    for side in SIDES:
        via(side, y, "Metal2", "Metal3")
        canvas.square("Via1", side + (2.9 if side > CENTRE_X else -2.9), y, 0.19)

# RING TIES
# The outer ring of the PCells' substrate rings, contacted as the array's tie.
RING = (SIDES[0] - 3.15, NPN_Y - 3.13, SIDES[1] + 3.15, NPN_Y + (ROWS - 1) * NPN_PITCH_Y + 3.58)
for x in (RING[0] + 0.25, RING[2] - 0.25):
    box("Metal1", x - 0.22, RING[1] + 0.03, x + 0.22, RING[3] - 0.03)
    for step in range(int((RING[3] - RING[1] - 0.4) / 0.36) + 1):
        canvas.square("Cont", x, RING[1] + 0.2 + step * 0.36, 0.16)
for y in (RING[1] + 0.25, RING[3] - 0.25):
    box("Metal1", RING[0] + 0.03, y - 0.22, RING[2] - 0.03, y + 0.22)
    for step in range(int((RING[2] - RING[0] - 1.6) / 0.36) + 1):
        canvas.square("Cont", RING[0] + 0.8 + step * 0.36, y, 0.16)

# CTAT RESISTOR
# Eight segments above the capacitor rows and the array, in series from branch at the
# top right to vss at the bottom right, joined head to head at alternate ends.
CTAT_X = 4.0
CTAT_Y = 70.2
CTAT_PITCH = 0.8
ctat_heads = [resistor(CTAT_X, CTAT_Y + index * CTAT_PITCH, CTAT) for index in range(8)]
for index in range(7):
    end = 0 if index % 2 == 0 else 1
    (x, y1), (_, y2) = ctat_heads[index][end], ctat_heads[index + 1][end]
    box("Metal1", x - 0.15, y1, x + 0.15, y2)

# RESISTOR ARRAY
# Twenty 40 um segments of R1, R2 and its copy R4 in one stack, with a dummy at each
# end. R2 and R4 alternate, R1 takes the two centre slots. Each chain runs from its
# left end and turns at alternate ends: R2's turns in Metal2 on the inner column, R4's
# in Metal3 on the outer one, R1's head to head.
ARRAY_X = SIDES[1] - 40.1     # right heads over the array's vss side
ARRAY_Y = 76.1
ARRAY_PITCH = 1.2
SLOTS = ["dummy"] + ["r2", "r4"] * 4 + ["r2", "r1", "r1"] + ["r4", "r2"] * 4 + ["r4", "dummy"]
INNER = 0.9                    # R2 column, off the head
OUTER = 1.7                    # R4 column
array_heads = [resistor(ARRAY_X, ARRAY_Y + index * ARRAY_PITCH, SEGMENT) for index in range(len(SLOTS))]

# START-UP RESISTOR
# Turned over so that both ends face the PMOS row.
KICK_X = 42.5
KICK_Y = 99.6
canvas.pcell("rhigh", KICK_X, KICK_Y, rotation=2, w=um(KICK[0]), l=um(KICK[1]), b=KICK[2])
kick_ends = [(KICK_X - 0.25, KICK_Y + 0.28), (KICK_X - 40.37, KICK_Y + 0.38)]   # end contacts at this l and b

# SINKS
# xmn1 in two halves about xmn2, with xmnb on the same gate at the left.
SINK_X = 46.0
SINK_Y = 79.2
sink_left_dummy, xmnb, sink_a1, sink_b, sink_a2, sink_right_dummy = mos_row(
    "nmosHV", SINK_X, SINK_Y, [SINK_DUMMY, CASCODE_SINK, SINK, SINK_PAIR, SINK, SINK_DUMMY], "below")

# FOLLOWERS
# xmnd in two halves about xmnf, which shares its sources on vref.
FOLLOWER_X = 106.0
FOLLOWER_Y = 92.0
follower_left_dummy, follower_a1, follower_b, follower_a2, follower_right_dummy = mos_row(
    "nmosHV", FOLLOWER_X, FOLLOWER_Y, [FOLLOWER_DUMMY, FOLLOWER, BUFFER, FOLLOWER, FOLLOWER_DUMMY], "below")

# START-UP DEVICES
STARTUP_X = 50.0
STARTUP_Y = 93.6
xmsl1, xmsl2, xmsl3, xmsd, xmsk, xmsc = mos_row(
    "nmosHV", STARTUP_X, STARTUP_Y, [STARTUP, STARTUP, STARTUP, STARTUP_DRAIN, STARTUP, STARTUP], "above", gap=2.0)

# NMOS TIES AND OXIDE
for y in (SINK_Y - 2.0, FOLLOWER_Y - 2.0):
    canvas.pcell("ptap1", SINK_X - 2.0, y, w=um(FOLLOWER_X + 30.5 - SINK_X), l="0.8u")
box("ThickGateOx", SINK_X - 0.6, SINK_Y - 0.9, FOLLOWER_X + 28.0, SINK_Y + 10.52)
box("ThickGateOx", SINK_X - 0.6, FOLLOWER_Y - 0.9, FOLLOWER_X + 28.0, FOLLOWER_Y + 10.6)

# PMOS MIRROR
# One well on vdd: the output stacks at the ends, xmp3's halves beside the ABBA mirror,
# and a dummy at each end.
MIRROR_X = 2.0
MIRROR_Y = 104.6
mirror_left_dummy, xmp4, xmp3a, mirror, xmp3b, xmp5, mirror_right_dummy = mos_row(
    "pmosHV", MIRROR_X, MIRROR_Y,
    [MIRROR_DUMMY, OUTPUT, FOLLOWER_SOURCE, MIRROR, FOLLOWER_SOURCE, OUTPUT, MIRROR_DUMMY], "below")
MIRROR_RIGHT = mirror_right_dummy.right
RAIL_Y = MIRROR_Y + 11.0       # vdd tie above the row

# the cascode bias stack under the row's left end, in the same well
BIAS_X = 4.0
BIAS_Y = 101.6
bias_stack = Mos(canvas, "pmosHV", BIAS_X, BIAS_Y, BIAS_STACK, "below")
well_tie(MIRROR_X - 0.2, RAIL_Y, MIRROR_RIGHT + 0.2, RAIL_Y + 0.8)
box("NWell", MIRROR_X - 0.82, MIRROR_Y - 1.0, MIRROR_RIGHT + 0.62, RAIL_Y + 1.42)
box("NWell", BIAS_X - 0.62, BIAS_Y - 1.0, BIAS_X + mos_width(BIAS_STACK) + 0.62, MIRROR_Y)
box("ThickGateOx", MIRROR_X - 0.62, MIRROR_Y - 0.8, MIRROR_RIGHT + 0.42, MIRROR_Y + 10.62)
box("pSD", MIRROR_X - 0.18, MIRROR_Y - 0.4, MIRROR_RIGHT + 0.18, MIRROR_Y + 10.4)   # one implant over the row
box("pSD", BIAS_X - 0.18, BIAS_Y - 0.4, BIAS_X + mos_width(BIAS_STACK) + 0.18, MIRROR_Y)
box("ThickGateOx", BIAS_X - 0.42, BIAS_Y - 0.8, BIAS_X + mos_width(BIAS_STACK) + 0.42, MIRROR_Y)

# CASCODES
# Each cascode has its bulk on its source, so each has a well and tie of its own.
CASCODE_X = 145.0
CASCODE_PITCH = 6.1
cascodes = {}
for index, (name, size) in enumerate((("xmc1", CASCODE), ("xmc2", CASCODE), ("xmc4", OUTPUT_CASCODE),
                                      ("xmc5", OUTPUT_CASCODE))):
    x = CASCODE_X + index * CASCODE_PITCH
    device = Mos(canvas, "pmosHV", x, MIRROR_Y, size, "below")
    cascodes[name] = device
    top = MIRROR_Y + device.finger
    well_tie(x, top + 0.6, device.right, top + 1.1)
    box("NWell", x - 0.62, MIRROR_Y - 1.0, device.right + 0.62, top + 1.72)
    box("ThickGateOx", x - 0.42, MIRROR_Y - 0.8, device.right + 0.42, top + 1.52)

# WIRING
# Metal2 runs along the rows, Metal3 crosses them, and Metal4 carries the long runs: the
# bipolar array's centre row, and three tracks under the PMOS row for pgate, cascode and
# ngate. Metal5 brings nc1 up from the array.
PGATE_Y = MIRROR_Y - 2.8
CASCODE_Y = MIRROR_Y - 2.2
NGATE_Y = MIRROR_Y - 1.6


def bus(devices_strips, y, width=0.3):
    """Via1 on every listed strip at height y, joined by one Metal2 bar."""
    xs = []
    for device, strips in devices_strips:
        device.tap([device.strips[index] for index in strips], y - device.y)
        xs += [device.strips[index] for index in strips]
    hwire("Metal2", min(xs), max(xs), y, width)
    return min(xs), max(xs)


def link(device, strip):
    """Metal1 from a strip onto the device's own gate strap."""
    x = device.strips[strip]
    gate = device.gates[0] if x < device.gates[0] else device.gates[-1]
    if device.gate_y < device.y:
        y1, y2 = device.gate_y - 0.13, device.y + 0.3
    else:
        y1, y2 = device.y + device.finger - 0.3, device.gate_y + 0.13
    box("Metal1", min(x, gate) - 0.08, y1, max(x, gate) + 0.08, y2)


def strap(first, last):
    """One Metal1 gate strap across neighbouring devices."""
    hwire("Metal1", first.gates[0], last.gates[-1], first.gate_y, 0.26)


def gate_drop(device, x, upper, reach=0.45):
    """Gate strap carried out by reach in Metal1, then a via stack; gives its y."""
    y = device.gate_y - reach if device.gate_y < device.y else device.gate_y + reach
    vwire("Metal1", x, device.gate_y, y, 0.3)
    via(x, y, "Metal1", upper)
    return y


# VSS
# The array's emitter bars meet Metal3 at both sides. The left strap reaches the sinks'
# tie, the right one the dummy resistors, and one Metal1 bar joins the NMOS ties.
SINK_TIE = SINK_Y - 1.6        # centre of the sinks' tie
TOP_ROW = NPN_Y + (ROWS - 1) * NPN_PITCH_Y
for side in SIDES:
    vwire("Metal3", side, NPN_Y, TOP_ROW, 0.6)
vwire("Metal3", SIDES[0], TOP_ROW, SINK_TIE, 0.6)
via(SIDES[0], SINK_TIE, "Metal1", "Metal3")
box("Metal1", SINK_X - 1.8, SINK_Y - 2.0, SINK_X - 1.2, FOLLOWER_Y - 1.2)
for index in (0, len(SLOTS) - 1):
    (left, y), (right, _) = array_heads[index]
    via(left, y, "Metal1", "Metal2")
    hwire("Metal2", left, SIDES[1], y)
    box("Metal1", SIDES[1] - 0.15, y - 0.15, right, y + 0.15)
    via(SIDES[1], y, "Metal1", "Metal3")
vwire("Metal3", SIDES[1], TOP_ROW, array_heads[-1][1][1], 0.6)
# CTAT foot down onto the top row's emitter bar
foot = ctat_heads[0][1]
box("Metal1", foot[0] - 0.15, foot[1] - 0.15, foot[0] + 0.35, foot[1] + 0.15)
via(foot[0] + 0.2, foot[1], "Metal1", "Metal2")
vwire("Metal2", foot[0] + 0.2, TOP_ROW, foot[1])
for device in (sink_left_dummy, sink_right_dummy):
    device.extend(device.strips, SINK_Y - 1.5)
    link(device, 0)
for device in (follower_left_dummy, follower_right_dummy):
    device.extend(device.strips, FOLLOWER_Y - 1.5)
    link(device, 0)
for device in (xmsl3, xmsd, xmsk, xmsc):
    device.extend(device.strips[1:], FOLLOWER_Y - 1.5)
label("Metal3", SIDES[0], CENTRE_Y, "vss")

# NC2
# The column straps of Q2 meet a Metal4 bar over the top dummy row, which climbs left
# of the resistor array to R1's foot.
NC2_Y = TOP_ROW + 1.55
NC2_X = ARRAY_X - 2.8
nc2_columns = sorted({x for x, _ in npn_vias["nc2"]})
for x in nc2_columns:
    ys = [y for vx, y in npn_vias["nc2"] if vx == x]
    for y in ys:
        via(x, y, "Metal1", "Metal3")
    vwire("Metal3", x, min(ys), NC2_Y)
    via(x, NC2_Y, "Metal3", "Metal4")
hwire("Metal4", min(nc2_columns + [NC2_X]), max(nc2_columns + [NC2_X]), NC2_Y)
r1_foot = array_heads[SLOTS.index("r1") + 1][0]
box("Metal1", NC2_X, r1_foot[1] - 0.15, r1_foot[0], r1_foot[1] + 0.15)
via(NC2_X, r1_foot[1], "Metal1", "Metal4")
vwire("Metal4", NC2_X, NC2_Y, r1_foot[1])

# NC1, NC3 AND NC4
# Each pair in the centre row shares a Metal4 track. nc3 runs left to the capacitor's
# spine and right to R2's foot, nc4 right to R4's foot, and nc1 climbs in Metal3 between
# the column straps to the sinks, since the MIM's plate takes Metal5 over the array.
R2_FOOT_X = ARRAY_X + SEGMENT[1] - 1.0
R4_FOOT_X = ARRAY_X + SEGMENT[1] - 1.8
NC1_X = CENTRE_X + 1.45
for net in ("nc1", "nc3", "nc4"):
    for x, y in npn_vias[net]:
        via(x, y, "Metal1", "Metal4")
hwire("Metal4", npn_vias["nc1"][0][0], npn_vias["nc1"][-1][0], CENTRE_Y + TRACKS["nc1"])
hwire("Metal4", CAP_EAST, R2_FOOT_X, CENTRE_Y + TRACKS["nc3"])
via(CAP_EAST, CENTRE_Y + TRACKS["nc3"], "Metal1", "Metal4")
hwire("Metal4", npn_vias["nc4"][0][0], R4_FOOT_X, CENTRE_Y + TRACKS["nc4"])
for slot, x, track in ((len(SLOTS) - 3, R2_FOOT_X, TRACKS["nc3"]), (len(SLOTS) - 2, R4_FOOT_X, TRACKS["nc4"])):
    head = array_heads[slot][1]
    box("Metal1", x, head[1] - 0.15, head[0], head[1] + 0.15)
    via(x, head[1], "Metal1", "Metal4")
    vwire("Metal4", x, CENTRE_Y + track, head[1])
NC1_Y = SINK_Y + 2.0
via(NC1_X, CENTRE_Y + TRACKS["nc1"], "Metal3", "Metal4")
vwire("Metal3", NC1_X, CENTRE_Y + TRACKS["nc1"], NC1_Y)
via(NC1_X, NC1_Y, "Metal2", "Metal3")
hwire("Metal2", sink_right_dummy.x + 0.2, NC1_X, NC1_Y)

# MIM
# Three cap_cmim units over the MOS rows and the bipolar array, in parallel with the
# rows. Their Metal5 plates overlap into one on nc3, which takes Via4 from nc3's track.
# The top plates are joined in TopMetal1 and come down to bandgap's Metal4 at the left.
MIM_X = CAP_X - 0.25
MIM_Y = CENTRE_Y - MIM[2] / 2
mim_x = MIM_X
for width in (MIM[0], MIM[1], MIM[1]):
    canvas.pcell("cmim", mim_x, MIM_Y, w=um(width), l=um(MIM[2]))
    mim_x += width + 0.6
box("TopMetal1", MIM_X + 0.07, MIM_Y + 0.02, mim_x - 0.67, MIM_Y + MIM[2] - 0.02)
for x in (CAP_EAST + 20.0, CAP_EAST + 90.0):
    via(x, CENTRE_Y + TRACKS["nc3"], "Metal4", "Metal5")
PLATE_X = CAP_SPINE + 0.85
PLATE_Y = MIM_Y + MIM[2] + 1.4   # Metal5 pad clear of the plate
box("TopMetal1", PLATE_X - 0.82, MIM_Y + MIM[2] - 2.0, PLATE_X + 0.82, PLATE_Y + 0.82)
via(PLATE_X, PLATE_Y, "Metal4", "TopMetal1")
hwire("Metal4", CAP_SPINE, PLATE_X, PLATE_Y)

# RESISTOR ARRAY CHAINS
chains = {}
for index, name in enumerate(SLOTS):
    chains.setdefault(name, []).append(index)
for name, column, upper in (("r2", INNER, "Metal2"), ("r4", OUTER, "Metal3")):
    slots = chains[name]
    for step in range(len(slots) - 1):
        end = 1 if step % 2 == 0 else 0
        x = array_heads[slots[step]][end][0] + (column if end else -column)
        for slot in (slots[step], slots[step + 1]):
            head = array_heads[slot][end]
            box("Metal1", min(x, head[0]) - 0.15, head[1] - 0.15, max(x, head[0]) + 0.15, head[1] + 0.15)
            via(x, head[1], "Metal1", upper)
        vwire(upper, x, array_heads[slots[step]][end][1], array_heads[slots[step + 1]][end][1])
r1_top, r1_bottom = chains["r1"]
box("Metal1", array_heads[r1_top][1][0] - 0.15, array_heads[r1_top][1][1],
    array_heads[r1_top][1][0] + 0.15, array_heads[r1_bottom][1][1])

# SINKS
strap(xmnb, sink_a2)
nc1_bus = bus([(xmnb, [0]), (sink_a1, [0, 2, 4]), (sink_a2, [0, 2, 4])], SINK_Y + 2.0)
hwire("Metal2", nc1_bus[1], sink_right_dummy.x + 0.2, NC1_Y)
bus([(sink_b, [0, 2, 4, 6, 8])], SINK_Y + 4.0)
bus([(sink_a1, [1, 3]), (sink_a2, [1, 3])], SINK_Y + 6.0)
bus([(sink_b, [1, 3, 5, 7])], SINK_Y + 8.0)

# FOLLOWERS
strap(follower_a1, follower_a2)
bus([(follower_a1, [0, 2]), (follower_a2, [0, 2])], FOLLOWER_Y + 2.0)
bus([(follower_b, [0, 2, 4])], FOLLOWER_Y + 4.0)
bus([(follower_a1, [1]), (follower_a2, [1])], FOLLOWER_Y + 6.0)
bus([(follower_b, [1, 3])], FOLLOWER_Y + 8.0)

# MIRROR ROW
strap(xmp4, xmp5)
for device in (mirror_left_dummy, mirror_right_dummy):
    device.extend(device.strips, RAIL_Y + 0.4)
link(mirror_left_dummy, 0)
link(mirror_right_dummy, 1)
for device, strips in ((xmp4, [0]), (xmp3a, [0]), (mirror, [2, 6]), (xmp5, [2])):
    device.extend([device.strips[index] for index in strips], RAIL_Y + 0.4)
bus([(mirror, [1, 7])], MIRROR_Y + 0.8)
bus([(mirror, [3, 5])], MIRROR_Y + 1.6)
bus([(mirror, [0, 8]), (cascodes["xmc1"], [0, 2])], MIRROR_Y + 2.4)
bus([(xmp4, [2]), (cascodes["xmc4"], [0, 2])], MIRROR_Y + 3.2)
bus([(xmp5, [0]), (cascodes["xmc5"], [0, 2])], MIRROR_Y + 4.0)
bus([(mirror, [4]), (cascodes["xmc2"], [0, 2])], MIRROR_Y + 4.8)
bus([(xmp3a, [1]), (xmp3b, [0])], MIRROR_Y + 5.6)

# CASCODES
strap(cascodes["xmc1"], cascodes["xmc5"])
for device in cascodes.values():
    device.extend([device.strips[0], device.strips[2]], MIRROR_Y + device.finger + 0.85)

# PGATE
# xmc2's drain, the mirror's gates, xmn2's drains and the kick transistor.
PGATE_X = 90.0
pgate_drain = cascodes["xmc2"].strips[1]
via(pgate_drain, MIRROR_Y + 0.8, "Metal1", "Metal4")
vwire("Metal4", pgate_drain, PGATE_Y, MIRROR_Y + 0.8)
hwire("Metal4", PGATE_X, pgate_drain, PGATE_Y)
via(PGATE_X, PGATE_Y, "Metal3", "Metal4")
top = gate_drop(mirror, PGATE_X, "Metal3")
vwire("Metal3", PGATE_X, SINK_Y + 8.0, top)
via(PGATE_X, SINK_Y + 8.0, "Metal2", "Metal3")
hwire("Metal2", xmsk.strips[0], sink_b.strips[1], SINK_Y + 8.0)
via(xmsk.strips[0], SINK_Y + 8.0, "Metal2", "Metal3")
vwire("Metal3", xmsk.strips[0], SINK_Y + 8.0, STARTUP_Y + 0.25)
via(xmsk.strips[0], STARTUP_Y + 0.25, "Metal1", "Metal3")

# NGATE
# xmc1's drain, xmn1's drains and every sink gate, and the start-up discharge gate.
NGATE_X = 85.0
ngate_drain = cascodes["xmc1"].strips[1]
via(ngate_drain, MIRROR_Y + 0.8, "Metal1", "Metal4")
vwire("Metal4", ngate_drain, NGATE_Y, MIRROR_Y + 0.8)
hwire("Metal4", xmsd.gates[0], ngate_drain, NGATE_Y)
via(NGATE_X, NGATE_Y, "Metal3", "Metal4")
bottom = gate_drop(sink_b, NGATE_X, "Metal3")
vwire("Metal3", NGATE_X, bottom, NGATE_Y)
via(NGATE_X, SINK_Y + 6.0, "Metal2", "Metal3")
low = gate_drop(xmsd, xmsd.gates[0], "Metal3")
vwire("Metal3", xmsd.gates[0], low, NGATE_Y)
via(xmsd.gates[0], NGATE_Y, "Metal3", "Metal4")

# CASCODE
# The cascode gates, the bias stack's diode, xmnb's drain and the start-up pull-down.
CASCODE_DROP = cascodes["xmc1"].right + 1.5
vwire("Metal1", CASCODE_DROP, MIRROR_Y - 0.33, CASCODE_Y)
via(CASCODE_DROP, CASCODE_Y, "Metal1", "Metal4")
bias_drain = bias_stack.strips[2]
hwire("Metal4", bias_drain, CASCODE_DROP, CASCODE_Y)
link(bias_stack, 2)
bias_stack.extend([bias_drain], CASCODE_Y)
via(bias_drain, CASCODE_Y, "Metal1", "Metal4")
xmnb.tap([xmnb.strips[1]], 9.4)
via(xmnb.strips[1], SINK_Y + 9.4, "Metal2", "Metal3")
via(xmsc.strips[0], STARTUP_Y + 0.25, "Metal1", "Metal3")
for x, y in ((xmnb.strips[1], SINK_Y + 9.4), (xmsc.strips[0], STARTUP_Y + 0.25)):
    vwire("Metal3", x, y, CASCODE_Y)
    via(x, CASCODE_Y, "Metal3", "Metal4")

# FOLLOW
# xmp3b's drain onto the followers' drains and gates.
follow_x = xmp3b.strips[1]
via(follow_x, MIRROR_Y + 0.8, "Metal1", "Metal3")
vwire("Metal3", follow_x, FOLLOWER_Y + 6.0, MIRROR_Y + 0.8)
via(follow_x, FOLLOWER_Y + 6.0, "Metal2", "Metal3")
FOLLOW_DROP = follower_a2.strips[1] - 1.2
bottom = gate_drop(follower_a2, FOLLOW_DROP, "Metal3")
vwire("Metal3", FOLLOW_DROP, bottom, FOLLOWER_Y + 6.0)
via(FOLLOW_DROP, FOLLOWER_Y + 6.0, "Metal2", "Metal3")

# BRANCH, BANDGAP AND VREF
# Each leaves its follower or sink bus at the right and drops in Metal3 to the head of
# its chain at the array's left. bandgap also runs in Metal4 to the capacitor's gates.
for net, bus_y, slot, x in (("branch", SINK_Y + 4.0, SLOTS.index("r1"), ARRAY_X - 4.8),
                            ("bandgap", FOLLOWER_Y + 2.0, SLOTS.index("r2"), ARRAY_X - 5.6),
                            ("vref", FOLLOWER_Y + 4.0, SLOTS.index("r4"), ARRAY_X - 6.4)):
    head = array_heads[slot][0]
    hwire("Metal2", sink_b.strips[-1] if net == "branch" else follower_a1.strips[0], x, bus_y)
    via(x, bus_y, "Metal2", "Metal3")
    vwire("Metal3", x, head[1], bus_y)
    via(x, head[1], "Metal1", "Metal3")
    box("Metal1", x, head[1] - 0.15, head[0], head[1] + 0.15)
label("Metal3", ARRAY_X - 6.4, FOLLOWER_Y + 1.0, "vref")
ctat_top = ctat_heads[-1][1]
CTAT_RISE = sink_a2.strips[2] + 1.2
box("Metal1", ctat_top[0] - 0.15, ctat_top[1] - 0.15, CTAT_RISE + 0.15, ctat_top[1] + 0.15)
via(CTAT_RISE, ctat_top[1], "Metal1", "Metal3")
vwire("Metal3", CTAT_RISE, ctat_top[1], SINK_Y + 4.0)
via(CTAT_RISE, SINK_Y + 4.0, "Metal2", "Metal3")
GATE_RUN = FOLLOWER_Y + 2.0
via(follower_a1.strips[0] + 1.2, GATE_RUN, "Metal2", "Metal4")
hwire("Metal4", CAP_SPINE, follower_a1.strips[0] + 1.2, GATE_RUN)
vwire("Metal4", CAP_SPINE, cap_rows[-1].gate_y, GATE_RUN)
via(CAP_SPINE, cap_rows[-1].gate_y, "Metal1", "Metal4")

# KICK
# The start-up resistor's foot, the clamp diodes and the three kick gates on one bar.
KICK_BUS = STARTUP_Y + 2.6
kick, supply = kick_ends
via(*kick, "Metal1", "Metal2")
vwire("Metal2", kick[0], KICK_BUS, kick[1])
hwire("Metal2", kick[0], xmsc.gates[0], KICK_BUS)
for device in (xmsl1, xmsl2, xmsl3):
    device.extend([device.strips[0]], STARTUP_Y + 1.2)
    link(device, 0)
xmsl1.extend([xmsl1.strips[0]], KICK_BUS)
via(xmsl1.strips[0], KICK_BUS, "Metal1", "Metal2")
for left, right in ((xmsl1, xmsl2), (xmsl2, xmsl3)):
    left.extend([left.strips[1]], STARTUP_Y - 0.5)
    right.extend([right.strips[0]], STARTUP_Y - 0.5)
    box("Metal1", left.strips[1] - 0.08, STARTUP_Y - 0.65, right.strips[0] + 0.08, STARTUP_Y - 0.35)
via(xmsd.strips[0], STARTUP_Y + 0.5, "Metal1", "Metal2")
vwire("Metal2", xmsd.strips[0], STARTUP_Y + 0.5, KICK_BUS)
for device in (xmsk, xmsc):
    top = gate_drop(device, device.gates[0], "Metal2")
    vwire("Metal2", device.gates[0], top, KICK_BUS)

# VDD
# The ties and sources of the mirror row, the followers' drains, the bias stack and the
# start-up resistor's head.
supply_x = follower_b.strips[2]
via(supply_x, FOLLOWER_Y + 8.0, "Metal2", "Metal3")
vwire("Metal3", supply_x, FOLLOWER_Y + 8.0, RAIL_Y + 0.4)
via(supply_x, RAIL_Y + 0.4, "Metal1", "Metal3")
box("Metal1", supply[0] - 0.15, supply[1], supply[0] + 0.15, MIRROR_Y - 0.2)
bias_stack.extend([bias_stack.strips[0]], MIRROR_Y - 0.2)
label("Metal1", MIRROR_X + 20.0, RAIL_Y + 0.4, "vdd")

# BIAS OUTPUTS
for name, port in (("xmc4", "ibias_ldo"), ("xmc5", "ibias_core")):
    x = cascodes[name].strips[1]
    via(x, MIRROR_Y + 0.8, "Metal1", "Metal3")
    vwire("Metal3", x, MIRROR_Y + 0.8, RAIL_Y + 1.0)
    label("Metal3", x, RAIL_Y + 1.0, port)

canvas.write()
