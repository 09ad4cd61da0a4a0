import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, um  # noqa: E402

# SIZES
# Device values as in spice/ref_filter.spice.
UNIT = 70.7                    # cap_cmim side, four units for 30 pF
PITCH = UNIT + 0.6             # MIM spacing, so the Metal5 plates overlap into one
RESISTOR = (19.87, 7)          # rhigh l, b: 163.7 um unbent, 530 kOhm
OUTLINE = (-0.2, -0.65, 5.46, 21.1)  # the rhigh PCell about its origin, at this l and b
ENDS = ((0.25, -0.28), (5.01, -0.32))  # its end contacts, vin then vout
RING_GAP = 1.0                 # resistor outline to its tap ring
EDGE = 2 * PITCH - 0.6         # far edge of the MIM array

# RESISTOR PLACE
# The resistor and its ring lie under the array's bottom right unit, with the ring's
# right side under the plates' Metal5 margin, where vss can rise to the plate without
# a via under the MIM.
RING_RIGHT = EDGE + 0.6        # outer edge of the ring's Activ
RESISTOR_X = RING_RIGHT - 1.0 - RING_GAP - OUTLINE[2]
RESISTOR_Y = 2.1
VOUT_X = EDGE + 1.51           # via stack to the top plate, 0.6 um off the Metal5 plate

canvas = Canvas("ref_filter")

# CAPACITOR
for row in range(2):
    for column in range(2):
        canvas.pcell("cmim", column * PITCH, row * PITCH, w=um(UNIT), l=um(UNIT))
# The top plates sit closer than TopMetal1's spacing, so they are joined into one.
canvas.box("TopMetal1", 0.07, 0.07, EDGE - 0.07, EDGE - 0.07)

# RESISTOR AND TAP RING
canvas.pcell("rhigh", RESISTOR_X, RESISTOR_Y, w="0.5u", l=um(RESISTOR[0]), b=RESISTOR[1])
vin, vout = [(RESISTOR_X + x, RESISTOR_Y + y) for x, y in ENDS]

ring_left = RESISTOR_X + OUTLINE[0] - RING_GAP - 1.0
ring_bottom = RESISTOR_Y + OUTLINE[1] - RING_GAP - 1.0
ring_top = RESISTOR_Y + OUTLINE[3] + RING_GAP + 1.0
ring_width = RING_RIGHT - ring_left
canvas.pcell("ptap1", ring_left, ring_bottom, w=um(ring_width), l="1u")
canvas.pcell("ptap1", ring_left, ring_top - 1.0, w=um(ring_width), l="1u")
canvas.pcell("ptap1", ring_left, ring_bottom + 1.0, w="1u", l=um(ring_top - ring_bottom - 2.0))
canvas.pcell("ptap1", RING_RIGHT - 1.0, ring_bottom + 1.0, w="1u", l=um(ring_top - ring_bottom - 2.0))

# VSS
# The straps start above vout's Metal2, which leaves the ring at its bottom right.
canvas.via_array(RING_RIGHT - 0.7, ring_bottom + 4.0, RING_RIGHT - 0.1, ring_top - 1.5, "Metal1", "Metal5")
canvas.label("Metal5", 1.0, -0.3, "vss")

# VIN
canvas.via(*vin, "Metal1", "Metal2")
canvas.vwire("Metal2", vin[0], vin[1], -0.6 + 0.15)
canvas.label("Metal2", vin[0], -0.3, "vin")

# VOUT
canvas.via(*vout, "Metal1", "Metal2")
canvas.hwire("Metal2", vout[0], VOUT_X, vout[1])
canvas.via(VOUT_X, vout[1], "Metal2", "TopMetal1")
canvas.box("TopMetal1", EDGE - 2.0, vout[1] - 0.82, VOUT_X + 0.82, vout[1] + 2.0)
canvas.label("TopMetal1", PITCH / 2, PITCH / 2, "vout")

canvas.write()
