# KOMRA core layout

import collections
import os

import pya

# Device sizes, as in circuit/komra_core.sp
PAIR_NX = 1
EMITTER_RESISTOR = {"w": "2u", "l": "0.5u"}
EMITTER_CAP = {"w": "8.2u", "l": "8.2u"}
LOAD_RESISTOR = {"w": "8u", "l": "3.9u"}
HG_FEEDBACK = {"w": "2u", "l": "3.3u"}
LG_RESISTOR = {"w": "6u", "l": "0.5u"}
SWITCH = {"w": "80u", "l": "0.4u", "ng": "16"}
PULL_UP = {"w": "0.3u", "l": "10u"}
BUFFER1_PMOS = {"w": "2u", "l": "0.5u"}
BUFFER1_NMOS = {"w": "1u", "l": "0.5u"}
BUFFER2_PMOS = {"w": "1u", "l": "1.6u"}
BUFFER2_NMOS = {"w": "1u", "l": "5u"}
GATE_CAP = {"w": "10u", "l": "10u"}
NEUTRALIZING_CAP = {"w": "1.5u", "l": "1.5u"}

OUTPUT = "build/gds/komra_core.gds"
LIBRARY = "SG13_dev"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("komra_core")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]


def microns(text):
    return float(text.rstrip("u"))


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def label(text, metal, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))


