# Sampler layout
import os
import re

import klayout.db as db

# Read the device sizes from the schematic
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "sampler.spice")


def nanometres(value):
    assert value.endswith("u"), f"size {value} is not in um"
    return round(float(value[:-1]) * 1000)


sizes = {}
with open(SCHEMATIC) as handle:
    for line in handle:
        match = re.match(r"(x\w+)\s.*\bw=(\S+)\s+l=(\S+)(?:\s+ng=(\d+))?", line)
        if match:
            sizes[match[1]] = {"w": nanometres(match[2]), "l": nanometres(match[3]), "ng": int(match[4] or 1)}
assert sizes["xms"] == sizes["xmc"], "MS and MC differ"
assert sizes["xcm"] == sizes["xcs"], "CM and CS differ"
for name, size in sizes.items():
    if name.startswith("xm"):
        assert size["w"] % size["ng"] == 0 and size["w"] // size["ng"] % 10 == 0, f"{name}: finger off the 10 nm grid"

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("sampler")

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0),
}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(name, text, x1, y1, x2, y2):
    number = LAYERS[name][0]
    shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(number, 0)).insert(shape)
    top.shapes(layout.layer(number, 2)).insert(shape)
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(shape.center())))


def place(cell, kind, params, x, y):
    device = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Point(x, y))))
    return device


def stack(cell, bottom, top_layer, x, y, columns=1, rows=1):
    place(cell, "via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}, x, y)


def shapes(device, layer, x, y):
    """Merged boxes of one layer of a placed PCell, left to right."""
    region = db.Region(device.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().moved(x, y) for polygon in region.each()), key=lambda b: b.left)


def parameters(name):
    size = sizes[name]
    return {"w": f"{size['w'] / 1000:g}u", "l": f"{size['l'] / 1000:g}u", "ng": str(size["ng"])}


def finger(name):
    return sizes[name]["w"] // sizes[name]["ng"]


def nmos(cell, name, x, y):
    """Place a thin-oxide NMOS and return its diffusion strips and gate fingers."""
    device = place(cell, "nmos", parameters(name), x, y)
    return shapes(device, "Metal1", x, y), shapes(device, "GatPoly", x, y)


def gate_bar(cell, gates, contacts):
    """Join the gate fingers above the channel and contact them from Metal1."""
    y_end = gates[0].top
    box(cell, "GatPoly", gates[0].left, y_end - 80, gates[-1].right, y_end + 220)
    y_contact = y_end + 370
    x_left, x_right = gates[0].center().x, gates[-1].center().x
    contacts = min(contacts, len(gates))
    for index in range(contacts):
        x = x_left + (x_right - x_left) * index // max(contacts - 1, 1)
        box(cell, "GatPoly", x - 150, y_end, x + 150, y_contact)
        stack(cell, "GatPoly", "Metal1", x, y_contact)
    box(cell, "Metal1", x_left - 160, y_contact - 160, x_right + 160, y_contact + 160)
    return (x_left + x_right) // 2, y_contact


# Isolated switch cells
# Each cell is one isolbox with its p-well origin at (0, 0). Every net leaves above
# Metal1, because the isolbox's contact ring closes Metal1 around the p-well: source at
# the bottom and gate and bulk at the top on Metal2, drain (X) sideways on a Metal3 bar
# at Y_X. MX's source (CM) leaves from the top cell, down from the strip nearest the
# transfer switch.
# Keep every diffusion 0.59 um inside the p-well: the isolbox's nBuLay reaches only 0.65 um
# past the p-well edge and must enclose it by 1.24 um (nmosi.b).
RING = 1050         # isolbox well width
TAP_MARGIN = 590    # p-well edge to the bulk tap
TAP_GAP = 400       # bulk tap to the NMOS diffusion
EDGE_MARGIN = 590   # NMOS diffusion to the p-well edge
DEVICE_GAP = 600    # switch to its dummy
Y_BAR = 250         # source bar, Metal1
Y_DEVICE = 1000
TALLEST = max(finger(name) for name in ("xms", "xmx", "xmxd"))
SHORTEST = min(finger(name) for name in ("xms", "xmx", "xmxd"))
Y_X = Y_DEVICE + SHORTEST // 20 * 10    # X bar across the middle of the shortest drains
HEIGHT = Y_DEVICE + TALLEST + 700 + TAP_MARGIN
EXIT = 800          # Metal2 stubs beyond the isolbox
SOURCE_EXIT = 400   # VIN and VCAL stubs, kept short and away from the CS wire


