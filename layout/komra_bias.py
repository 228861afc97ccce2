# KOMRA bias mirror layout
import os

import klayout.db as db

# Device sizes from circuit/komra_bias.sp
SINK_EMITTERS = 4
REFERENCE_EMITTERS = 1
FOLLOWER_SINKS = 4
TAIL_DEVICES = 6
REFERENCE_RESISTOR = ("0.5u", "1.6u")
SINK_RESISTOR = ("3u", "2.5u")
OTA_TAIL_RESISTOR = ("0.5u", "3.5u")
SUPPLY_SINK_RESISTOR = ("0.5u", "7u")
DECOUPLING_CAPACITOR = ("20u", "20u")

# Wire widths in um, for about 1 mA per um of metal width
# The ground line carries every emitter current on Metal1 and Metal2, and its width keeps the
# Metal1 share at fast_cold within the rating of the SG13G2 Process Specification, section 2.15.
# The base lines keep the height of the cell's base strip, because their edges set most of the
# capacitance of steer, which carries the second pole of the common-mode loop.
TAIL_WIDTH = 8.0
SINK_WIDTH = 6.0
GROUND_WIDTH = 7.8
BASE_WIDTH = 0.24

# Layers
ACTIVE, PPLUS, CONTACT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN, TEXT = 2, 25
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("komra_bias")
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


def place(cell, trans, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), trans * db.DTrans(x, y)))


def rect(spec, trans, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(spec)).insert(box.transformed(trans))


def vias(spec, trans, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.1):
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
            rect(spec, trans, x, y, x + size, y + size)


