# Serial DAC layout
import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("serial_dac")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25), "TopMetal1": (126, 2, 25)}


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(name, text, x1, y1, x2, y2):
    number, pin_type, text_type = PINS[name]
    shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(number, pin_type)).insert(shape)
    top.shapes(layout.layer(number, text_type)).insert(db.Text(text, db.Trans(shape.center())))


def place(kind, params, x, y, mirror=False):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, mirror, db.Point(x, y))))
    return cell


def stack(bottom, top_layer, x, y, count=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": count, "vn_rows": count}, x, y)
    # Widen the Metal2 landing of a single via passing through, to its minimum area
    if count == 1 and bottom == "Metal1" and top_layer not in ("Metal1", "Metal2"):
        box("Metal2", x - 190, y - 190, x + 190, y + 190)


# Capacitor row
# Six 200 fF units in one row, dummy C1 C2 C2 C1 dummy, so C1 and C2 share a centroid. A
# grounded TopMetal1 shield stands in every gap, so each active plate sees ground on both
# sides alike and no C1 plate couples to a C2 plate, whose charge it would kick while C1 charges.
UNIT = 11500
GAP = 5000
PITCH = UNIT + GAP
MIDDLE = UNIT // 2
ROLES = ["dummy", "C1", "C2", "C2", "C1", "dummy"]
positions = [index * PITCH for index in range(len(ROLES))]
for x in positions:
    place("cmim", {"w": "11.5u", "l": "11.5u"}, x, 0)
RIGHT = positions[-1] + UNIT

# Bottom plates on one Metal5 sheet
# The sheet reaches under the shields beside the row, which tie to it.
box("Metal5", -3500, -600, RIGHT + 3500, UNIT + 600)

# Dummy top plates to the sheet
# Each strap enters its plate by 2 um, more than the 1.7 um that TopMetal1 needs.
for x_via, x_plate in ((-2000, 2000), (RIGHT + 2000, RIGHT - 2000)):
    stack("Metal5", "TopMetal1", x_via, MIDDLE, 2)
    box("TopMetal1", x_via, MIDDLE - 1000, x_plate, MIDDLE + 1000)

# C1 straps up and C2 straps down, mirrored about the row
C1_BUS = (UNIT + 5000, UNIT + 8000)
C2_BUS = (-8000, -5000)
for x, role in zip(positions, ROLES):
    if role == "C1":
        box("TopMetal1", x + 3750, UNIT - 2000, x + 7750, C1_BUS[0])
    if role == "C2":
        box("TopMetal1", x + 3750, 2000, x + 7750, C2_BUS[1])

# shields in the gaps
for left, right in zip(positions, positions[1:]):
    centre = (left + UNIT + right) // 2
    box("TopMetal1", centre - 820, C2_BUS[1] + 2000, centre + 820, C1_BUS[0] - 2000)
    stack("Metal5", "TopMetal1", centre, MIDDLE, 2)

# Both buses run the same length, so they load C1 and C2 alike
BUS_END = positions[4] + 7750

# shields between each bus and the other node's plates
# Each shield runs the bus's length with openings for the straps of its own bus.
TM1_SPACE = 1640
for y_low, y_high, role in ((UNIT + 40 + TM1_SPACE, C1_BUS[0] - TM1_SPACE, "C1"),
                            (C2_BUS[1] + TM1_SPACE, -40 - TM1_SPACE, "C2")):
    # Cut the shield at the straps and tie every piece to the Metal5 sheet
    pieces = []
    start = -12000
    for x, unit_role in zip(positions, ROLES):
        if unit_role == role:
            pieces.append((start, x + 3750 - TM1_SPACE))
            start = x + 7750 + TM1_SPACE
    if start < BUS_END:
        pieces.append((start, BUS_END))
    for left, right in pieces:
        box("TopMetal1", left, y_low, right, y_high)
        box("Metal5", left, min(y_low, UNIT), right, max(y_high, 0))
        stack("Metal5", "TopMetal1", (left + right) // 2, (y_low + y_high) // 2, 2)
box("TopMetal1", -12000, C1_BUS[0], BUS_END, C1_BUS[1])
box("TopMetal1", -12000, C2_BUS[0], BUS_END, C2_BUS[1])
pin("TopMetal1", "C1", 30000, C1_BUS[0], 32000, C1_BUS[1])
pin("TopMetal1", "C2", 30000, C2_BUS[0], 32000, C2_BUS[1])

# Buses down to Metal2
SPINE = -10500
C1_DROP = (C1_BUS[0] + C1_BUS[1]) // 2
C2_DROP = (C2_BUS[0] + C2_BUS[1]) // 2
stack("Metal2", "TopMetal1", SPINE, C1_DROP, 2)
stack("Metal2", "TopMetal1", SPINE, C2_DROP, 2)

# Switches
# Each side of the row carries the same devices in mirror image, so C1 and C2 see equal
# junction and wiring loads: C1 has its two charge switches and its dummy above, C2 its
# reset, the load copy of the high-side switch and its dummy below.
C1_ROW = 23500
C1_TRACK = 22000
C2_TRACK = 2 * MIDDLE - C1_TRACK


def mirror_y(y):
    return 2 * MIDDLE - y


def switch(x, width_nm, upper, fingers=1):
    """One NMOS with its gate contact away from the row; returns strip centres and gate contact."""
    params = {"w": f"{width_nm / 1000:g}u", "l": "0.13u", "ng": str(fingers)}
    if upper:
        y = C1_ROW
        place("nmos", params, x, y)
        far, near = y + width_nm, y
        bridge = (far + 100, far + 250)
        contact = far + 380
    else:
        y = mirror_y(C1_ROW)
        place("nmos", params, x, y, mirror=True)
        far, near = y - width_nm, y
        bridge = (far - 250, far - 100)
        contact = far - 380
    box("GatPoly", x + 340, bridge[0], x + 470, bridge[1])
    stack("GatPoly", "Metal1", x + 405, contact)
    box("Metal1", x + 255, contact - 165, x + 555, contact + 165)
    return {"left": x + 150, "right": x + 660, "near": near, "far": far, "gate": (x + 405, contact)}


def to_track(strip_x, device, track):
    """Run a drain or source strip in Metal1 to a Metal2 track and drop a via there."""
    box("Metal1", strip_x - 80, device["near"], strip_x + 80, track)
    stack("Metal1", "Metal2", strip_x, track)


# high-side charge switch and its load copy
high = switch(-24000, 2000, True)
copy = switch(-24000, 2000, False)
# low-side charge switch and the C2 reset
low = switch(-21000, 2000, True)
reset = switch(-21000, 2000, False)
# share-switch dummies, half the share switch
dummy_c1 = switch(-18000, 500, True)
dummy_c2 = switch(-18000, 500, False)

# C1 and C2 tracks
box("Metal2", -24000, C1_TRACK - 150, SPINE, C1_TRACK + 150)
box("Metal2", -24000, C2_TRACK - 150, SPINE, C2_TRACK + 150)
box("Metal2", SPINE - 150, C1_TRACK, SPINE + 150, C1_DROP)
box("Metal2", SPINE - 150, C2_TRACK, SPINE + 150, C2_DROP)
for device in (high, low):
    to_track(device["right"], device, C1_TRACK)
for device in (copy, reset):
    to_track(device["right"], device, C2_TRACK)
to_track(dummy_c1["left"], dummy_c1, C1_TRACK)
to_track(dummy_c1["right"], dummy_c1, C1_TRACK)
to_track(dummy_c2["left"], dummy_c2, C2_TRACK)
to_track(dummy_c2["right"], dummy_c2, C2_TRACK)
box("Metal1", dummy_c1["left"], C1_TRACK - 100, dummy_c1["right"], C1_TRACK + 100)
box("Metal1", dummy_c2["left"], C2_TRACK - 100, dummy_c2["right"], C2_TRACK + 100)

# share switch between the tracks, centred on the row
share_x = -15000
place("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, share_x, MIDDLE - 500)
box("GatPoly", share_x + 340, MIDDLE + 600, share_x + 470, MIDDLE + 750)
stack("GatPoly", "Metal1", share_x + 405, MIDDLE + 880)
box("Metal1", share_x + 255, MIDDLE + 715, share_x + 555, MIDDLE + 1045)
pin("Metal1", "SH", share_x + 255, MIDDLE + 715, share_x + 555, MIDDLE + 1045)
for strip_x, track in ((share_x + 660, C1_TRACK), (share_x + 150, C2_TRACK)):
    stack("Metal1", "Metal2", strip_x, MIDDLE)
    box("Metal2", strip_x - 145, MIDDLE, strip_x + 145, track)

# references on Metal3 from the top row to the bottom row
for top_device, bottom_device, name in ((high, copy, "VREFH"), (low, reset, "VREFL")):
    x = top_device["left"]
    for device in (top_device, bottom_device):
        centre = (device["near"] + device["far"]) // 2
        stack("Metal1", "Metal3", x, centre)
    box("Metal3", x - 145, mirror_y(C1_ROW + 1000), x + 145, C1_ROW + 1000)
    pin("Metal3", name, x - 145, MIDDLE - 1000, x + 145, MIDDLE + 1000)

# gate pins
pin("Metal1", "CH", high["gate"][0] - 150, high["gate"][1] - 165, high["gate"][0] + 150, high["gate"][1] + 165)
pin("Metal1", "CL", low["gate"][0] - 150, low["gate"][1] - 165, low["gate"][0] + 150, low["gate"][1] + 165)
pin("Metal1", "RS", reset["gate"][0] - 150, reset["gate"][1] - 165, reset["gate"][0] + 150, reset["gate"][1] + 165)

# dummy gates joined on Metal3
shb_x = dummy_c1["gate"][0]
stack("Metal1", "Metal3", shb_x, dummy_c1["gate"][1])
stack("Metal1", "Metal3", shb_x, dummy_c2["gate"][1])
box("Metal3", shb_x - 145, dummy_c2["gate"][1], shb_x + 145, dummy_c1["gate"][1])
pin("Metal3", "SHB", shb_x - 145, MIDDLE - 1000, shb_x + 145, MIDDLE + 1000)

# substrate taps and VSS
TAP_X = -28000
place("ptap1", {"w": "1u", "l": "1u"}, TAP_X, C1_ROW)
place("ptap1", {"w": "1u", "l": "1u"}, TAP_X, mirror_y(C1_ROW) - 3000)
box("Metal1", TAP_X + 80, mirror_y(C1_ROW) - 3000, TAP_X + 920, C1_ROW + 1000)
pin("Metal1", "VSS", TAP_X + 80, MIDDLE - 500, TAP_X + 920, MIDDLE + 500)
stack("Metal1", "Metal5", -2500, 1000, 2)
box("Metal1", TAP_X + 80, 700, -2500, 1300)

# gate of the load copy held off
copy_gate = copy["gate"]
stack("Metal1", "Metal2", copy_gate[0], copy_gate[1])
box("Metal2", TAP_X + 80, copy_gate[1] - 150, copy_gate[0], copy_gate[1] + 150)
stack("Metal1", "Metal2", TAP_X + 500, copy_gate[1])

# tap beside the share switch
place("ptap1", {"w": "1u", "l": "1u"}, -12800, MIDDLE - 500)
box("Metal1", -12720, 700, -11880, MIDDLE + 500)

# unused supply port
box("Metal1", TAP_X - 2000, MIDDLE - 500, TAP_X - 1000, MIDDLE + 500)
pin("Metal1", "VDD", TAP_X - 2000, MIDDLE - 500, TAP_X - 1000, MIDDLE + 500)

layout.write(os.environ.get("GDS", "build/layout/serial_dac.gds"))
print("serial_dac: layout written")
