# KOMRA common-mode loop layout
import os

import klayout.db as db

# Device sizes from circuit/komra_cmfb.sp
SENSE_RESISTOR = {"w": "0.5u", "l": "9.5u"}
HALF_DEVICE = {"w": "20u", "l": "0.5u", "ng": "4"}
TRANSCONDUCTOR = {"w": "160u", "l": "0.5u", "ng": "32"}
COMPENSATION = {"w": "50u", "l": "50u"}

# Layers
ACTIVE, PPLUS, GATPOLY, CONTACT, NWELL, THICK_OXIDE = (1, 0), (14, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
PIN, TEXT = 2, 25
GRID = 0.005

# Rows, with the devices' active areas starting at these heights
NMOS_Y = 0.0
PMOS_Y = 8.5
TRANSCONDUCTOR_Y = 15.8
CAPACITOR_Y = 25.5
# Place the four halves of each quad 2 um apart, so that a Metal3 riser fits in each gap.
QUAD_GAP = 2.0
# Set the sense resistors and their dummies 2 um apart, ccm ends up.
RESISTOR_PITCH = 2.0
RESISTOR_TOP = -2.8

# Metal2 tracks over each row, in um above the row
SOURCE_TRACK, MIDDLE_TRACK, DRAIN_TRACK = 0.45, 2.5, 4.55
TRACK_WIDTH = 0.4
STEER_TRACK, SUPPLY_TRACK = 1.0, 4.0
STEER_WIDTH = 0.5
VCMI_LINE = -1.8
CCM_PAD = -1.0

# Taps and supply risers
GROUND_TAP_X = 13.0
GROUND_TAP_Y = -15.0
WELL_TAP_X = 16.0
WELL_TAP_Y = 22.5
SUPPLY_WIDTH = 0.6
PIN_BOTTOM = -16.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("komra_cmfb")


def layer(spec):
    return layout.layer(spec[0], spec[1])


def snap(value):
    return round(value / GRID) * GRID


def place(name, params, x, y):
    """Create one kit cell and place it with its origin at x, y."""
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, spec, x, y):
    """Return the merged boxes of one layer of a placed cell, left to right, in top-cell um."""
    region = db.Region(cell.begin_shapes_rec(layer(spec))).merged()
    found = [p.bbox().to_dtype(layout.dbu).moved(db.DVector(x, y)) for p in region.each()]
    return sorted(found, key=lambda b: b.left)


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(spec)).insert(box)