def stack(trans, x1, y1, x2, y2, bottom, top_layer):
    """Draw metal pads and via arrays from one metal up to another over the same box."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
    cuts = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
    first, last = metals.index(bottom), metals.index(top_layer)
    for index in range(first, last + 1):
        rect(metals[index], trans, x1, y1, x2, y2)
    for index in range(first, last):
        if cuts[index] == TOPVIA1:
            vias(TOPVIA1, trans, x1, y1, x2, y2, size=0.42, space=0.42, margin=0.42)
        else:
            vias(cuts[index], trans, x1, y1, x2, y2)


def label(spec, trans, name, x1, y1, x2, y2):
    rect((spec[0], PIN), trans, x1, y1, x2, y2)
    centre = db.DPoint(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(layout.layer(spec[0], TEXT)).insert(db.DText(name, db.DTrans(trans * centre - db.DPoint())))


def device_width(emitters):
    return 6.7 + 1.85 * (emitters - 1)


# Row geometry in the row's own frame: emitters at y = 0, collectors up, ground line down
COLLECTOR_LINE_TOP = 8.0
COLLECTOR_RISER_TOP = 4.6
COLLECTOR_PAD_BOTTOM = 2.0
RESISTOR_TOP = -4.0
EMITTER_PAD_TOP = -2.2
BASE_TOP = -1.02


def name_net(spec, trans, name, x, y):
    top.shapes(layout.layer(spec[0], TEXT)).insert(db.DText(name, db.DTrans(trans * db.DPoint(snap(x), snap(y)) - db.DPoint())))


def draw_row(trans, devices, ground_top, collector_lines, emitter_names):
    """Draw one mirror row from the left: each entry is (emitters, resistor, collector) or None for a gap."""
    total = sum(device_width(d[0]) if d else device_width(1) for d in devices)
    x = -total / 2
    centres = []
    for device, emitter_name in zip(devices, emitter_names):
        width = device_width(device[0] if device else 1)
        centre = x + width / 2
        x += width
        centres.append(centre)
        if device is None:
            continue
        emitters, (resistor_w, resistor_l), collector = device
        half = 1.85 * (emitters - 1) / 2 + 0.925
        place(pcell("npn13G2", Nx=emitters), trans, centre - 1.85 * (emitters - 1) / 2, 0)

        # Place the resistor under its own transistor, emitter end up
        w, l = float(resistor_w[:-1]), float(resistor_l[:-1])
        origin = RESISTOR_TOP - 0.61 - l
        place(pcell("rppd", w=resistor_w, l=resistor_l), trans, centre - w / 2, origin)
        pad = max(w / 2 - 0.02, 0.5)
        rect(METAL1, trans, centre - pad, origin + l + 0.13, centre + pad, EMITTER_PAD_TOP)
        rect(METAL2, trans, centre - half, 0.0, centre + half, origin + l + 0.13)
        vias(VIA1, trans, centre - pad, origin + l + 0.13, centre + pad, EMITTER_PAD_TOP)

        # Name the emitter net as the schematic does, since the pulse bench probes every Vce
        name_net(METAL2, trans, emitter_name, centre, (origin + l + 0.13) / 2)
        rect(METAL1, trans, centre - pad, origin - 0.43, centre + pad, ground_top)

        # Draw the collector riser, or the diode strap to the base line on the right
        collector_top = 1.25 if emitters == 1 else 1.46
        if collector == "diode":
            strap_top = collector_top + 0.6
            rect(METAL1, trans, centre - half, collector_top - 0.2, centre + half, strap_top)
            rect(METAL1, trans, centre - half, strap_top - 0.5, centre + 3.8, strap_top)
            rect(METAL1, trans, centre + 2.9, BASE_TOP - BASE_WIDTH, centre + 3.8, strap_top)
            continue
        rect(METAL1, trans, centre - half, collector_top - 0.2, centre + half, COLLECTOR_RISER_TOP)
        line_top = collector_lines.get(collector, COLLECTOR_LINE_TOP)
        rect(METAL2, trans, centre - half, COLLECTOR_PAD_BOTTOM, centre + half, line_top)
        vias(VIA1, trans, centre - half, COLLECTOR_PAD_BOTTOM, centre + half, COLLECTOR_RISER_TOP)
        if collector not in collector_lines:
            label(METAL2, trans, collector, centre - half, COLLECTOR_LINE_TOP - 2.0, centre + half,
                  COLLECTOR_LINE_TOP)

    # Draw the base line through every base
    rect(METAL1, trans, -total / 2, BASE_TOP - BASE_WIDTH, total / 2, BASE_TOP)
    return centres, total


# Row 1: follower sinks about the reference, with the OTA tail and follower supply sinks
small = REFERENCE_EMITTERS
row1 = [(SINK_EMITTERS, SINK_RESISTOR, "sinkp")] * FOLLOWER_SINKS
row1 += [(small, OTA_TAIL_RESISTOR, "otatail"), (small, SUPPLY_SINK_RESISTOR, "lssink")]
row1 += [(small, REFERENCE_RESISTOR, "diode"), (small, SUPPLY_SINK_RESISTOR, "regsink"), None]
row1 += [(SINK_EMITTERS, SINK_RESISTOR, "sinkn")] * FOLLOWER_SINKS
longest = max(float(d[1][1][:-1]) for d in row1 if d)
ground_top = RESISTOR_TOP - 0.61 - longest - 0.99
ground_bottom = ground_top - GROUND_WIDTH
row1_trans = db.DTrans()
emitters1 = ["esp%d" % (FOLLOWER_SINKS - index) for index in range(FOLLOWER_SINKS)]
emitters1 += ["eot", "els", "er", "erg", None] + ["esn%d" % (index + 1) for index in range(FOLLOWER_SINKS)]
centres1, width1 = draw_row(row1_trans, row1, ground_top, {"sinkp": COLLECTOR_LINE_TOP, "sinkn": COLLECTOR_LINE_TOP},
                            emitters1)

# Draw the follower sink lines over their groups
sinkp_left = centres1[0] - device_width(SINK_EMITTERS) / 2 + 0.5
sinkp_right = centres1[FOLLOWER_SINKS - 1] + device_width(SINK_EMITTERS) / 2 - 0.5
sink_bottom = COLLECTOR_LINE_TOP - SINK_WIDTH
rect(METAL2, row1_trans, sinkp_left, sink_bottom, sinkp_right, COLLECTOR_LINE_TOP)
rect(METAL2, row1_trans, -sinkp_right, sink_bottom, -sinkp_left, COLLECTOR_LINE_TOP)
label(METAL2, row1_trans, "sinkp", sinkp_left, sink_bottom, sinkp_left + 4.0, COLLECTOR_LINE_TOP)
label(METAL2, row1_trans, "sinkn", -sinkp_left - 4.0, sink_bottom, -sinkp_left, COLLECTOR_LINE_TOP)

# Row 2: tail devices about the steering reference, mirrored under the ground line
row2 = [(SINK_EMITTERS, SINK_RESISTOR, "tail")] * (TAIL_DEVICES // 2)
row2 += [(small, REFERENCE_RESISTOR, "diode")]
row2 += [(SINK_EMITTERS, SINK_RESISTOR, "tail")] * (TAIL_DEVICES - TAIL_DEVICES // 2)
longest2 = max(float(d[1][1][:-1]) for d in row2)
ground_top2 = RESISTOR_TOP - 0.61 - longest2 - 0.99
row2_trans = db.DTrans(db.DTrans.M0, db.DVector(0, ground_bottom + ground_top2))
tail_bottom = 5.0
emitters2 = ["et%d" % (index + 1) for index in range(TAIL_DEVICES // 2)] + ["est"]
emitters2 += ["et%d" % (index + 1) for index in range(TAIL_DEVICES // 2, TAIL_DEVICES)]
centres2, width2 = draw_row(row2_trans, row2, ground_top2, {"tail": tail_bottom}, emitters2)
tail_half = width2 / 2 - 0.5
rect(METAL2, row2_trans, -tail_half, tail_bottom, tail_half, tail_bottom + TAIL_WIDTH)
label(METAL2, row2_trans, "tail", -2.0, tail_bottom + TAIL_WIDTH - 2.0, 2.0, tail_bottom + TAIL_WIDTH)
label(METAL1, row2_trans, "steer", 2.9, -0.5, 3.8, 0.5)

# Shared ground line on Metal1 and Metal2
ground_half = width1 / 2
rect(METAL1, row1_trans, -ground_half, ground_bottom, ground_half, ground_top)
rect(METAL2, row1_trans, -ground_half, ground_bottom, ground_half, ground_top)
vias(VIA1, row1_trans, -ground_half, ground_bottom, ground_half, ground_top)

# Draw the substrate taps as plain diffusion, since the marker of the ptap1 cell makes a device of it in
# the kit's KLayout LVS and its substrate a net of its own
tap_y = (ground_top + ground_bottom) / 2
for tap_x in range(-60, 61, 20):
    rect(ACTIVE, row1_trans, tap_x - 3.0, tap_y - 0.5, tap_x + 3.0, tap_y + 0.5)
    rect(PPLUS, row1_trans, tap_x - 3.03, tap_y - 0.53, tap_x + 3.03, tap_y + 0.53)
    vias(CONTACT, row1_trans, tap_x - 3.0, tap_y - 0.5, tap_x + 3.0, tap_y + 0.5, size=0.16, space=0.18, margin=0.07)
label(METAL2, row1_trans, "gnd", -ground_half, ground_bottom, -ground_half + 4.0, ground_top)

# Take iref up to TopMetal1 in the gap of row 1
gap = centres1[row1.index(None)]
stack(row1_trans, gap - 1.2, BASE_TOP - 2.6, gap + 1.2, BASE_TOP, METAL1, TOPMETAL1)
label(METAL2, row1_trans, "iref", gap - 1.2, BASE_TOP - 2.6, gap + 1.2, BASE_TOP)

# Decoupling capacitor beside row 2, top plate on iref, bottom plate on gnd
cap_w = float(DECOUPLING_CAPACITOR[0][:-1])
cap_l = float(DECOUPLING_CAPACITOR[1][:-1])
cap_x = width2 / 2 + 4.0
cap_top = ground_bottom - 1.2
place(pcell("cmim", w=DECOUPLING_CAPACITOR[0], l=DECOUPLING_CAPACITOR[1]), row1_trans, cap_x, cap_top - cap_l)
rect(METAL5, row1_trans, cap_x - 0.6, cap_top, cap_x + 6.0, ground_top - 0.5)
stack(row1_trans, cap_x - 0.6, ground_bottom + 0.5, cap_x + 6.0, ground_top - 0.5, METAL2, METAL5)
strap_y = ground_top - 0.5
rect(TOPMETAL1, row1_trans, gap - 1.2, BASE_TOP, gap + 1.2, strap_y - 2.0)
rect(TOPMETAL1, row1_trans, gap - 1.2, strap_y - 2.0, cap_x + cap_w / 2 + 2.0, strap_y)
rect(TOPMETAL1, row1_trans, cap_x + cap_w / 2 - 2.0, strap_y, cap_x + cap_w / 2 + 2.0, cap_top - 1.0)

# Label vcc on a piece of its own, since no device of this block uses it
label(METAL2, row1_trans, "vcc", -ground_half, 10.0, -ground_half + 2.0, 12.0)
rect(METAL2, row1_trans, -ground_half, 10.0, -ground_half + 2.0, 12.0)

# Write the GDS
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
output = os.path.join(root, "build", "gds", "komra_bias.gds")
layout.write(output)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))