def exit_up(cell, x, y):
    box(cell, "Metal2", x - 150, y - 150, x + 150, HEIGHT + RING + EXIT)


def exit_down(cell, x, y):
    box(cell, "Metal2", x - 150, y + 150, x + 150, -RING - SOURCE_EXIT)


def isolated(cell_name, name, dummy=None, x_both_sides=False, source_exit=True):
    """One switch, and its dummy on the source side, in its own isolbox."""
    cell = layout.create_cell(cell_name)
    exits = {"sources": []}

    # bulk tap, taller than the device so that its via clears the X bar
    tap_x = TAP_MARGIN
    tap_height = finger(name) + 700
    place(cell, "ptap1", {"w": "1u", "l": f"{tap_height / 1000:g}u"}, tap_x, Y_DEVICE)
    y_tap_via = Y_DEVICE + tap_height - 350
    stack(cell, "Metal1", "Metal2", tap_x + 500, y_tap_via)
    exit_up(cell, tap_x + 500, y_tap_via)
    exits["bulk"] = tap_x + 500

    # switch: sources (even strips) down to the bar, drains (odd strips) on the X bar
    x = tap_x + 1000 + TAP_GAP
    strips, gates = nmos(cell, name, x, Y_DEVICE)
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        box(cell, "Metal1", strip.left, Y_BAR, strip.right, Y_DEVICE)
        exits["sources"].append(strip.center().x)
    for strip in drains:
        stack(cell, "Metal1", "Metal3", strip.center().x, Y_X, 1, 2)
        box(cell, "Metal2", strip.center().x - 150, Y_X - 350, strip.center().x + 150, Y_X + 350)
    right = strips[-1].right + 70
    bar_right = strips[-1].right

    # dummy: every strip on the source bar
    if dummy:
        dummy_strips, dummy_gates = nmos(cell, dummy, right + DEVICE_GAP, Y_DEVICE)
        for strip in dummy_strips:
            box(cell, "Metal1", strip.left, Y_BAR, strip.right, Y_DEVICE)
            exits["sources"].append(strip.center().x)
        x_gate, y_gate = gate_bar(cell, dummy_gates, 2)
        stack(cell, "Metal1", "Metal2", x_gate, y_gate)
        exit_up(cell, x_gate, y_gate)
        exits["dummy_gate"] = x_gate
        right = dummy_strips[-1].right + 70
        bar_right = dummy_strips[-1].right
    inner = right + EDGE_MARGIN

    # source bar and its exit
    box(cell, "Metal1", strips[0].left, Y_BAR, bar_right, Y_BAR + 300)
    if source_exit:
        x_source = strips[len(strips) // 2].center().x
        stack(cell, "Metal1", "Metal2", x_source, Y_BAR + 150)
        exit_down(cell, x_source, Y_BAR + 150)
        exits["source"] = x_source

    # X bar, through the right wall, and through the left wall where both sides feed it
    # It runs on Metal3 and is 0.3 um wide, because in MX it crosses every CM strip of the
    # switch and its dummy. On Metal2 it coupled 0.09 fF more to CM.
    x_start = -RING if x_both_sides else drains[0].left - 60
    box(cell, "Metal3", x_start, Y_X - 150, inner + RING, Y_X + 150)

    # gate
    x_gate, y_gate = gate_bar(cell, gates, 3)
    stack(cell, "Metal1", "Metal2", x_gate, y_gate)
    exit_up(cell, x_gate, y_gate)
    exits["gate"] = x_gate

    # isolbox around the p-well
    size = {"l": f"{(inner + 2 * RING) / 1000:g}u", "w": f"{(HEIGHT + 2 * RING) / 1000:g}u"}
    place(cell, "isolbox", dict(size, cont_ring="O"), 0, 0)
    return cell, inner, exits


# Switch row: MS, MX with its dummy, MC
# MS and MC are mirror images about the middle of MX, so VIN and VCAL see the same wiring
# onto X. They cannot be interdigitated, because their p-wells are different nets.
# The isolboxes share their walls, so the three p-wells sit one ring apart. Overlap the
# walls to 1.08 um rather than 1.05 um: the two contact rings then put their contacts on
# the same spots, where 30 nm apart they merged into illegal contact bars.
ms_cell, ms_inner, ms_exits = isolated("switch_select", "xms")
mx_cell, mx_inner, mx_exits = isolated("switch_sample", "xmx", dummy="xmxd", x_both_sides=True, source_exit=False)
WALL = 1080         # p-well to p-well through a shared wall
MX_X = ms_inner + WALL
MC_X = MX_X + mx_inner + WALL
AXIS = MX_X + mx_inner // 2
top.insert(db.CellInstArray(ms_cell.cell_index(), db.Trans(db.Point(0, 0))))
top.insert(db.CellInstArray(mx_cell.cell_index(), db.Trans(db.Point(MX_X, 0))))
top.insert(db.CellInstArray(ms_cell.cell_index(), db.Trans(2, True, db.Point(MC_X + ms_inner, 0))))
Y_TOP_PIN = HEIGHT + RING + EXIT
Y_BOTTOM_PIN = -RING - SOURCE_EXIT


def top_pin(text, x):
    pin("Metal2", text, x - 150, Y_TOP_PIN - 600, x + 150, Y_TOP_PIN)


def bottom_pin(text, x, y=Y_BOTTOM_PIN):
    pin("Metal2", text, x - 150, y, x + 150, y + 600)


def mirrored(x):
    return MC_X + ms_inner - x


top_pin("WS", ms_exits["bulk"])
top_pin("GS", ms_exits["gate"])
bottom_pin("VIN", ms_exits["source"])
top_pin("WX", MX_X + mx_exits["bulk"])
top_pin("GD", MX_X + mx_exits["gate"])
top_pin("GH", MX_X + mx_exits["dummy_gate"])
top_pin("GC", mirrored(ms_exits["gate"]))
top_pin("WC", mirrored(ms_exits["bulk"]))
bottom_pin("VCAL", mirrored(ms_exits["source"]))
pin("Metal3", "X", MX_X - RING, Y_X - 150, MX_X, Y_X + 150)

# isolation rings on VDD, on the left wall's contact ring
pin("Metal1", "VDD", -680, HEIGHT // 2 - 500, -400, HEIGHT // 2 + 500)

# Hold capacitor geometry
# CM and CS sit side by side, mirrored about the middle of MX, with their bottom plates on
# one Metal5 sheet. A grounded TopMetal1 shield stands in the gap, because two top plates
# 2 um apart coupled by 0.75 fF, which moves CS by 0.4 % of each step on CM.
CAP_W = sizes["xcm"]["w"]
CAP_L = sizes["xcm"]["l"]
GAP = 5000
SHIELD = 820        # half width of the shield
STRAP = 2000        # top-plate strap width
CM_X = AXIS - GAP // 2 - CAP_W
CS_X = AXIS + GAP // 2
unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_W / 1000:g}u", "l": f"{CAP_L / 1000:g}u"})
plate = shapes(unit, "TopMetal1", 0, 0)[0]

# Each strap runs down the inner edge of its plate, as near the shield as TopMetal1 allows
X_STRAP = GAP // 2 + (CAP_W - plate.right) + STRAP // 2
assert X_STRAP - STRAP // 2 - SHIELD >= 1640, "straps too near the shield"

# Transfer row: MT on the axis, MTD and MR beside the CS strap
# Every device hangs from one diffusion top line, and CM and CS leave upward on Metal2 wires
# at Y_WIRE to their strap stacks. Gates leave downward across the VSS tap bar and run on
# under the Metal5 sheet, which keeps them off the top plates.
Y_WIRE = Y_BOTTOM_PIN - 1150
MT_FINGERS = sizes["xmt"]["ng"]

# A one-finger MT turns its two strips outward on Metal1 at the diffusion top, so that
# the CM and CS wires end ARM beyond the strips. Their Metal2 ends facing each other across
# the gate added 0.07 fF between CM and CS. With more fingers the strips interleave, and
# the CS wire runs 0.8 um below the CM wire instead.
ARM = 800
Y_CS = Y_WIRE if MT_FINGERS == 1 else Y_WIRE - 800
THICK_TOP = Y_WIRE - 150 if MT_FINGERS == 1 else Y_CS - 300


def thick(name, x_left, y_top=THICK_TOP):
    """Place a thick-oxide NMOS by its diffusion's left edge; return its strips and gates."""
    y = y_top - finger(name)
    device = place(top, "nmosHV", parameters(name), x_left, y)
    return shapes(device, "Metal1", x_left, y), shapes(device, "GatPoly", x_left, y)


def thick_width(name):
    """Width of a thick-oxide NMOS's diffusion."""
    device = layout.create_cell("nmosHV", "SG13_dev", parameters(name))
    return shapes(device, "Metal1", 0, 0)[-1].right + 70


def up(strip, y_wire):
    """Take a strip up on Metal1 to a Metal2 wire."""
    box(top, "Metal1", strip.left, strip.top, strip.right, y_wire)
    stack(top, "Metal1", "Metal2", strip.center().x, y_wire)


def arm(strip, x_via):
    """Turn a strip sideways on Metal1 at the diffusion top and drop a via to Metal2 at x_via."""
    box(top, "Metal1", min(x_via - 145, strip.left), THICK_TOP, max(x_via + 145, strip.right), THICK_TOP + 300)
    stack(top, "Metal1", "Metal2", x_via, Y_WIRE)


def thick_gate(gates):
    """Contact each gate below the channel, join the contacts on Metal2 and return the join."""
    y_end = gates[0].bottom
    box(top, "GatPoly", gates[0].left, y_end - 220, gates[-1].right, y_end + 80)
    y_contact = y_end - 370
    for gate in gates:
        x = gate.center().x
        box(top, "GatPoly", x - 150, y_contact, x + 150, y_end)
        stack(top, "GatPoly", "Metal1", x, y_contact)
        box(top, "Metal1", x - 150, y_contact - 170, x + 150, y_contact + 170)
        stack(top, "Metal1", "Metal2", x, y_contact)
    box(top, "Metal2", gates[0].center().x - 150, y_contact - 150, gates[-1].center().x + 150, y_contact + 150)
    return (gates[0].center().x + gates[-1].center().x) // 2, y_contact


# transfer switch, its gate on the axis: CM strips (even) left, CS strips (odd) right
mt_strips, mt_gates = thick("xmt", AXIS - thick_width("xmt") // 2)
cm_strips, cs_strips = mt_strips[0::2], mt_strips[1::2]

# Dummy and reset beyond the CS strap, 1 um lower
# Their CS wire then runs 1 um further from MC, where it coupled to X and VCAL.
THICK_GAP = 1000
LOWER = 1000
Y_CS_LOW = Y_CS - LOWER
x = AXIS + X_STRAP + STRAP // 2 + 500
mtd_strips, mtd_gates = thick("xmtd", x, THICK_TOP - LOWER)
x = mtd_strips[-1].right + 70 + THICK_GAP
mr_strips, mr_gates = thick("xmr", x, THICK_TOP - LOWER)
thick_right = mr_strips[-1].right + 70
vss_strips, reset_strips = mr_strips[0::2], mr_strips[1::2]

# one thick-oxide region over the row, gate contacts included
thick_left = mt_strips[0].left - 70
lowest = min(gates[0].bottom for gates in (mt_gates, mtd_gates, mr_gates))
box(top, "ThickGateOx", thick_left - 270, lowest - 700, thick_right + 270, THICK_TOP + 520)

# CM and CS strips up to their wires
if MT_FINGERS == 1:
    x_cm_end = cm_strips[0].center().x - ARM
    x_cs_start = cs_strips[0].center().x + ARM
    arm(cm_strips[0], x_cm_end)
    arm(cs_strips[0], x_cs_start)
else:
    x_cm_end = cm_strips[-1].center().x
    x_cs_start = cs_strips[0].center().x
    for strip in cm_strips:
        up(strip, Y_WIRE)
    for strip in cs_strips:
        up(strip, Y_CS)
for strip in mtd_strips + reset_strips:
    up(strip, Y_CS_LOW)

# CM from MX, down from the source strip nearest the end of the CM wire
x_cm = min((MX_X + x for x in mx_exits["sources"]), key=lambda x: abs(x - x_cm_end))
stack(top, "Metal1", "Metal2", x_cm, Y_BAR + 150)
box(top, "Metal2", x_cm - 150, Y_BAR + 150, x_cm + 150, Y_WIRE)

# CM and CS wires
box(top, "Metal2", AXIS - X_STRAP, Y_WIRE - 150, max(x_cm_end, x_cm) + 150, Y_WIRE + 150)
box(top, "Metal2", x_cs_start - 150, Y_CS - 150, AXIS + X_STRAP + 150, Y_CS + 150)
box(top, "Metal2", AXIS + X_STRAP - 150, Y_CS_LOW - 150, AXIS + X_STRAP + 150, Y_CS)
box(top, "Metal2", AXIS + X_STRAP - 150, Y_CS_LOW - 150, reset_strips[-1].center().x + 150, Y_CS_LOW + 150)
pin("Metal2", "CM", AXIS - X_STRAP + 900, Y_WIRE - 150, AXIS - X_STRAP + 1500, Y_WIRE + 150)
pin("Metal2", "CS", AXIS + X_STRAP - 1500, Y_CS - 150, AXIS + X_STRAP - 900, Y_CS + 150)

# gates
gate_joins = {}
for name, gates in (("T", mt_gates), ("TB", mtd_gates), ("R", mr_gates)):
    gate_joins[name] = thick_gate(gates)

# VSS tap bar below the gate contacts, the reset's sources down to it
TAP_TOP = lowest - 370 - 170 - 500
TAP_BOTTOM = TAP_TOP - 1000
TAP_LEFT = AXIS - X_STRAP
TAP_RIGHT = thick_right + 1500
place(top, "ptap1", {"w": f"{(TAP_RIGHT - TAP_LEFT) / 1000:g}u", "l": "1u"}, TAP_LEFT, TAP_BOTTOM)
for strip in vss_strips:
    box(top, "Metal1", strip.left, TAP_TOP - 100, strip.right, strip.bottom)
pin("Metal1", "VSS", TAP_LEFT + 300, TAP_BOTTOM + 100, TAP_LEFT + 900, TAP_TOP - 100)

# Hold capacitors CM and CS
CAP_TOP = TAP_BOTTOM - 600
CAP_BOTTOM = CAP_TOP - CAP_L
top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(CM_X, CAP_BOTTOM))))
top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(CS_X, CAP_BOTTOM))))