def hline(spec, x1, x2, y, width):
    rect(spec, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(spec, x, y1, y2, width):
    rect(spec, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def via(x, y, lower, upper, columns=1, rows=1):
    """Draw a via stack from one metal up to another, with pads on every metal."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = CUTS[level]
        size, space = (0.42, 0.42) if cut == TOPVIA1 else (0.19, 0.22)
        pitch = size + space
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        for metal in (METALS[level], METALS[level + 1]):
            margin = 0.61 if metal == TOPMETAL1 else 0.1
            half_w, half_h = max(width / 2 + margin, 0.2), max(height / 2 + margin, 0.2)
            rect(metal, x - half_w, y - half_h, x + half_w, y + half_h)


def label(spec, name, x1, y1, x2, y2):
    """Draw a pin shape and its text over a piece of metal."""
    rect((spec[0], PIN), x1, y1, x2, y2)
    centre = db.DPoint(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.shapes(layout.layer(spec[0], TEXT)).insert(db.DText(name, db.DTrans(centre - db.DPoint())))


def name_net(spec, name, x, y):
    top.shapes(layout.layer(spec[0], TEXT)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def tap(x1, y1, x2, y2, substrate):
    """Draw a tap as plain diffusion with a contact array and Metal1 over it."""
    # Draw plain diffusion, since the kit's KLayout LVS makes a device of the ptap1 and ntap1 cells
    # and a net of its own of the well or substrate under them.
    rect(ACTIVE, x1, y1, x2, y2)
    if substrate:
        rect(PPLUS, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    size, space, margin = 0.16, 0.18, 0.07
    columns = int((x2 - x1 - 2 * margin + space) // (size + space))
    rows = int((y2 - y1 - 2 * margin + space) // (size + space))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            cx, cy = left + column * (size + space), bottom + row * (size + space)
            rect(CONTACT, cx, cy, cx + size, cy + size)
    rect(METAL1, x1, y1, x2, y2)


def gate_bar(fingers, y, below):
    """Join the gate fingers with a contacted poly bar below or above them, and return its Metal1 centre."""
    left, right = min(f.left for f in fingers), max(f.right for f in fingers)
    inner, outer = (y - 0.18, y - 0.72) if below else (y + 0.18, y + 0.72)
    centre = (inner + outer) / 2
    rect(GATPOLY, left, inner, right, outer)
    for finger in fingers:
        cx = finger.center().x
        rect(CONTACT, cx - 0.08, centre - 0.08, cx + 0.08, centre + 0.08)
    rect(METAL1, left, centre - 0.13, right, centre + 0.13)
    return centre


def quad(name, y, drain_tracks):
    """Place four halves ABBA with their strips on Metal2 tracks, and return their origins and fingers."""
    cells = [layout.create_cell(name, "SG13_dev", HALF_DEVICE) for _ in range(4)]
    width = shapes_of(cells[0], ACTIVE, 0, 0)[0].width()
    origins = [-(2 * width + 1.5 * QUAD_GAP) + k * (width + QUAD_GAP) for k in range(4)]
    fingers = []
    for k, (cell, x) in enumerate(zip(cells, origins)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        strips = shapes_of(cell, METAL1, x, y)
        fingers.append(shapes_of(cell, GATPOLY, x, y))
        drain = drain_tracks[0] if k in (0, 3) else drain_tracks[1]
        for index, strip in enumerate(strips):
            via(strip.center().x, y + (SOURCE_TRACK if index % 2 == 0 else drain), METAL1, METAL2)
    return origins, width, fingers


# Sense resistors between poly dummies, coln on the left and colp on the right
print("drawing the sense resistors")
resistor_w, resistor_l = float(SENSE_RESISTOR["w"][:-1]), float(SENSE_RESISTOR["l"][:-1])
resistor_y = RESISTOR_TOP - resistor_l - 0.43
for side in (-1, 1):
    place("rppd", SENSE_RESISTOR, side * RESISTOR_PITCH / 2 - resistor_w / 2, resistor_y)
    dummy = side * 3 * RESISTOR_PITCH / 2
    rect(GATPOLY, dummy - resistor_w / 2, resistor_y - 0.43, dummy + resistor_w / 2, resistor_y + resistor_l + 0.43)
    rect(PPLUS, dummy - resistor_w / 2 - 0.18, resistor_y - 0.61, dummy + resistor_w / 2 + 0.18,
         resistor_y + resistor_l + 0.61)

# Join the upper ends at ccm and run ccm up to the inner gates
head = RESISTOR_TOP - 0.15
hline(METAL1, -RESISTOR_PITCH / 2 - 0.23, RESISTOR_PITCH / 2 + 0.23, head, 0.3)

# Take each lower end to a Metal3 pin on the lower edge
for side, name in ((1, "colp"), (-1, "coln")):
    x, y = side * RESISTOR_PITCH / 2, resistor_y - 0.28
    via(x, y, METAL1, METAL3)
    vline(METAL3, x, y, PIN_BOTTOM, 0.4)
    label(METAL3, name, x - 0.2, PIN_BOTTOM, x + 0.2, PIN_BOTTOM + 0.6)

# Input pair, XM1 at the ends and XM2 in the middle
print("drawing the input pair")
# Run both drain tracks over the whole row, so that any half can reach either
origins, width, fingers = quad("nmosHV", NMOS_Y, (MIDDLE_TRACK, DRAIN_TRACK))
left, right = origins[0], origins[3] + width
hline(METAL2, left, right + 3.0, NMOS_Y + SOURCE_TRACK, TRACK_WIDTH)
hline(METAL2, left, right, NMOS_Y + MIDDLE_TRACK, TRACK_WIDTH)
hline(METAL2, left, right, NMOS_Y + DRAIN_TRACK, TRACK_WIDTH)
# Name the inner nets as the schematic does, since the benches set their operating point by name
name_net(METAL2, "d1", origins[0] + width / 2, NMOS_Y + MIDDLE_TRACK)
name_net(METAL2, "out", 0.0, NMOS_Y + DRAIN_TRACK)
label(METAL2, "otatail", right + 2.4, NMOS_Y + SOURCE_TRACK - 0.2, right + 3.0, NMOS_Y + SOURCE_TRACK + 0.2)
bar = [gate_bar(group, NMOS_Y, True) for group in fingers][0]

# Join the inner gates on Metal1 and take them down to ccm
rect(METAL1, fingers[1][0].left, bar - 0.13, fingers[2][-1].right, bar + 0.13)
vline(METAL1, 0.0, head, bar, 0.3)
via(0.0, CCM_PAD, METAL1, METAL3)
label(METAL3, "ccm", -0.2, CCM_PAD - 0.2, 0.2, CCM_PAD + 0.2)

# Take the outer gates down to the vcmi line
for k in (0, 3):
    x = origins[k] + width / 2
    vline(METAL1, x, bar, VCMI_LINE, 0.3)
    via(x, VCMI_LINE, METAL1, METAL2)
hline(METAL2, left - 3.0, right - width / 2, VCMI_LINE, TRACK_WIDTH)
label(METAL2, "vcmi", left - 3.0, VCMI_LINE - 0.2, left - 2.4, VCMI_LINE + 0.2)

# Load, XM3 at the ends and XM4 in the middle, with one gate bar above
print("drawing the load")
_, _, load_fingers = quad("pmosHV", PMOS_Y, (MIDDLE_TRACK, DRAIN_TRACK))
load_bar = gate_bar([f for group in load_fingers for f in group], PMOS_Y + 5.0, False)
hline(METAL2, -WELL_TAP_X, WELL_TAP_X, PMOS_Y + SOURCE_TRACK, TRACK_WIDTH)
hline(METAL2, left, right, PMOS_Y + MIDDLE_TRACK, TRACK_WIDTH)
hline(METAL2, origins[1], origins[2] + width, PMOS_Y + DRAIN_TRACK, TRACK_WIDTH)

# Rise d1 in the outer gaps from the input pair to the load and its gates
for side in (-1, 1):
    x = side * (QUAD_GAP / 2 + width + QUAD_GAP / 2)
    vline(METAL3, x, NMOS_Y + MIDDLE_TRACK, load_bar, 0.4)
    via(x, NMOS_Y + MIDDLE_TRACK, METAL2, METAL3)
    via(x, PMOS_Y + MIDDLE_TRACK, METAL2, METAL3)
    via(x, load_bar, METAL1, METAL3)

# Transconductor, gate bar below
print("drawing the transconductor")
cell = layout.create_cell("pmosHV", "SG13_dev", TRANSCONDUCTOR)
x5 = -shapes_of(cell, ACTIVE, 0, 0)[0].width() / 2
top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x5, TRANSCONDUCTOR_Y)))
strips = shapes_of(cell, METAL1, x5, TRANSCONDUCTOR_Y)
transconductor_bar = gate_bar(shapes_of(cell, GATPOLY, x5, TRANSCONDUCTOR_Y), TRANSCONDUCTOR_Y, True)
for index, strip in enumerate(strips):
    track = SUPPLY_TRACK if index % 2 == 0 else STEER_TRACK
    via(strip.center().x, TRANSCONDUCTOR_Y + track, METAL1, METAL2)
hline(METAL2, strips[1].center().x - 0.2, strips[-2].center().x + 0.2, TRANSCONDUCTOR_Y + STEER_TRACK, STEER_WIDTH)
hline(METAL2, -WELL_TAP_X, WELL_TAP_X, TRANSCONDUCTOR_Y + SUPPLY_TRACK, TRACK_WIDTH)
steer_right = strips[-2].center().x + 0.2
label(METAL2, "steer", steer_right - 1.0, TRANSCONDUCTOR_Y + STEER_TRACK - STEER_WIDTH / 2, steer_right,
      TRANSCONDUCTOR_Y + STEER_TRACK + STEER_WIDTH / 2)

# Run out up the axis from the pair and the load to the transconductor gate and the capacitor
out_top = CAPACITOR_Y - 1.6
vline(METAL3, 0.0, NMOS_Y + DRAIN_TRACK, out_top, 0.4)
via(0.0, NMOS_Y + DRAIN_TRACK, METAL2, METAL3)
via(0.0, PMOS_Y + DRAIN_TRACK, METAL2, METAL3)
via(0.0, transconductor_bar, METAL1, METAL3)
via(0.0, out_top, METAL3, TOPMETAL1)

# Compensation capacitor above, top plate on out and bottom plate on vcc
print("drawing the compensation capacitor")
capacitor_w = 50.0
place("cmim", COMPENSATION, -capacitor_w / 2, CAPACITOR_Y)
rect(TOPMETAL1, -0.82, out_top, 0.82, CAPACITOR_Y + 1.5)

# Well and its ties, joined to the supply risers on both sides
# Enclose each tap by 0.8 um of NWell, over the 0.62 um of NW.e1.
well_bottom, well_top, well_side = PMOS_Y - 1.3, WELL_TAP_Y + 1.3, WELL_TAP_X + 1.3
rect(NWELL, -well_side, well_bottom, well_side, well_top)
rect(THICK_OXIDE, -well_side, well_bottom, well_side, well_top)
tap(-WELL_TAP_X - 0.5, WELL_TAP_Y - 0.5, WELL_TAP_X + 0.5, WELL_TAP_Y + 0.5, False)
for side in (-1, 1):
    x = side * WELL_TAP_X
    tap(x - 0.5, PMOS_Y - 0.5, x + 0.5, WELL_TAP_Y - 0.5, False)
    vline(METAL3, x, PMOS_Y + SOURCE_TRACK, CAPACITOR_Y - 1.2, SUPPLY_WIDTH)
    via(x, PMOS_Y + SOURCE_TRACK, METAL1, METAL3, 1, 2)
    via(x, TRANSCONDUCTOR_Y + SUPPLY_TRACK, METAL1, METAL3, 1, 2)
    via(x, WELL_TAP_Y, METAL1, METAL3, 1, 2)
    via(x, CAPACITOR_Y - 1.2, METAL3, METAL5, 1, 2)
    vline(METAL5, x, CAPACITOR_Y - 1.2, CAPACITOR_Y, SUPPLY_WIDTH)
label(METAL3, "vcc", WELL_TAP_X - 0.3, TRANSCONDUCTOR_Y, WELL_TAP_X + 0.3, TRANSCONDUCTOR_Y + 1.0)

# Substrate ties about the pair and under the resistors
tap(-GROUND_TAP_X - 0.5, GROUND_TAP_Y - 0.5, GROUND_TAP_X + 0.5, GROUND_TAP_Y + 0.5, True)
for side in (-1, 1):
    x = side * GROUND_TAP_X
    tap(x - 0.5, GROUND_TAP_Y + 0.5, x + 0.5, NMOS_Y + 5.0, True)
label(METAL1, "gnd", -GROUND_TAP_X + 1.0, GROUND_TAP_Y - 0.4, -GROUND_TAP_X + 3.0, GROUND_TAP_Y + 0.4)

# Write the GDS
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
output = os.path.join(root, "build", "gds", "komra_cmfb.gds")
layout.write(output)
print("wrote %s, %.1f x %.1f um" % (output, top.dbbox().width(), top.dbbox().height()))
