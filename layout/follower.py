# Source follower layout
import os
import re

import klayout.db as db

# Read the device sizes from the schematic
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "follower.spice")
sizes = {}
with open(SCHEMATIC) as handle:
    for line in handle:
        match = re.match(r"(xm\w+)\s.*\bw=(\S+)\s+l=(\S+)\s+ng=(\d+)", line)
        if match:
            sizes[match[1]] = {"w": match[2], "l": match[3], "ng": match[4]}
FOLLOWER = sizes.pop("xmf")
SOURCE = sizes["xmc1"]
SOURCE_UNITS = len(sizes)
assert all(unit == SOURCE for unit in sizes.values()), "current-source units differ"

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("follower")

LAYERS = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "NWell": (31, 0)}


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(name, text, x1, y1, x2, y2):
    number = LAYERS[name][0]
    shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(number, 2)).insert(shape)
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(shape.center())))


def place(kind, params, x, y):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x, y))))
    return cell


def stack(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}, x, y)


def shapes(cell, layer, x, y):
    """Merged boxes of one layer of a placed PCell, left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().moved(x, y) for polygon in region.each()), key=lambda b: b.left)


def device(params, x, y):
    """Place a PMOS and return its diffusion strips and gate fingers."""
    cell = place("pmos", params, x, y)
    return shapes(cell, "Metal1", x, y), shapes(cell, "GatPoly", x, y)


def gate_bar(gates, y_gate_end, contacts):
    """Join the gate fingers above (or below) the channel and contact them from Metal1."""
    up = y_gate_end > gates[0].center().y
    y1, y2 = (y_gate_end - 80, y_gate_end + 220) if up else (y_gate_end - 220, y_gate_end + 80)
    box("GatPoly", gates[0].left, y1, gates[-1].right, y2)
    y_contact = y2 + 150 if up else y1 - 150
    x_left, x_right = gates[0].center().x, gates[-1].center().x
    for index in range(contacts):
        x = x_left + (x_right - x_left) * index // max(contacts - 1, 1)
        box("GatPoly", x - 150, min(y_contact, y1), x + 150, max(y_contact, y2))
        stack("GatPoly", "Metal1", x, y_contact)
    box("Metal1", x_left - 160, y_contact - 160, x_right + 160, y_contact + 160)
    return y_contact


# Follower device in its own n-well, tied to OUT
# Sources (OUT) are the even strips and join on Metal2 across the middle of the device;
# drains (VSS) are the odd strips and join on Metal1 below it.
width = int(float(FOLLOWER["w"][:-1]) * 1000) // int(FOLLOWER["ng"])
strips, gates = device(FOLLOWER, 0, 0)
sources, drains = strips[0::2], strips[1::2]
y_out = width // 2
for strip in sources:
    stack("Metal1", "Metal2", strip.center().x, y_out, 1, 2)
box("Metal2", sources[0].left - 60, y_out - 300, sources[-1].right + 60, y_out + 300)
for strip in drains:
    box("Metal1", strip.left, -900, strip.right, 0)
box("Metal1", strips[0].left, -1200, strips[-1].right, -900)
y_in = gate_bar(gates, gates[0].top, 3)
pin("Metal1", "IN", gates[0].center().x - 160, y_in - 160, gates[-1].center().x + 160, y_in + 160)

# well tap of the follower, on OUT
tap_x = strips[-1].right + 700
place("ntap1", {"w": "1u", "l": "2u"}, tap_x, y_out - 1000)
box("NWell", -310, -310, tap_x + 1240, width + 310)
stack("Metal1", "Metal2", tap_x + 500, y_out, 1, 2)
box("Metal2", sources[-1].right, y_out - 300, tap_x + 800, y_out + 300)

# substrate tap beside the drains, on VSS
place("ptap1", {"w": "1u", "l": "1u"}, strips[0].left - 2200, -1700)
box("Metal1", strips[0].left - 2120, -1620, strips[0].right, -900)
pin("Metal1", "VSS", strips[0].left - 2120, -1620, strips[0].left - 1280, -780)

# Current-source units in a second n-well on VDD
# Each unit is its own device so that it draws its own mismatch. Sources (VDD) join on
# Metal1 above the row, drains (OUT) on Metal2 across the middle, gates (PB) below.
SOURCE_X = tap_x + 1240 + 3000
source_width = int(float(SOURCE["w"][:-1]) * 1000) // int(SOURCE["ng"])
unit_strips, unit_gates = [], []
x = SOURCE_X
for _ in range(SOURCE_UNITS):
    strips_unit, gates_unit = device(SOURCE, x, 0)
    unit_strips.append(strips_unit)
    unit_gates.extend(gates_unit)
    x = strips_unit[-1].right + 900
for strips_unit in unit_strips:
    for vdd_strip in strips_unit[0::2]:
        box("Metal1", vdd_strip.left, source_width, vdd_strip.right, source_width + 700)
    for out_strip in strips_unit[1::2]:
        stack("Metal1", "Metal2", out_strip.center().x, y_out, 1, 2)
box("Metal1", unit_strips[0][0].left, source_width + 700, unit_strips[-1][-1].right, source_width + 1000)
box("Metal2", tap_x, y_out - 300, unit_strips[-1][-1].right + 60, y_out + 300)
pin("Metal2", "OUT", tap_x + 1500, y_out - 300, tap_x + 2500, y_out + 300)
y_pb = gate_bar(unit_gates, unit_gates[0].bottom, SOURCE_UNITS)
pin("Metal1", "PB", unit_gates[0].center().x - 160, y_pb - 160, unit_gates[-1].center().x + 160, y_pb + 160)

# well tap of the current sources, on VDD
vdd_tap_x = unit_strips[-1][-1].right + 700
place("ntap1", {"w": "1u", "l": "2u"}, vdd_tap_x, source_width - 2000)
box("Metal1", vdd_tap_x + 80, source_width - 1000, vdd_tap_x + 920, source_width + 1000)
box("Metal1", unit_strips[-1][-1].right, source_width + 700, vdd_tap_x + 920, source_width + 1000)
box("NWell", SOURCE_X - 310, -310, vdd_tap_x + 1240, source_width + 310)
pin("Metal1", "VDD", unit_strips[0][0].left, source_width + 700, unit_strips[0][0].left + 1000, source_width + 1000)

layout.write(os.environ.get("GDS", "build/layout/follower.gds"))
print("follower: layout written")