# Metal5 sheet under both plates, up over the tap bar, which ties it to VSS at both ends
SHEET_BOTTOM = CAP_BOTTOM - 600
box(top, "Metal5", CM_X - 600, SHEET_BOTTOM, CS_X + CAP_W + 600, TAP_TOP)
for x_tie in (TAP_LEFT + 1500, TAP_RIGHT - 700):
    stack(top, "Metal1", "Metal5", x_tie, (TAP_TOP + TAP_BOTTOM) // 2, 2, 2)

# shield from the bottom of the plates up between the strap stacks, tied to the sheet
box(top, "TopMetal1", AXIS - SHIELD, CAP_BOTTOM, AXIS + SHIELD, Y_WIRE + 820)
stack(top, "Metal5", "TopMetal1", AXIS, CAP_BOTTOM + CAP_L // 2, 2, 2)

# Straps enter each plate by 2 um, more than the 1.7 um that TopMetal1 needs
y_plate = CAP_BOTTOM + plate.top
for x_strap, y_stack in ((AXIS - X_STRAP, Y_WIRE), (AXIS + X_STRAP, Y_CS)):
    stack(top, "Metal2", "TopMetal1", x_strap, y_stack, 2, 2)
    box(top, "TopMetal1", x_strap - STRAP // 2, y_stack + 820, x_strap + STRAP // 2, y_plate - 2000)

# Gate pins below the sheet
Y_GATE_PIN = SHEET_BOTTOM - EXIT
for name, (x_gate, y_gate) in gate_joins.items():
    box(top, "Metal2", x_gate - 150, Y_GATE_PIN, x_gate + 150, y_gate)
    bottom_pin(name, x_gate, Y_GATE_PIN)

layout.write(os.environ.get("GDS", "build/layout/sampler.gds"))
bounds = top.bbox()
print("sampler: layout written")
print(f"sampler: {bounds.width() / 1000:g} x {bounds.height() / 1000:g} um")
