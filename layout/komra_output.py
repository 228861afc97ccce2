# KOMRA output followers layout
import os

import klayout.db as db

# Device sizes from circuit/komra_output.sp
FOLLOWERS_A_SIDE = 12
LEVEL_SHIFT = {"w": "20u", "l": "1u", "ng": "4"}
SENSE = {"w": "12u", "l": "1u", "ng": "2"}
PASS = {"w": "640u", "l": "0.4u", "ng": "64"}
SUPPLY_CAP = {"w": "30u", "l": "30u"}
MILLER_CAP = {"w": "10u", "l": "10u"}

# Layers
ACTIVE, PPLUS, GATPOLY, CONTACT, NWELL, THICK_OXIDE = (1, 0), (14, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
PIN, TEXT = 2, 25
GRID = 0.005

# Row geometry, followers centred at y = 0
# The npn13G2 cells overlap their outer Activ rings at this pitch, which the deck accepts. The
# pitch is tighter than komra_core's, since every um of row is two um of base line.
PITCH = 5.0
FIRST_X = 3.9
# Slot pattern from the axis outwards: A is p on the right half and n on the left, B the other way,
# so that each side is common-centroid about the axis and the mirror maps side p onto side n.
SLOTS = "ABBAABBAABBA"
ROW_EDGE = FIRST_X + PITCH * (FOLLOWERS_A_SIDE - 1) + 3.35

# Base lines on Metal5, far from the substrate and narrow, each over an output line of its own
# side. The follower keeps that line in phase with the base, so the line under it takes the base
# line's fringe field without loading the collector. Line A runs over the low output band above
# the row and line B over a shield strip below it, which also keeps colp and coln, which swing
# in opposite phase, more than the coupling halo apart.
BASE_Y = -1.14
BASE_A_Y, BASE_B_Y, BASE_WIDTH = 5.4, -4.0, 0.2
# Run the verticals at the axis over the Metal4 crossing of their own output, clear of the other's
BASE_CROSS_X = 1.6
UNDER_X = 2.6
SHIELD = (-6.0, -2.6)
SHIELD_START = 3.2

# Collector supply bus on TopMetal1 over the collectors, fed by a stack on the outer side of each follower
VFC_BUS = (1.2, 2.9)
VFC_PAD = (1.2, 2.8)
COLLECTOR_TOP = 2.0
STACK_OFFSET = 2.9

# Output bands on Metal3, for the side's whole current at fast_cold
LOW_BAND = (3.1, 7.7)
HIGH_BAND = (9.4, 13.4)
BAND_END = ROW_EDGE - 0.05
CROSS_HALF = 1.0
BAND_START = 2.0

# Pass device above the row, drain half towards the row and source half towards the supply rail
PASS_Y = 15.4
PASS_WIDTH = 50.22
PASS_X = -PASS_WIDTH / 2
DRAIN_PLATE = (PASS_Y, PASS_Y + 4.6)
SOURCE_PLATE = (PASS_Y + 5.4, PASS_Y + 10.0)
DRAIN_TOP_METAL = (PASS_Y, PASS_Y + 4.0)
SOURCE_TOP_METAL_BOTTOM = PASS_Y + 5.8
# Feed the bus at two places only, since each strap crosses a base line
VFC_STRAPS = (-12.0, 12.0)
VFC_STRAP_WIDTH = 1.7

# Small devices beside the pass device, and the supply capacitor on the other side
SENSE_X, LEVEL_SHIFT_X, SMALL_Y = 36.0, 45.0, PASS_Y
CAP_X, CAP_Y = -62.0, PASS_Y
# Miller capacitor above the small devices, clear of the supply column and the rail
MILLER_X, MILLER_Y = 38.0, PASS_Y + 20.5
MILLER_STRAP_X = (28.0, 30.0)
MILLER_LINE = (PASS_Y + 25.0, PASS_Y + 25.5)

# Rails and pins
RAIL = (PASS_Y + 32.5, PASS_Y + 36.5)
PIN_Y = (RAIL[1] + 0.9, RAIL[1] + 1.9)
GROUND_RAIL = (-8.4, -6.4)
GROUND_COLUMN = (ROW_EDGE + 0.8, ROW_EDGE + 2.5)
PIN_X = {"passgate": 0.0, "regsink": 3.0, "lssink": 6.0, "ccm": 9.0}
TRACKS = {"regsink": PASS_Y + 13.8, "lssink": PASS_Y + 15.8, "ccm": PASS_Y + 17.8}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("komra_output")
cells = {}


def layer(spec):
    return layout.layer(spec[0], spec[1])


def snap(value):
    return round(value / GRID) * GRID


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def vias(spec, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.1):
    """Fill a box with a via array, centred, keeping the margin to its edges."""
    # Space the vias at 0.29 um, the rule for arrays of more than three by three.
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(spec, x, y, x + size, y + size)


def top_vias(x1, y1, x2, y2):
    vias(TOPVIA1, x1, y1, x2, y2, size=0.42, space=0.42, margin=0.42)


def stack(x1, y1, x2, y2, bottom, top_layer, space=0.29):
    """Draw metal pads and via arrays from one metal up to another over the same box."""
    first, last = METALS.index(bottom), METALS.index(top_layer)
    for index in range(first, last + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        if CUTS[index] == TOPVIA1:
            top_vias(x1, y1, x2, y2)
        else:
            vias(CUTS[index], x1, y1, x2, y2, space=space)


def pad(x, y, bottom, top_layer):
    """Draw a one-via stack with 0.39 um pads, centred on a point."""
    stack(x - 0.195, y - 0.195, x + 0.195, y + 0.195, bottom, top_layer)


def label(spec, name, x1, y1, x2, y2):
    rect((spec[0], PIN), x1, y1, x2, y2)
    centre = db.DPoint(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(layout.layer(spec[0], TEXT)).insert(db.DText(name, db.DTrans(centre - db.DPoint())))


def tap(x, y, doping):
    """Draw a 1 um square tap, doping "p" for the substrate and "n" for an NWell."""
    # Draw every tap as plain diffusion, because the kit's KLayout LVS makes a device of the
    # ptap1 and ntap1 cells and a net of its own of the well or substrate under them.
    rect(ACTIVE, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if doping == "p":
        rect(PPLUS, x - 0.53, y - 0.53, x + 0.53, y + 0.53)
    vias(CONTACT, x - 0.5, y - 0.5, x + 0.5, y + 0.5, size=0.16, space=0.18, margin=0.07)
    rect(METAL1, x - 0.47, y - 0.47, x + 0.47, y + 0.47)


def mos(name, params, x, y):
    """Place a MOS with its strips widened for Via1 and a contacted poly bar across the top of its fingers."""
    cell = pcell(name, **params)
    place(cell, x, y)
    fingers = int(params["ng"])
    width = float(params["w"][:-1]) / fingers
    length = float(params["l"][:-1])
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    for strip in strips:
        rect(METAL1, strip - 0.145, y, strip + 0.145, y + width)
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    rect(GATPOLY, left, y + width + 0.18, right, y + width + 0.72)
    for k in range(fingers):
        centre = x + 0.34 + k * pitch + length / 2
        rect(CONTACT, centre - 0.08, y + width + 0.46, centre + 0.08, y + width + 0.62)
    return strips, width, (left, right), y + width + 0.54


def strap(strip, y1, y2, cut_from, cut_to):
    """Draw a Metal2 strap over a MOS strip, joined by a column of Via1 along its length."""
    rect(METAL2, strip - 0.15, y1, strip + 0.15, y2)
    for k in range(int((cut_to - cut_from) // 0.6) + 1):
        y = cut_from + 0.6 * k
        rect(VIA1, strip - 0.095, y - 0.095, strip + 0.095, y + 0.095)


def cut_column(spec, strip, y1, y2):
    """Draw a column of cuts at 0.6 um along a strap between two heights."""
    for k in range(int((y2 - y1) // 0.6) + 1):
        y = y1 + 0.6 * k
        rect(spec, strip - 0.095, y - 0.095, strip + 0.095, y + 0.095)


# Follower row
print("drawing the follower row")
follower = pcell("npn13G2", Nx=1)
for side in (-1, 1):
    for index, slot in enumerate(SLOTS):
        x0 = side * (FIRST_X + PITCH * index)
        place(follower, x0, 0.0)

        # Take the base from its strip on a Metal4 riser that runs over the emitter strap of its own
        # follower, up to line A or down to line B. The strap keeps the riser off the substrate too.
        if slot == "A":
            xv = xb = x0 + side * 0.49
        else:
            xv, xb = x0 + side * 0.62, x0 - side * 0.49
        rect(METAL2, xv - 0.36, BASE_Y - 0.1, xv + 0.36, BASE_Y + 0.1)
        rect(METAL3, min(xv, xb) - 0.36, BASE_Y - 0.1, max(xv, xb) + 0.36, BASE_Y + 0.1)
        rect(VIA1, xv - 0.095, BASE_Y - 0.095, xv + 0.095, BASE_Y + 0.095)
        rect(VIA2, xv - 0.095, BASE_Y - 0.095, xv + 0.095, BASE_Y + 0.095)
        rect(VIA3, xb - 0.095, BASE_Y - 0.095, xb + 0.095, BASE_Y + 0.095)
        base_y = BASE_A_Y if slot == "A" else BASE_B_Y
        rect(METAL4, xb - 0.1, min(base_y, BASE_Y) - 0.15, xb + 0.1, max(base_y, BASE_Y) + 0.15)
        rect(VIA4, xb - 0.095, base_y - 0.095, xb + 0.095, base_y + 0.095)

        # Take the collector out to the stack on its outer side and up to the supply bus
        xm = x0 + side * STACK_OFFSET
        rect(METAL1, x0 - side * 0.925, 1.01, xm + side * 0.45, COLLECTOR_TOP)
        stack(xm - 0.45, VFC_PAD[0], xm + 0.45, VFC_PAD[1], METAL1, METAL5, space=0.22)
        rect(TOPVIA1, snap(xm) - 0.21, 1.79, snap(xm) + 0.21, 2.21)

        # Take the emitter up its Metal2 strap to its output band, and for line B down the other
        # half of the emitter to the shield
        band = LOW_BAND if slot == "A" else HIGH_BAND
        near, far = x0 + side * 0.05, x0 + side * 0.925
        rect(METAL2, near, 0.0, far, band[1])
        vias(VIA2, near, band[0], far, band[1], space=0.22)
        if slot == "B":
            rect(METAL2, x0 - side * 0.05, SHIELD[0], x0 - side * 0.925, 0.0)
            vias(VIA2, x0 - side * 0.05, SHIELD[0], x0 - side * 0.925, SHIELD[1], space=0.22)

# Base lines, which swap sides at the axis so that each net has half its length on each
# Line A is colp on the right and coln on the left. colp runs down on Metal5 at the axis, and
# coln crosses under it on Metal3.
line_end = FIRST_X + PITCH * (FOLLOWERS_A_SIDE - 1)
half = BASE_WIDTH / 2
rect(METAL5, BASE_CROSS_X - half, BASE_A_Y - half, ROW_EDGE, BASE_A_Y + half)
rect(METAL5, BASE_CROSS_X - half, BASE_B_Y - half, BASE_CROSS_X + half, BASE_A_Y + half)
rect(METAL5, -line_end - 0.36, BASE_B_Y - half, BASE_CROSS_X + half, BASE_B_Y + half)
rect(METAL5, UNDER_X - 0.195, BASE_B_Y - half, line_end + 0.36, BASE_B_Y + half)
rect(METAL5, -ROW_EDGE, BASE_A_Y - half, -BASE_CROSS_X + half, BASE_A_Y + half)
pad(UNDER_X, BASE_B_Y, METAL3, METAL5)
pad(-BASE_CROSS_X, 0.0, METAL3, METAL5)
rect(METAL3, UNDER_X - half, BASE_B_Y, UNDER_X + half, 0.0)
rect(METAL3, -BASE_CROSS_X, -half, UNDER_X + half, half)
rect(METAL5, -BASE_CROSS_X - half, 0.0, -BASE_CROSS_X + half, BASE_A_Y)
label(METAL5, "colp", ROW_EDGE - 1.5, BASE_A_Y - half, ROW_EDGE, BASE_A_Y + half)
label(METAL5, "coln", -ROW_EDGE, BASE_A_Y - half, -ROW_EDGE + 1.5, BASE_A_Y + half)

# Shield strips under line B, on the output of the same side
for side in (-1, 1):
    rect(METAL3, side * SHIELD_START, SHIELD[0], side * BAND_END, SHIELD[1])

# Collector supply bus
rect(TOPMETAL1, -ROW_EDGE - 0.3, VFC_BUS[0], ROW_EDGE + 0.3, VFC_BUS[1])
# Name the net as the schematic does, since the benches' operating point guesses name it
top.shapes(layout.layer(TOPMETAL1[0], TEXT)).insert(db.DText("vfc", db.DTrans(db.DVector(0.0, snap(sum(VFC_BUS) / 2)))))

# Output bands, which swap heights at the axis like the base lines
# outp takes the low band on the right and the high band on the left, crossing on Metal4,
# and outn the other way on Metal3.
print("drawing the output bands")
for side in (-1, 1):
    for band in (LOW_BAND, HIGH_BAND):
        rect(METAL3, side * BAND_START, band[0], side * BAND_END, band[1])
rect(METAL4, -CROSS_HALF, LOW_BAND[0], BAND_START + 0.8, LOW_BAND[1])
rect(METAL4, -CROSS_HALF, LOW_BAND[0], CROSS_HALF, HIGH_BAND[1])
rect(METAL4, -BAND_START - 0.8, HIGH_BAND[0], CROSS_HALF, HIGH_BAND[1])
vias(VIA3, BAND_START, LOW_BAND[0], BAND_START + 0.8, LOW_BAND[1])
vias(VIA3, -BAND_START - 0.8, HIGH_BAND[0], -BAND_START, HIGH_BAND[1])
rect(METAL3, -CROSS_HALF, HIGH_BAND[0], BAND_START, HIGH_BAND[1])
rect(METAL3, -CROSS_HALF, LOW_BAND[0], CROSS_HALF, HIGH_BAND[1])
rect(METAL3, -BAND_START, LOW_BAND[0], CROSS_HALF, LOW_BAND[1])
label(METAL3, "outp", BAND_END - 2.0, LOW_BAND[0], BAND_END, LOW_BAND[1])
label(METAL3, "outn", -BAND_END, LOW_BAND[0], -BAND_END + 2.0, LOW_BAND[1])

# Pass device
print("drawing the pass device and the supply")
strips, finger_width, gate_span, gate_y = mos("pmosHV", PASS, PASS_X, PASS_Y)
for k, strip in enumerate(strips):
    strap(strip, PASS_Y, PASS_Y + finger_width, PASS_Y + 0.3, PASS_Y + finger_width - 0.3)
    if k % 2:
        cut_column(VIA2, strip, DRAIN_PLATE[0] + 0.3, DRAIN_PLATE[1] - 0.3)
    else:
        cut_column(VIA2, strip, SOURCE_PLATE[0] + 0.3, SOURCE_PLATE[1] - 0.3)
plate_left, plate_right = strips[0] - 0.25, strips[-1] + 0.25
# Drain and source plates on Metal3 to Metal5, with the drain plate joined to TopMetal1
for bottom_y, top_y in (DRAIN_PLATE, SOURCE_PLATE):
    for metal in (METAL3, METAL4, METAL5):
        rect(metal, plate_left, bottom_y, plate_right, top_y)
    vias(VIA3, plate_left, bottom_y, plate_right, top_y)
    vias(VIA4, plate_left, bottom_y, plate_right, top_y)
rect(TOPMETAL1, plate_left, DRAIN_TOP_METAL[0], plate_right, DRAIN_TOP_METAL[1])
top_vias(plate_left, DRAIN_TOP_METAL[0], plate_right, DRAIN_TOP_METAL[1])
rect(METAL1, gate_span[0], gate_y - 0.13, gate_span[1], gate_y + 0.13)

# Well ties of the pass device at both ends, on the supply
well_left, well_right = PASS_X - 2.8, PASS_X + PASS_WIDTH + 2.8
rect(NWELL, well_left, PASS_Y - 1.0, well_right, PASS_Y + finger_width + 2.9)
rect(THICK_OXIDE, well_left, PASS_Y - 1.0, well_right, PASS_Y + finger_width + 2.9)
# Tie the well above the gate bar too, since no hole of the drain may lie more than 20 um from a tie (LU.a)
for tap_x in (-12.0, 12.0):
    tap(tap_x, PASS_Y + finger_width + 1.7, "n")
    stack(tap_x - 0.47, PASS_Y + finger_width + 1.23, tap_x + 0.47, PASS_Y + finger_width + 2.17, METAL1, METAL5)
    top_vias(tap_x - 0.47, PASS_Y + finger_width + 1.23, tap_x + 0.47, PASS_Y + finger_width + 2.17)
for tap_x in (PASS_X - 1.6, PASS_X + PASS_WIDTH + 1.6):
    for tap_y in (PASS_Y + 6.5, PASS_Y + 8.5):
        tap(tap_x, tap_y, "n")
        pad(tap_x, tap_y, METAL1, METAL3)
for metal in (METAL3, METAL4, METAL5):
    for tap_x in (PASS_X - 1.6, PASS_X + PASS_WIDTH + 1.6):
        rect(metal, tap_x - 0.5, SOURCE_PLATE[0], tap_x + 0.5, SOURCE_PLATE[1])
    rect(metal, PASS_X - 2.1, SOURCE_PLATE[0], PASS_X + PASS_WIDTH + 2.1, SOURCE_PLATE[1])

# Supply columns and rail on TopMetal1
# Split the column about the axis, since TopMetal1 wider than 30 um needs slits (Slt.c.TM1).
for column in ((plate_left, -1.0), (1.0, plate_right)):
    rect(TOPMETAL1, column[0], SOURCE_TOP_METAL_BOTTOM, column[1], RAIL[0])
    top_vias(column[0], SOURCE_TOP_METAL_BOTTOM, column[1], SOURCE_PLATE[1])
rect(TOPMETAL1, -ROW_EDGE, RAIL[0], ROW_EDGE, RAIL[1])
label(TOPMETAL1, "vcc", -ROW_EDGE, RAIL[0], ROW_EDGE, RAIL[1])

# Collector supply straps from the pass device down to the row
for strap_x in VFC_STRAPS:
    rect(TOPMETAL1, strap_x - VFC_STRAP_WIDTH / 2, VFC_BUS[0], strap_x + VFC_STRAP_WIDTH / 2, DRAIN_TOP_METAL[1])

# Take the pass gate up the axis to its pin
pad(0.0, gate_y, METAL1, METAL2)
rect(METAL2, -0.15, gate_y, 0.15, PIN_Y[1])

# Supply capacitor, top plate on the collector supply and bottom plate on ground
cap_size = float(SUPPLY_CAP["w"][:-1])
place(pcell("cmim", **SUPPLY_CAP), CAP_X, CAP_Y)
rect(TOPMETAL1, CAP_X + cap_size - 1.0, DRAIN_TOP_METAL[0], plate_left, DRAIN_TOP_METAL[1])

# Miller capacitor, top plate on the collector supply and bottom plate on the pass gate
miller_size = float(MILLER_CAP["w"][:-1])
place(pcell("cmim", **MILLER_CAP), MILLER_X, MILLER_Y)
rect(TOPMETAL1, MILLER_STRAP_X[0], MILLER_Y + 0.5, MILLER_X + 3.0, MILLER_Y + 2.5)
rect(TOPMETAL1, MILLER_STRAP_X[0], DRAIN_TOP_METAL[0], MILLER_STRAP_X[1], MILLER_Y + 2.5)
rect(TOPMETAL1, plate_right - 1.0, DRAIN_TOP_METAL[0], MILLER_STRAP_X[1], DRAIN_TOP_METAL[1])
# Take the pass gate across to the bottom plate on Metal5, over the pin tracks
stack(-0.3, MILLER_LINE[0] - 0.05, 0.3, MILLER_LINE[1] + 0.05, METAL2, METAL5)
rect(METAL5, -0.3, MILLER_LINE[0], MILLER_X, MILLER_LINE[1])

# Sense device, sources and well on the collector supply, drain on regsink, gate on lssink
print("drawing the sense and level shift devices")
sense_strips, sense_width, sense_gate, sense_gate_y = mos("pmosHV", SENSE, SENSE_X, SMALL_Y)
vfc_line = (SMALL_Y + 0.5, SMALL_Y + 2.0)
for k, strip in enumerate(sense_strips):
    strap(strip, SMALL_Y, SMALL_Y + sense_width if k % 2 == 0 else TRACKS["regsink"], SMALL_Y + 0.3, SMALL_Y + sense_width - 0.3)
    if k % 2 == 0:
        cut_column(VIA2, strip, vfc_line[0] + 0.3, vfc_line[1] - 0.3)
rect(METAL3, plate_right - 1.0, vfc_line[0], sense_strips[-1] + 0.3, vfc_line[1])
rect(NWELL, SENSE_X - 2.8, SMALL_Y - 1.0, SENSE_X + 3.76, SMALL_Y + sense_width + 1.5)
rect(THICK_OXIDE, SENSE_X - 2.8, SMALL_Y - 1.0, SENSE_X + 3.76, SMALL_Y + sense_width + 1.5)
tap(SENSE_X - 1.6, SMALL_Y + 1.5, "n")
rect(METAL1, SENSE_X - 1.6, SMALL_Y + 1.25, sense_strips[0], SMALL_Y + 1.75)
# Take the gate out beside the well tie and down to the lssink line
gate_via_x = SENSE_X - 0.6
rect(METAL1, gate_via_x - 0.2, sense_gate_y - 0.13, sense_gate[1], sense_gate_y + 0.13)
pad(gate_via_x, sense_gate_y, METAL1, METAL2)
lssink_line = (SMALL_Y + 3.0, SMALL_Y + 4.0)
rect(METAL2, gate_via_x - 0.15, lssink_line[0], gate_via_x + 0.15, sense_gate_y)
pad(gate_via_x, (lssink_line[0] + lssink_line[1]) / 2, METAL2, METAL3)

# Level shift, drains on the supply, sources on lssink, gate on ccm, body on the substrate
shift_strips, shift_width, shift_gate, shift_gate_y = mos("nmosHV", LEVEL_SHIFT, LEVEL_SHIFT_X, SMALL_Y)
vcc_line = (SMALL_Y + 0.5, SMALL_Y + 2.0)
for k, strip in enumerate(shift_strips):
    strap(strip, SMALL_Y, SMALL_Y + shift_width, SMALL_Y + 0.3, SMALL_Y + shift_width - 0.3)
    if k % 2 == 0:
        cut_column(VIA2, strip, vcc_line[0] + 0.3, vcc_line[1] - 0.3)
    else:
        cut_column(VIA2, strip, lssink_line[0] + 0.3, lssink_line[1] - 0.3)
rect(METAL3, LEVEL_SHIFT_X - 0.2, vcc_line[0], 54.0, vcc_line[1])
rect(METAL3, gate_via_x - 0.2, lssink_line[0], 52.4, lssink_line[1])
tap(43.5, SMALL_Y + 2.5, "p")
rect(METAL1, 43.5 - 0.25, SMALL_Y - 1.2, 43.5 + 0.25, SMALL_Y + 2.5)
rect(METAL1, 43.5 - 0.25, SMALL_Y - 1.2, GROUND_COLUMN[1], SMALL_Y - 0.7)
# Take the drains up to the rail on Metal4
pad(53.5, (vcc_line[0] + vcc_line[1]) / 2, METAL3, METAL4)
rect(METAL4, 53.3, (vcc_line[0] + vcc_line[1]) / 2, 53.7, RAIL[0] + 1.0)
stack(53.0, RAIL[0] + 0.1, 54.0 + 0.6, RAIL[1] - 0.1, METAL4, TOPMETAL1)
# Take the gate out to the left for ccm
rect(METAL1, LEVEL_SHIFT_X - 0.7, shift_gate_y - 0.13, shift_gate[1], shift_gate_y + 0.13)
pad(LEVEL_SHIFT_X - 0.5, shift_gate_y, METAL1, METAL2)

# Pin tracks to the top edge near the axis
# Each net runs on a Metal3 track and rises on Metal2 at its pin's x.
print("drawing the pin tracks")
sources = {"regsink": sense_strips[1], "lssink": 52.0, "ccm": LEVEL_SHIFT_X - 0.5}
starts = {"regsink": TRACKS["regsink"], "lssink": (lssink_line[0] + lssink_line[1]) / 2, "ccm": shift_gate_y}
for net, track in TRACKS.items():
    x = sources[net]
    if net != "regsink":
        rect(METAL2, x - 0.15, starts[net], x + 0.15, track)
    if net == "lssink":
        pad(x, starts[net], METAL2, METAL3)
    pad(x, track, METAL2, METAL3)
    rect(METAL3, PIN_X[net], track - 0.2, x, track + 0.2)
    pad(PIN_X[net], track, METAL2, METAL3)
    rect(METAL2, PIN_X[net] - 0.15, track, PIN_X[net] + 0.15, PIN_Y[1])
for net, x in PIN_X.items():
    stack(x - 0.4, PIN_Y[0], x + 0.4, PIN_Y[1], METAL2, METAL3)
    label(METAL3, net, x - 0.4, PIN_Y[0], x + 0.4, PIN_Y[1])

# Ground rail and side columns with substrate ties
print("drawing the ground")
rect(METAL1, -GROUND_COLUMN[1], GROUND_RAIL[0], GROUND_COLUMN[1], GROUND_RAIL[1])
rect(METAL2, -GROUND_COLUMN[1], GROUND_RAIL[0], GROUND_COLUMN[1], GROUND_RAIL[1])
vias(VIA1, -GROUND_COLUMN[1], GROUND_RAIL[0], GROUND_COLUMN[1], GROUND_RAIL[1])
for k in range(-10, 11):
    tap(6.0 * k, (GROUND_RAIL[0] + GROUND_RAIL[1]) / 2, "p")
for side in (-1, 1):
    rect(METAL1, side * GROUND_COLUMN[0], GROUND_RAIL[0], side * GROUND_COLUMN[1], PASS_Y + 25.0)
    for k in range(7):
        tap(side * (GROUND_COLUMN[0] + GROUND_COLUMN[1]) / 2, -2.0 + 6.0 * k, "p")
label(METAL2, "gnd", -GROUND_COLUMN[1], GROUND_RAIL[0], GROUND_COLUMN[1], GROUND_RAIL[1])
# Join the capacitor's bottom plate to the left column
rect(METAL5, -GROUND_COLUMN[1], CAP_Y + 10.0, CAP_X, CAP_Y + 12.0)
stack(-GROUND_COLUMN[1], CAP_Y + 10.0, -GROUND_COLUMN[0], CAP_Y + 12.0, METAL1, METAL5)

# Write the GDS
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
output = os.path.join(root, "build", "gds", "komra_output.gds")
layout.write(output)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))