def via(x, y, lower, upper, columns=1, rows=1, lower_pad=True):
    """Draw a via stack from metal lower to metal upper, with pads on every metal."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = CUTS[level]
        size, space = (0.42, 0.42) if cut == "tv1" else (0.19, 0.22)
        pitch = size + space
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        for metal in (METALS[level], METALS[level + 1]):
            if metal == lower and not lower_pad:
                continue
            margin = {"m5": 0.1, "tm1": 0.61}.get(metal, 0.1) if cut == "tv1" else 0.1
            half_w = max(width / 2 + margin, 0.2)
            half_h = max(height / 2 + margin, 0.2)
            box(metal, x - half_w, y - half_h, x + half_w, y + half_h)


def tap(x, y, doping):
    """Draw a 1 um square well or substrate tap, doping "p" for the substrate and "n" for an NWell."""
    box("activ", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if doping == "p":
        box("psd", x - 0.53, y - 0.53, x + 0.53, y + 0.53)
    for cx in (-0.34, 0.0, 0.34):
        for cy in (-0.34, 0.0, 0.34):
            box("cont", x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08)
    box("m1", x - 0.47, y - 0.47, x + 0.47, y + 0.47)


def place(name, params, x, y, mirror=False, rotate=0):
    cell = layout.create_cell(name, LIBRARY, params)
    trans = pya.DTrans(rotate, mirror, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def pins(cell, trans, name):
    """Return the boxes of one layer of a placed cell, in top-cell microns."""
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    boxes = [trans * b.to_dtype(layout.dbu) for b in [p.bbox() for p in region.merged().each()]]
    return sorted(boxes, key=lambda b: (b.center().x, b.center().y))


# Kit cell geometry: npn13G2 pin strips and edge, and the rppd terminal strips
NPN_COLLECTOR_Y, NPN_BASE_Y, NPN_HALF_WIDTH = 1.13, -1.14, 3.35
TERMINAL_OFFSET = 0.28
# Keep each emitter resistor's EXTBlock 0.31 um clear of the npn13G2's pSD (EXT.c).
RESISTOR_TOP = -3.69

# Array geometry
# The npn13G2 cells overlap their outer Activ rings at this pitch, which the deck accepts.
PITCH = 5.8
AXIS_GAP = 12.0
# Set each peaking capacitor below its row's centre, so that its plates stay off the
# collector buses, whose coupling to the emitters costs the most bandwidth.
ROW_PITCH = 12.8
CAP_DROP = 3.6
ROWS, COLUMNS = 4, 8
# Keep the two collector buses of each half row 2.4 um apart, which cuts their coupling, and the
# high one just under the next row's peaking capacitors.
COLLECTOR_LOW, COLLECTOR_HIGH = 1.8, 4.2
BASE_LOW, BASE_HIGH = -1.8, -4.0
STACK_OFFSET = 2.45
COLLECTOR_WIDTH = 0.6
LOAD_LINE_WIDTH = 1.0
BUS_WIDTH = 0.32
BASE_WIDTH = 0.2
BASE_TRUNK_WIDTH = 0.4

# Wires and cuts that carry the DC current, sized at fast_cold within the ratings of the
# SG13G2 Process Specification, section 2.15, as make wire-current judges them
# The Metal5 trunk has one width above each row, for the current of the rows below it.
LANDING_CUTS, DIP_CUTS = 3, 2
TRUNK_METAL5 = [0.6, 1.2, 1.8, 2.5]
LINE_METAL5_WIDTH = 1.55
LINE_JOIN_X = 3.5
LOAD_CUTS = 19
SPINE_WIDTH = 5.0
TAIL_BUS_HEIGHT = 0.8
VCC_HEIGHT = 5.2


def column_x(column):
    k = column - (COLUMNS - 1) / 2
    return k * PITCH + (AXIS_GAP / 2 if k > 0 else -AXIS_GAP / 2)


def row_y(row):
    return row * ROW_PITCH


ARRAY_EDGE = column_x(COLUMNS - 1) + NPN_HALF_WIDTH
TAIL_EDGE = ARRAY_EDGE + 3.0


# One trunk for each net beside the axis, each collector outside the other side's base,
# which cancels part of the collector-base capacitance and keeps colp and coln apart
TRUNK_X = {"coln": -1.95, "colp": 1.95, "inn": -1.2, "inp": 1.2}
MIRROR_NET = {"coln": "colp", "colp": "coln", "inp": "inn", "inn": "inp"}
COLLECTOR_DIP_X, BASE_DIP_X = 2.9, 3.3
DIP_SHIFT = 1.05
TRUNK_INNER = 1.65


# Pair array
print("drawing the pair array")
emitter_length = microns(EMITTER_RESISTOR["l"])
emitter_width = microns(EMITTER_RESISTOR["w"])
cap_half = microns(EMITTER_CAP["w"]) / 2
buses = {}
for row in range(ROWS):
    y = row_y(row)
    for column in range(COLUMNS):
        x = column_x(column)
        side = -1 if x < 0 else 1
        is_a = (row + column) % 2 == 0
        collector = "coln" if is_a else "colp"
        base = "inp" if is_a else "inn"
        # Place the transistor and its emitter resistor below it
        place("npn13G2", {"Nx": PAIR_NX}, x, y)
        stack_side = -1 if column % 2 == 0 else 1
        stack_x = x + stack_side * STACK_OFFSET
        resistor_x = x + stack_side * 1.4 - emitter_width / 2
        resistor_y = y + RESISTOR_TOP - emitter_length - 0.61
        place("rppd", EMITTER_RESISTOR, resistor_x, resistor_y)
        # Run the collector and base stubs to their buses
        left_net = collector if side < 0 else MIRROR_NET[collector]
        collector_y = y + (COLLECTOR_HIGH if left_net == "coln" else COLLECTOR_LOW)
        vline("m1", x, y + NPN_COLLECTOR_Y, collector_y, 0.3)
        via(x, collector_y, "m1", "m3")
        left_base = base if side < 0 else MIRROR_NET[base]
        base_y = y + (BASE_LOW if left_base == "inp" else BASE_HIGH)
        vline("m1", x, y + NPN_BASE_Y, base_y, 0.3)
        via(x, base_y, "m1", "m3")
        for net, bus_y in ((collector, collector_y), (base, base_y)):
            key = (row, side, net)
            xs = buses.setdefault(key, [bus_y, []])[1]
            xs.append(x)
        # Take the emitter to its stack and down to its resistor, and name it for the benches' probes
        hline("m2", x, stack_x, y, 0.4)
        pair = row * COLUMNS // 2 + column // 2 + 1
        label(("ep%d" if is_a else "en%d") % pair, "m2", (x + stack_x) / 2, y)
        top_terminal = resistor_y + emitter_length + TERMINAL_OFFSET
        vline("m2", stack_x, y, top_terminal, 0.3)
        via(stack_x, top_terminal, "m1", "m2")
        via(stack_x, y, "m2", "m5")

    # Tail bus under the resistors of this row
    resistor_y = y + RESISTOR_TOP - emitter_length - 0.61
    for metal in ("m1", "m2"):
        box(metal, -TAIL_EDGE, resistor_y - 0.2 - TAIL_BUS_HEIGHT, TAIL_EDGE, resistor_y - 0.2)
    for k in range(int(TAIL_EDGE / 2.0)):
        for side in (-1, 1):
            via(side * (1.0 + 2.0 * k), resistor_y - 0.55, "m1", "m2", 2, 1)

    # Peaking capacitors, one over each instance pair
    for pair in range(COLUMNS // 2):
        left, right = 2 * pair, 2 * pair + 1
        cx = (column_x(left) + column_x(right)) / 2
        place("cmim", EMITTER_CAP, cx - cap_half, y - CAP_DROP - cap_half)
        for column in (left, right):
            stack_x = column_x(column) + (-1 if column % 2 == 0 else 1) * STACK_OFFSET
            is_a = (row + column) % 2 == 0
            edge = cx + (cap_half + 0.6) * (1 if column == right else -1)
            if is_a:
                # Lift the side-p emitter to the top plate, with the strap low enough to meet
                # the plate along its full width (TM1.a)
                strap_y = min(y, y - CAP_DROP + cap_half - 0.32 - 0.82)
                box("m5", stack_x - 0.31, strap_y - 0.31, stack_x + 0.31, y + 0.31)
                via(stack_x, strap_y, "m5", "tm1")
                plate = cx + (cap_half - 0.32) * (1 if column == right else -1)
                box("tm1", stack_x, strap_y - 0.82, plate, strap_y + 0.82)
            else:
                hline("m5", stack_x, edge, y, 0.62)

# Row buses to the trunks
print("drawing the buses and trunks")
# The low buses of both halves cross the axis at the same height, so in each row one of
# them dips to Metal2, the left one in even rows and the right one in odd rows. Each
# collector bus lands on both metals of its trunk.
for (row, side, net), (bus_y, xs) in buses.items():
    end = TRUNK_X[net]
    outer = min(xs) if side < 0 else max(xs)
    collector = net.startswith("col")
    width = BUS_WIDTH if collector else BASE_WIDTH
    upper, cuts = ("m5", LANDING_CUTS) if collector else ("m4", 1)
    crosses = (end < 0) != (side < 0)
    dips = crosses and (row % 2 == 0) == (side < 0)
    if not dips:
        hline("m3", outer, end, bus_y, width)
        via(end, bus_y, "m3", upper, 1, cuts)
        continue
    dip_x = side * (COLLECTOR_DIP_X if collector else BASE_DIP_X)
    dip_y = bus_y + (DIP_SHIFT if collector else -DIP_SHIFT)
    dip_width = BUS_WIDTH if collector else 0.3
    cuts = min(cuts, DIP_CUTS)
    hline("m3", outer, dip_x, bus_y, width)
    via(dip_x, bus_y, "m2", "m3", 1, cuts)
    vline("m2", dip_x, bus_y, dip_y, dip_width)
    hline("m2", dip_x, end, dip_y, dip_width)
    via(end, dip_y, "m2", upper, 1, cuts)
    if collector:
        # Fill the Metal3 notch up to the landing of the trunk's own high bus
        box("m3", end - 0.2, dip_y, end + 0.2, bus_y - COLLECTOR_LOW + COLLECTOR_HIGH)

# Trunks, and the input lines across the axis
# The two input lines cross the axis at different heights and meet again outside, and
# both base trunks reach the higher crossing, so each base line crosses the other's trunk.
# Run the collector lines next to the top row's collector buses and the input lines above
# the switches, so that no input line runs beside or across its own side's collector.
COLLECTOR_LINE = row_y(ROWS - 1) + 5.6
SWITCH_Y = COLLECTOR_LINE + 4.7
INPUT_LINE = SWITCH_Y + microns(SWITCH["w"]) / int(SWITCH["ng"]) + 1.2
SIDE_BASE = {-1: "inp", 1: "inn"}
CROSSING_Y = {-1: INPUT_LINE - 0.4, 1: INPUT_LINE + 0.4}
for net in ("coln", "colp"):
    vline("m4", TRUNK_X[net], row_y(0) + COLLECTOR_LOW, COLLECTOR_LINE, COLLECTOR_WIDTH)
    # Draw the Metal5 trunk over it, widened outward only, away from the other collector
    side = -1 if TRUNK_X[net] < 0 else 1
    for row, width in enumerate(TRUNK_METAL5):
        inner = TRUNK_INNER
        segment_top = row_y(row + 1) + COLLECTOR_LOW if row < ROWS - 1 else COLLECTOR_LINE
        box("m5", side * inner, row_y(row) + COLLECTOR_LOW - 0.4, side * (inner + width), segment_top)
for net in ("inp", "inn"):
    vline("m4", TRUNK_X[net], row_y(0) + BASE_HIGH, max(CROSSING_Y.values()), BASE_TRUNK_WIDTH)
input_start = {}
for side in (-1, 1):
    start = TRUNK_X[SIDE_BASE[side]]
    jog = side * (abs(TRUNK_X["colp"]) + 0.7)
    hline("m3", start, jog, CROSSING_Y[side], BASE_WIDTH)
    via(start, CROSSING_Y[side], "m3", "m4")
    vline("m3", jog, CROSSING_Y[side], INPUT_LINE, BASE_WIDTH)
    input_start[side] = jog

# Neutralizing capacitors beside the collector trunks
# Set each bottom plate on the outer base bus of its side in the second row, where the
# collector trunk above it is narrow, and lift the top plate onto that trunk with one TopVia1.
NEUTRAL_ROW = 1
neutral_size = microns(NEUTRALIZING_CAP["w"])
neutral_bus_y = row_y(NEUTRAL_ROW) + BASE_HIGH
neutral_plate_top = neutral_bus_y + 0.45
for side in (-1, 1):
    trunk_x = abs(TRUNK_X["colp"])
    # Keep the bottom plate 0.25 um clear of the TopVia1 pad on the trunk
    plate_inner = trunk_x + 0.55
    mim_inner = plate_inner + 0.6
    mim_y = neutral_plate_top - 0.6 - neutral_size
    mim_middle = mim_y + neutral_size / 2
    cap, trans = place("cmim", NEUTRALIZING_CAP, side * mim_inner, mim_y, mirror=side < 0, rotate=2 if side < 0 else 0)
    via(side * (plate_inner + 0.5), neutral_bus_y, "m3", "m5")
    via(side * trunk_x, mim_middle, "m5", "tm1")
    # Run the strap across the whole top plate of the cell, which is narrower than TM1.a allows
    plate = pins(cap, trans, "tm1")[0]
    plate_end = plate.right if side > 0 else plate.left
    box("tm1", side * trunk_x, mim_middle - 0.82, plate_end, mim_middle + 0.82)

# Tail spine, side trunks and bottom bus
TAIL_TOP = row_y(ROWS - 1) + RESISTOR_TOP - emitter_length - 0.61 - 0.2
# Run the bottom bus up to the first row's bus, so that the spine feeds only the rows above
box("m1", -TAIL_EDGE, -10.5, TAIL_EDGE, RESISTOR_TOP - emitter_length - 0.61 - 0.2 - TAIL_BUS_HEIGHT)
box("m1", -TAIL_EDGE, -10.5, -TAIL_EDGE + 1.8, TAIL_TOP)
box("m1", TAIL_EDGE - 1.8, -10.5, TAIL_EDGE, TAIL_TOP)
box("m1", -SPINE_WIDTH / 2, -10.5, SPINE_WIDTH / 2, TAIL_TOP)
label("tail", "m1", 0.0, -8.75)

# Side clusters: loads, feedback, LG legs and clamps
print("drawing the side clusters")
VCC_BOTTOM = INPUT_LINE + 1.6
VCC_TOP = VCC_BOTTOM + VCC_HEIGHT
leg_width, leg_length = microns(LG_RESISTOR["w"]), microns(LG_RESISTOR["l"])
feedback_width, feedback_length = microns(HG_FEEDBACK["w"]), microns(HG_FEEDBACK["l"])
load_width, load_length = microns(LOAD_RESISTOR["w"]), microns(LOAD_RESISTOR["l"])
for side in (-1, 1):
    collector = "coln" if side < 0 else "colp"
    base = "inp" if side < 0 else "inn"

    def at(offset):
        return side * offset

    # Place the switch 2 um from the axis, mirrored on the left
    switch, trans = place("pmosHV", SWITCH, at(2.0), SWITCH_Y, mirror=side < 0, rotate=2 if side < 0 else 0)
    strips = sorted(pins(switch, trans, "m1"), key=lambda b: abs(b.center().x))
    fingers = sorted(pins(switch, trans, "gatpoly"), key=lambda b: abs(b.center().x))
    switch_extent = max(max(abs(b.left), abs(b.right)) for b in strips)
    activ_top = max(b.top for b in strips)
    # Join alternate strips on Metal2, the axis-side strip to the input leg
    top_bus, bottom_bus = activ_top - 0.2, SWITCH_Y + 0.2
    for index, strip in enumerate(strips):
        strip_x = strip.center().x
        bus_y = top_bus if index % 2 == 0 else bottom_bus
        box("m1", strip_x - 0.145, bus_y - 0.145, strip_x + 0.145, bus_y + 0.145)
        via(strip_x, bus_y, "m1", "m2")
    leg_offset = switch_extent + 1.4
    hline("m2", strips[0].center().x, at(leg_offset + 0.4), top_bus, 0.4)
    hline("m2", strips[1].center().x, at(leg_offset + 0.4), bottom_bus, 0.4)
    # Join the gate fingers with a contacted poly bar under them
    finger_left = min(b.left for b in fingers)
    finger_right = max(b.right for b in fingers)
    box("gatpoly", finger_left, SWITCH_Y - 0.72, finger_right, SWITCH_Y - 0.18)
    for finger in fingers:
        finger_x = finger.center().x
        box("cont", finger_x - 0.08, SWITCH_Y - 0.62, finger_x + 0.08, SWITCH_Y - 0.46)

    # LG leg resistors beside the switch, input side on top
    leg_a_y = bottom_bus - leg_length - TERMINAL_OFFSET
    leg_b_y = top_bus + TERMINAL_OFFSET
    origin_x = at(leg_offset) if side > 0 else at(leg_offset) - leg_width
    place("rppd", LG_RESISTOR, origin_x, leg_a_y)
    place("rppd", LG_RESISTOR, origin_x, leg_b_y)
    inner_x, outer_x = at(leg_offset + 0.4), at(leg_offset + leg_width - 0.4)
    via(inner_x, top_bus, "m1", "m2")
    via(inner_x, bottom_bus, "m1", "m2")
    # Take the outer terminals down to the collector line and up to the input line
    via(outer_x, leg_a_y - TERMINAL_OFFSET, "m1", "m2")
    vline("m2", outer_x, leg_a_y - TERMINAL_OFFSET, COLLECTOR_LINE, 0.3)
    via(outer_x, COLLECTOR_LINE, "m2", "m3")
    leg_b_top = leg_b_y + leg_length + TERMINAL_OFFSET
    via(outer_x, leg_b_top, "m1", "m2")
    vline("m2", outer_x, leg_b_top, INPUT_LINE, 0.3)
    via(outer_x, INPUT_LINE, "m2", "m3")

    # HG feedback resistor, lower end to the collector and upper end to the input
    feedback_offset = leg_offset + leg_width + 1.8
    feedback_y = COLLECTOR_LINE + 1.2
    origin_x = at(feedback_offset + 0.2) if side > 0 else at(feedback_offset + 0.2) - feedback_width
    place("rppd", HG_FEEDBACK, origin_x, feedback_y)
    lower_x, upper_x = at(feedback_offset + 0.5), at(feedback_offset + feedback_width - 0.1)
    via(lower_x, feedback_y - TERMINAL_OFFSET, "m1", "m2")
    vline("m2", lower_x, feedback_y - TERMINAL_OFFSET, COLLECTOR_LINE, 0.3)
    via(lower_x, COLLECTOR_LINE, "m2", "m3")
    via(upper_x, feedback_y + feedback_length + TERMINAL_OFFSET, "m1", "m2")
    vline("m2", upper_x, feedback_y + feedback_length + TERMINAL_OFFSET, INPUT_LINE, 0.3)
    via(upper_x, INPUT_LINE, "m2", "m3")

    # Load resistor from the supply bus down to the collector line
    load_offset = feedback_offset + feedback_width + 2.0
    load_y = COLLECTOR_LINE + 1.2
    origin_x = at(load_offset + 0.2) if side > 0 else at(load_offset + 0.2) - load_width
    place("rppd", LOAD_RESISTOR, origin_x, load_y)
    # Take the load current along its whole terminal down a Metal2 plate to both collector lines
    load_x = at(load_offset + 0.2 + load_width / 2)
    via(load_x, load_y - TERMINAL_OFFSET, "m1", "m2", LOAD_CUTS, 1)
    box("m2", load_x - LOAD_CUTS * 0.205, COLLECTOR_LINE, load_x + LOAD_CUTS * 0.205, load_y - TERMINAL_OFFSET)
    via(load_x, COLLECTOR_LINE, "m2", "m5", LOAD_CUTS, 1)
    box("m1", at(load_offset + 0.22), load_y + load_length + 0.13, at(load_offset + 0.18 + load_width), VCC_BOTTOM + 0.1)

    # Collector clamp, emitter to the collector line and base and collector to the supply
    clamp_offset = load_offset + load_width + 4.9
    clamp_y = COLLECTOR_LINE + 4.0
    place("npn13G2", {"Nx": PAIR_NX}, at(clamp_offset), clamp_y)
    vline("m2", at(clamp_offset), clamp_y - 0.5, COLLECTOR_LINE, 0.6)
    via(at(clamp_offset), COLLECTOR_LINE, "m2", "m3", 2, 1)
    vline("m1", at(clamp_offset), clamp_y + 1.25, VCC_BOTTOM, 0.4)
    box("m1", at(clamp_offset + 0.9), clamp_y - 1.26, at(clamp_offset + 2.6), clamp_y - 1.02)
    box("m1", at(clamp_offset + 2.2), clamp_y - 1.26, at(clamp_offset + 2.6), VCC_BOTTOM + 0.1)

    # Run the collector and input lines out from the trunks
    hline("m3", TRUNK_X[collector], at(clamp_offset), COLLECTOR_LINE, LOAD_LINE_WIDTH)
    # Run a Metal5 line over it, join the two clear of the base trunk and widen the Metal5 from there
    box("m5", at(LINE_JOIN_X), COLLECTOR_LINE - LINE_METAL5_WIDTH / 2, at(load_offset + 0.2 + load_width),
        COLLECTOR_LINE + LINE_METAL5_WIDTH / 2)
    via(at(LINE_JOIN_X), COLLECTOR_LINE, "m3", "m5", 5, 2)
    box("m5", at(TRUNK_INNER), COLLECTOR_LINE - TRUNK_METAL5[-1] / 2, at(LINE_JOIN_X + 1.0), COLLECTOR_LINE + TRUNK_METAL5[-1] / 2)
    hline("m3", input_start[side], at(feedback_offset + feedback_width), INPUT_LINE, BASE_WIDTH)
    label(collector, "m3", at(clamp_offset - 3.0), COLLECTOR_LINE)
    label(base, "m3", at(feedback_offset + 1.0), INPUT_LINE)

# Gate line across both switches and up the axis
box("m1", -switch_extent, SWITCH_Y - 0.67, switch_extent, SWITCH_Y - 0.41)
via(0.0, SWITCH_Y - 0.54, "m1", "m2")
label("gate", "m2", 0.0, SWITCH_Y + 2.0)

# Supply bus with the switch body ties
# Draw every tap as plain diffusion, because the kit's KLayout LVS makes a device of the
# ptap1 and ntap1 cells and a net of its own of the well or substrate under them.
CLUSTER_EDGE = clamp_offset + NPN_HALF_WIDTH
NWELL_EDGE = switch_extent + 0.62
box("m1", -CLUSTER_EDGE, VCC_BOTTOM, CLUSTER_EDGE, VCC_TOP)
for offset in (3.0, 6.0, 9.0, 12.0):
    for side in (-1, 1):
        tap(side * offset, VCC_BOTTOM + 1.0, "n")
label("vcc", "m1", -20.0, (VCC_BOTTOM + VCC_TOP) / 2)

# HG buffer and pull-up
print("drawing the HG buffer")
PMOS_Y = VCC_TOP + 2.0
HG_LINE, HGB_LINE, GATE_LINE = PMOS_Y + 3.5, PMOS_Y + 4.3, PMOS_Y + 5.1
NMOS_Y = PMOS_Y + 6.5
GND_BOTTOM, GND_TOP = NMOS_Y + 2.5, NMOS_Y + 4.0
Transistor = collections.namedtuple("Transistor", "source drain gate pad top")


def mos(name, params, x, y, gate_up):
    """Place a single-finger MOS with a contacted gate pad above or below it."""
    cell, trans = place(name, params, x, y)
    strips = pins(cell, trans, "m1")
    width, length = microns(params["w"]), microns(params["l"])
    gate_x = x + 0.34 + length / 2
    poly = max(length, 0.3) / 2
    if gate_up:
        pad_y = y + width + 0.38
        box("gatpoly", gate_x - poly, y + width, gate_x + poly, pad_y + 0.15)
    else:
        pad_y = y - 0.38
        box("gatpoly", gate_x - poly, pad_y - 0.15, gate_x + poly, y)
    box("cont", gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
    box("m1", gate_x - 0.13, pad_y - 0.18, gate_x + 0.13, pad_y + 0.18)
    return Transistor(strips[0].center().x, strips[-1].center().x, gate_x, pad_y, y + width)


first_pmos = mos("pmosHV", BUFFER1_PMOS, -10.0, PMOS_Y, True)
second_pmos = mos("pmosHV", BUFFER2_PMOS, -5.64, PMOS_Y, True)
pull_up = mos("pmosHV", PULL_UP, 2.0, PMOS_Y, True)
first_nmos = mos("nmosHV", BUFFER1_NMOS, -10.0, NMOS_Y, False)
second_nmos = mos("nmosHV", BUFFER2_NMOS, -7.34, NMOS_Y, False)

# Tie the sources to the rails
for device in (first_pmos, second_pmos, pull_up):
    vline("m1", device.source, PMOS_Y + 0.1, VCC_TOP - 0.1, 0.26)
for device in (first_nmos, second_nmos):
    vline("m1", device.source, device.top - 0.1, GND_BOTTOM + 0.1, 0.26)

# Drive both first gates from hg, with the pull-up drain
vline("m1", first_pmos.gate, first_pmos.pad, first_nmos.pad, 0.26)
via(first_pmos.gate, HG_LINE, "m1", "m3", lower_pad=False)
vline("m1", pull_up.drain, pull_up.top - 0.1, HG_LINE + 0.1, 0.26)
via(pull_up.drain, HG_LINE, "m1", "m3", lower_pad=False)
hline("m3", first_pmos.gate, pull_up.drain, HG_LINE, 0.4)
label("hg", "m3", pull_up.drain - 1.0, HG_LINE)

# Take the first inverter output to the second gates
vline("m1", first_pmos.drain, first_pmos.top - 0.1, NMOS_Y + 0.1, 0.26)
via(first_pmos.drain, HGB_LINE, "m1", "m2", lower_pad=False)
vline("m1", second_pmos.gate, second_pmos.pad, second_nmos.pad, 0.26)
via(second_pmos.gate, HGB_LINE, "m1", "m2", lower_pad=False)
hline("m2", first_pmos.drain, second_pmos.gate, HGB_LINE, 0.3)

# Take the second inverter output to the gate line
vline("m1", second_pmos.drain, second_pmos.top - 0.1, GATE_LINE + 0.1, 0.26)
via(second_pmos.drain, GATE_LINE, "m1", "m2", lower_pad=False)
vline("m1", second_nmos.drain, NMOS_Y + 0.1, GATE_LINE - 0.1, 0.26)
via(second_nmos.drain, GATE_LINE, "m1", "m2", lower_pad=False)
hline("m2", second_pmos.drain, 0.0, GATE_LINE, 0.3)

# Tie the pull-up gate to ground
vline("m1", pull_up.gate, pull_up.pad, GND_BOTTOM + 0.1, 0.26)

# Gate capacitor over the ground bus, top plate to the gate line
gate_cap_half = microns(GATE_CAP["w"]) / 2
cap_x, cap_y = 6.6, GND_TOP + 1.0 + 0.6 + gate_cap_half
place("cmim", GATE_CAP, cap_x - gate_cap_half, cap_y - gate_cap_half)
vline("m2", 0.0, SWITCH_Y - 0.54, cap_y, 0.3)
via(0.0, cap_y, "m2", "tm1")
hline("tm1", 0.0, cap_x - gate_cap_half + 0.32, cap_y, 1.64)
box("m5", cap_x + gate_cap_half - 1.2, GND_BOTTOM + 0.5, cap_x + gate_cap_half + 0.6, cap_y - gate_cap_half)
via(cap_x + gate_cap_half - 0.3, (GND_BOTTOM + GND_TOP) / 2, "m1", "m5")

# Substrate ties and ground
box("nwell", -NWELL_EDGE, SWITCH_Y - 1.0, NWELL_EDGE, PMOS_Y + 2.62)
box("tgo", -NWELL_EDGE, SWITCH_Y - 1.0, NWELL_EDGE, PMOS_Y + 2.62)
GND_INNER = max(CLUSTER_EDGE, TAIL_EDGE) + 0.65
GND_OUTER = GND_INNER + 1.5
box("m1", -GND_OUTER, GND_BOTTOM, GND_OUTER, GND_TOP)
box("m1", -GND_OUTER, -13.5, GND_OUTER, -12.0)
box("m1", -GND_OUTER, -13.5, -GND_INNER, GND_TOP)
box("m1", GND_INNER, -13.5, GND_OUTER, GND_TOP)
for x in range(-40, 41, 8):
    tap(x, -12.75, "p")
for x in (-13.0, -11.5, 12.5):
    tap(x, GND_BOTTOM + 0.75, "p")
for k in range(int(GND_TOP // 10.0)):
    for x in (-(GND_INNER + 0.75), GND_INNER + 0.75):
        tap(x, 10.0 * k, "p")
label("gnd", "m1", -20.0, -12.75)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote", OUTPUT, "with", sum(1 for _ in top.each_inst()), "instances")
