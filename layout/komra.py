# KOMRA assembled layout
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

# Metals and the cut above each, by GDS layer number
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
CUT_ABOVE = {"m1": 19, "m2": 29, "m3": 49, "m4": 66, "m5": 125, "tm1": 133}
PIN, TEXT = 2, 25
GRID = 0.005

# Cut size, space, enclosure by the metal below and by the metal above, in um
CUT_RULE = dict({metal: (0.19, 0.29, 0.06, 0.06) for metal in METALS[:4]},
                m5=(0.42, 0.42, 0.1, 0.42), tm1=(0.9, 1.06, 0.5, 0.5))
# Rated DC current of one cut of the via above each metal in mA, SG13G2 Process Specification,
# section 2.15. Metal2 to Metal5 take about 1 mA per um of width, TopMetal wires 2 um wide 30 mA.
CUT_CURRENT = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 1.4, "tm1": 10.0}
# Least pad of each metal over a stack, enough for one cut above and below and, on Metal4, for
# the least area of a pad standing alone
PAD_MIN = {"m1": 0.31, "m2": 0.31, "m3": 0.31, "m4": 0.4, "m5": 0.62, "tm1": 1.9, "tm2": 2.0}

# DC currents in mA at fast_cold, the largest of both ranges in the record of make wire-current
# Size each tail landing for the whole tail current, and each landing of a supply that lands on
# both sides of its block for half of the block's current, since the blocks are symmetric.
TAIL_CURRENT = 9.6
SUPPLY_CURRENT = {"komra_core": 9.6, "komra_output": 8.8, "komra_cmfb": 0.52}
GROUND_CURRENT = 16.8
SINK_CURRENT = 4.35
STEER_CURRENT = 0.41
OTATAIL_CURRENT = 0.11
LINK_CURRENT = 0.061

# Floorplan, bottom to top, orientation and y of each block's origin, centred on x = 0, 3 um apart
# Set the followers under the core and the common-mode loop over it, so that colp and coln reach
# the core's collector straps from the followers and its collector bar from the sense resistors
# by the shortest lines. Turn the followers over, to bring their base lines up to the core and
# their pin row down to the bias, and mirror the bias, to bring its sink lines under the
# followers' sides.
PLACEMENT = {
    "komra_bias": (db.Trans.M90, 42.2),
    "komra_output": (db.Trans.M0, 111.0),
    "komra_core": (db.Trans.R0, 135.9),
    "komra_cmfb": (db.Trans.R0, 241.3),
}

# Collector lines, x of the rise to the core and of the rise from it, and width
# Rises to the core 3.5 to 5 um from the axis, and from the core 14 to 16 um, gave extracted
# collector capacitances within 0.2 fF of each other. The rise to the core at 6 um gave 0.7 fF
# more, and the rise from the core at 13 um, nearer the Metal5 plate of the core's gate
# capacitor XCG, 0.5 fF more.
LOWER_X = 4.0
UPPER_X = 14.0
COLLECTOR_WIDTH = 0.2

# Channels beside the blocks, TopMetal1 centre x and width
CHANNEL = {
    "outp": (70.75, 2.0), "otatail": (75.25, 2.0), "steer": (79.75, 2.0), "ccm": (84.25, 2.0),
    "vcc": (89.75, 4.0), "gnd": (96.25, 4.0),
    "outn": (-70.75, 2.0), "vcc_left": (-76.25, 4.0), "gnd_left": (-82.75, 4.0),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("komra")
spans = {}


def fail(message):
    print("error: " + message, flush=True)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def shape(metal, area, datatype=0):
    top.shapes(layout.layer(LAYER[metal], datatype)).insert(area)


def cuts(lower, low_pad, high_pad=None):
    """Fill the box shared by two pads with an array of the cut above lower, and return the count."""
    size, space, below, above = CUT_RULE[lower]
    area = low_pad.enlarged(-below, -below) & (high_pad or low_pad).enlarged(-above, -above)
    if area.empty():
        return 0
    columns = int((area.width() + space) / (size + space) + 1e-6)
    rows = int((area.height() + space) / (size + space) + 1e-6)
    left = area.center().x - (columns * size + (columns - 1) * space) / 2
    bottom = area.center().y - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
            top.shapes(layout.layer(CUT_ABOVE[lower], 0)).insert(db.DBox(x, y, x + size, y + size))
    return columns * rows


def stack(net, point, width, height, lower, upper="tm2", current=0.0):
    """Draw pads and cut arrays from lower up to upper centred on a point, sized for a DC current in mA."""
    x, y = point.x, point.y
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for below, above in zip(names, names[1:]):
        pad = centred(x, y, max(width, PAD_MIN[below]), max(height, PAD_MIN[below]))
        shape(below, pad)
        count = cuts(below, pad, centred(x, y, max(width, PAD_MIN[above]), max(height, PAD_MIN[above])))
        if count * CUT_CURRENT[below] < max(current, 1e-6):
            fail("%s stack at %.2f, %.2f holds %d cuts above %s for %.2f mA" % (net, x, y, count, below, current))
    shape(upper, centred(x, y, max(width, PAD_MIN[upper]), max(height, PAD_MIN[upper])))
    return x, y


def wire(metal, x1, y1, x2, y2, width, end=None):
    """Draw a straight wire between two points, and return its length."""
    end = width / 2 if end is None else end
    if abs(x1 - x2) < 1e-6:
        shape(metal, box(x1 - width / 2, min(y1, y2) - end, x1 + width / 2, max(y1, y2) + end))
    elif abs(y1 - y2) < 1e-6:
        shape(metal, box(min(x1, x2) - end, y1 - width / 2, max(x1, x2) + end, y1 + width / 2))
    else:
        fail("a wire from %.2f, %.2f to %.2f, %.2f is not straight" % (x1, y1, x2, y2))
    return abs(x2 - x1) + abs(y2 - y1)


def to_channel(name, x, y, height, channel=None, current=0.0):
    """Run a TopMetal2 stub from a landing to its TopMetal1 channel, and drop a TopVia2 there."""
    cx, width = CHANNEL[channel or name]
    height = max(height, 2.0)
    wire("tm2", x, y, cx, y, height, end=max(height, width) / 2)
    if cuts("tm1", centred(cx, y, width, height)) * CUT_CURRENT["tm1"] < max(current, 1e-6):
        fail("%s meets its channel at %.2f with too few cuts for %.2f mA" % (name, y, current))
    spans.setdefault(channel or name, []).append(y)


def pin(name, metal, area):
    """Label a top-level pin with its shape and text."""
    shape(metal, area)
    shape(metal, area, PIN)
    top.shapes(layout.layer(LAYER[metal], TEXT)).insert(db.DText(name, db.DTrans(area.center() - db.DPoint())))


# Blocks
print("placing the blocks")
blocks = {}
for name, (rotation, y) in PLACEMENT.items():
    path = os.path.join(GDS, name + ".gds")
    if not os.path.isfile(path):
        fail("%s is missing, draw the leaf blocks first" % os.path.relpath(path, ROOT))
    source = db.Layout()
    source.read(path)
    if source.cell(name) is None:
        fail("%s has no top cell %s" % (os.path.relpath(path, ROOT), name))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    trans = db.DCplxTrans(1, 0, False, 0, y) * db.DCplxTrans(db.DTrans(rotation, 0, 0))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    labels = {}
    for metal, number in LAYER.items():
        for text in cell.shapes(layout.layer(number, TEXT)).each():
            if text.is_text():
                labels[text.text.string] = (metal, trans * text.dtext.position())
    blocks[name] = (cell, trans, labels)
    outline = cell.dbbox().transformed(trans)
    print("  %-13s at y = %6.2f, spans %7.2f to %7.2f in y" % (name, y, outline.bottom, outline.top))
bias, output, core, cmfb = (blocks[name] for name in ("komra_bias", "komra_output", "komra_core", "komra_cmfb"))


def at(block, label):
    """Return the top-frame point of a block's label."""
    if label not in block[2]:
        fail("%s has no label %s" % (block[0].name, label))
    return block[2][label][1]


def local(block, x, y):
    """Return the top-frame point of a point in a block's own frame."""
    return block[1] * db.DPoint(x, y)


# Tail
# Land the tail on the core's tail bus and the bias's tail line on each side, and join them on
# TopMetal2 straps outside colp and coln.
print("drawing the nets")
for core_x, bias_x in ((31.0, -20.0), (-33.25, 20.0)):
    x1, y1 = stack("tail", local(core, core_x, -3.15), 3.0, 3.0, "m1", current=TAIL_CURRENT)
    x2, y2 = stack("tail", local(bias, bias_x, -39.95), 3.0, 3.0, "m2", current=TAIL_CURRENT)
    wire("tm2", x1, y1, x1, y2, 2.0)
    wire("tm2", x1, y2, x2, y2, 2.0)

# Collector lines
# Run colp and coln on narrow Metal5 lines and no TopMetal, which the stacks would load. Rise
# from the followers' line B, which is colp's on the left and coln's on the right, to the
# core's collector strap of the same side. Rise again from the core's collector bar, outside
# the Metal5 plate of the core's gate capacitor, and cross in the gap over the core to the
# sense resistors' pin. coln is the mirror image of colp.
for name, side in (("colp", 1), ("coln", -1)):
    # Rise from the followers to the core
    x = -side * LOWER_X
    base, strap = local(output, x, -4.0), local(core, x, 1.8)
    lower = wire("m5", x, base.y, x, strap.y, COLLECTOR_WIDTH)
    stack(name, strap, 0.31, 0.31, "m3", "m5")
    # Rise from the core's collector bar and cross to the sense resistors
    bar, sense = at(core, name), at(cmfb, name)
    turn = local(core, side * UPPER_X, 87.9)
    upper = wire("m5", turn.x, bar.y, turn.x, turn.y, COLLECTOR_WIDTH)
    upper += wire("m5", turn.x, turn.y, sense.x, turn.y, COLLECTOR_WIDTH)
    stack(name, db.DPoint(sense.x, turn.y), 0.31, 0.31, "m3", "m5")
    upper += wire("m3", sense.x, turn.y, sense.x, sense.y, 0.4)
    print("  %s runs %.2f um from the followers to the core and %.2f um from the core to the sense"
          " resistors" % (name, lower, upper))

# Links between the followers and the bias
# Take lssink, and regsink with passgate, straight across the gap on Metal3 from the
# followers' pin row onto the bias's collector risers.
gap_y = (output[0].dbbox().transformed(output[1]).bottom + bias[0].dbbox().transformed(bias[1]).top) / 2
for name, labels in (("lssink", ["lssink"]), ("regsink", ["regsink", "passgate"])):
    target = at(bias, name)
    for label in labels:
        point = at(output, label)
        wire("m3", point.x, point.y, point.x, gap_y, 0.4)
        wire("m3", point.x, gap_y, target.x, gap_y, 0.4)
    wire("m3", target.x, gap_y, target.x, target.y, 0.4)
    if cuts("m2", centred(target.x, target.y, 0.5, 0.5)) * CUT_CURRENT["m2"] < LINK_CURRENT:
        fail("the %s link lands on too few cuts" % name)

# Followers' outputs
# Extend each output band on Metal3 out to its channel and stack it up to TopMetal1 there,
# since the base lines run over the bands on Metal5 and leave no room for a stack over them.
for name, side, sink in (("outp", 1, "sinkp"), ("outn", -1, "sinkn")):
    cx, width = CHANNEL[name]
    band = at(output, name)
    wire("m3", side * 62.2, band.y, cx + side * width / 2, band.y, 4.6, end=0.0)
    stack(name, db.DPoint(cx, band.y), width, 4.6, "m3", "tm1", current=SINK_CURRENT)
    spans.setdefault(name, []).append(band.y)
    # Land the bias's sink line and run it to the channel
    x, y = stack(sink, local(bias, -side * 66.5, 5.05), 3.0, 3.0, "m2", current=SINK_CURRENT)
    to_channel(name, x, y, 3.0, current=SINK_CURRENT)

# Common-mode loop
# Land otatail on the bias beside its sink line, take it down under the bias to its channel,
# and land it again at the loop's OTA.
x, y = stack("otatail", local(bias, -13.5, 2.3), 0.4, 0.4, "m2", current=OTATAIL_CURRENT)
track = local(bias, 0.0, -47.2).y
wire("tm2", x, y, x, track, 2.0)
to_channel("otatail", x, track, 2.0)
x, y = stack("otatail", local(cmfb, 13.25, 0.45), 0.4, 0.4, "m2", current=OTATAIL_CURRENT)
to_channel("otatail", x, y, 2.0)
# Land steer on the bias's mirror and on the loop's output
x, y = stack("steer", local(bias, -39.5, -27.95), 1.0, 1.0, "m1", current=STEER_CURRENT)
to_channel("steer", x, y, 2.0)
x, y = stack("steer", local(cmfb, 12.75, 16.7), 1.0, 1.0, "m2", current=STEER_CURRENT)
to_channel("steer", x, y, 2.0)
# Land ccm on the followers' track between the supply strap and the Miller capacitor, and at the loop's input
x, y = stack("ccm", local(output, 35.0, 33.75), 1.0, 1.0, "m3")
to_channel("ccm", x, y, 2.0)
# Join the loop's landing to its input line by a Metal1 neck, since no stack fits on the line
x, y = stack("ccm", local(cmfb, 0.5, -4.05), 1.0, 1.0, "m1")
wire("m1", x, y + 0.5, x, y + 0.95, 0.3, end=0.0)
to_channel("ccm", x, y, 2.0)

# Supplies
# Land vcc and gnd on each block and run them to the channels on both sides, joined by a bar
# over the top and under the bottom.
SUPPLY_LANDINGS = [
    ("vcc", bias, -65.5, 11.05, 0.4, 0.4, "m2", 0.0, (1,)),
    ("vcc", output, 64.25, 50.0, 4.5, 3.0, "tm1", SUPPLY_CURRENT["komra_output"] / 2, (1, -1)),
    ("vcc", core, 42.5, 59.1, 3.0, 4.5, "m1", SUPPLY_CURRENT["komra_core"] / 2, (1, -1)),
    ("vcc", cmfb, 18.5, 11.7, 4.5, 3.0, "m3", SUPPLY_CURRENT["komra_cmfb"], (1,)),
    ("vcc", cmfb, -18.5, 16.2, 4.5, 3.0, "m3", SUPPLY_CURRENT["komra_cmfb"], (1,)),
    ("gnd", bias, -67.75, -16.45, 4.5, 3.0, "m2", GROUND_CURRENT / 2, (1, -1)),
    ("gnd", output, 64.5, -7.5, 0.4, 0.4, "m2", 0.0, (1, -1)),
    ("gnd", core, 46.0, -12.65, 0.6, 0.6, "m1", 0.0, (1, -1)),
    ("gnd", cmfb, 13.25, -15.05, 0.4, 0.4, "m1", 0.0, (1, -1)),
]
for name, block, x, y, width, height, lower, current, sides in SUPPLY_LANDINGS:
    for side in sides:
        x_top, y_top = stack(name, local(block, side * x, y), width, height, lower, current=current)
        to_channel(name, x_top, y_top, height, name if x_top > 0 else name + "_left", current)

# Channels
# Draw each channel over the span of its stubs, the supplies out to their bars.
outline = top.dbbox()
bars = {"vcc": outline.top + 8.0, "gnd": outline.bottom - 8.0}
for name, ys in spans.items():
    x, width = CHANNEL[name]
    supply = name.split("_")[0]
    low, high = min(ys) - 1.0, max(ys) + 1.0
    if supply in bars:
        low, high = min(low, bars[supply]), max(high, bars[supply])
    wire("tm1", x, low, x, high, width, end=0.0)
    spans[name] = (low, high)
for name, y in bars.items():
    wire("tm1", CHANNEL[name + "_left"][0], y, CHANNEL[name][0], y, 4.0, end=2.0)

# Pins of the top level
# Label the inputs, HG, IREF and VCMI on the block's own metal at its label, the outputs at
# the top of their channels, and the supplies at the middle of their bars.
for name, block in (("inp", core), ("inn", core), ("hg", core), ("iref", bias), ("vcmi", cmfb)):
    metal, point = block[2][name]
    pin(name, metal, centred(point.x, point.y, 0.2, 0.2))
for name in ("outp", "outn"):
    x, width = CHANNEL[name]
    pin(name, "tm1", centred(x, spans[name][1] - width, width, 2 * width))
for name, y in bars.items():
    pin(name, "tm1", centred(0.0, y, 8.0, 4.0))

# Inner net names
# Copy each block's labels of inner nets into the top cell under the instance's name in
# circuit/komra.sp, such as xcore_ep1, since the flat extraction keeps only the top cell's
# names and the benches' operating point guesses name these nets.
instances, ports = {}, {}
for line in open(os.path.join(ROOT, "circuit", "komra.sp")):
    fields = line.split()
    if fields and fields[0].lower().startswith("x") and fields[-1] in blocks:
        instances[fields[-1]] = fields[0].lower()
for name in blocks:
    for line in open(os.path.join(ROOT, "circuit", name + ".sp")):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports[name] = set(fields[2:])
for name, (cell, trans, labels) in blocks.items():
    if name not in instances or name not in ports:
        fail("circuit/komra.sp or circuit/%s.sp does not name %s" % (name, name))
    for text, (metal, point) in labels.items():
        if text not in ports[name]:
            label = db.DText("%s_%s" % (instances[name], text), db.DTrans(point - db.DPoint()))
            top.shapes(layout.layer(LAYER[metal], TEXT)).insert(label)

# Write the GDS
os.makedirs(GDS, exist_ok=True)
layout.write(os.path.join(GDS, "komra.gds"))
outline = top.dbbox()
print("wrote build/gds/komra.gds, %.1f x %.1f um" % (outline.width(), outline.height()))
