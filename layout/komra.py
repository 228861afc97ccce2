# KOMRA assembled layout
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
OUTPUT = os.path.join(GDS, "komra.gds")

# Metals and the cut above each, by GDS layer number
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134}
METAL_OF = {number: name for name, number in LAYER.items()}
CUT_ABOVE = {"m1": 19, "m2": 29, "m3": 49, "m4": 66, "m5": 125, "tm1": 133}
PIN, TEXT = 2, 25

# Cut size, space, enclosure by the metal below and by the metal above, in um
CUT_RULE = {
    "m1": (0.19, 0.29, 0.06, 0.06),
    "m2": (0.19, 0.29, 0.06, 0.06),
    "m3": (0.19, 0.29, 0.06, 0.06),
    "m4": (0.19, 0.29, 0.06, 0.06),
    "m5": (0.42, 0.42, 0.1, 0.42),
    "tm1": (0.9, 1.06, 0.5, 0.5),
}
# Current taken for 1 um of Metal2 to Metal5 in mA, and the rated current of one cut of the via
# above each metal in mA, SG13G2 Process Specification, section 2.15
WIRE_CURRENT = 1.0
CUT_CURRENT = {"m1": 0.4, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 1.4, "tm1": 10.0}
# Least side of a pad on each metal, enough for one cut of the via above and below
PAD_MIN = {"m1": 0.31, "m2": 0.31, "m3": 0.31, "m4": 0.31, "m5": 0.62, "tm1": 2.0, "tm2": 2.0}
# Least space of each metal, held within a net too
SPACE = {"m1": 0.18, "m2": 0.24, "m3": 0.24, "m4": 0.24, "m5": 0.24, "tm1": 1.64, "tm2": 2.0}
# Clearance kept from the shapes of other nets
CLEARANCE = {"m1": 0.5, "m2": 0.5, "m3": 0.5, "m4": 0.5, "m5": 0.5, "tm1": 2.0, "tm2": 2.5}
GRID = 0.005
STEP = 0.25
# Reach of a foot set beside a pin's metal, and the width of the neck that joins it
# Give necks only to nets that carry no DC current, since a neck is narrower than its foot.
NECK = 4.0
NECK_WIDTH = 0.3
NECKED = {"colp", "ccm"}
# Windows of the search for a landing, widened in turn
SEARCH_RADII = (6.0, 25.0, None)

# Floorplan, bottom to top, each block centred on x = 0
# Set the followers under the core and the common-mode loop over it, so that colp and coln
# leave the core's collector trunks at both ends for the nearest block. Turn the followers
# over, to bring their base lines up to the core and their pin row down to the bias, and
# mirror the bias, to bring its sink lines under the followers' sides.
GAP = 3.0
STACK = [("komra_bias", "M90"), ("komra_output", "M0"), ("komra_core", "R0"), ("komra_cmfb", "R0")]
ORIENTATIONS = {"R0": db.Trans.R0, "R180": db.Trans.R180, "M0": db.Trans.M0, "M90": db.Trans.M90}

# DC currents
# Size the DC nets for their currents at fast_cold against the ratings of the SG13G2 Process
# Specification, section 2.15. Give each landing enough cuts for its pin's current, the
# largest of both ranges in the record of make wire-current. A supply pin that lands on both
# sides of its block takes half on each, since the blocks draw their currents symmetrically.
# The TopMetal wires are 2 um or wider, rated 30 mA or more.
CURRENT = {
    ("komra_core", "tail"): 9.6, ("komra_bias", "tail"): 9.6,
    ("komra_core", "vcc"): 9.6, ("komra_output", "vcc"): 8.8, ("komra_cmfb", "vcc"): 0.52,
    ("komra_bias", "gnd"): 16.8,
    ("komra_output", "outp"): 4.35, ("komra_output", "outn"): 4.3,
    ("komra_bias", "sinkp"): 3.22, ("komra_bias", "sinkn"): 3.17,
    ("komra_cmfb", "steer"): 0.41, ("komra_bias", "steer"): 0.41,
    ("komra_cmfb", "otatail"): 0.11, ("komra_bias", "otatail"): 0.11,
}

# Wire widths and landing feet in um
TAIL_WIDTH = 2.0
TAIL_FOOT = (3.0, 3.0)
TAIL_X = 20.0
LINK_WIDTH = 0.4
SUPPLY_WIDTH = 4.0
SUPPLY_FOOT = (3.0, 4.5)
SINK_WIDTH = 2.0
SINK_FOOT = (3.0, 3.0)
SIGNAL_WIDTH = 2.0
SMALL_FOOT = (1.0, 1.0)
CHANNEL_START = 4.0
CHANNEL_SPACE = 2.5

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("komra")


def fail(message):
    print("error: " + message, flush=True)
    sys.exit(1)


def um(value):
    return int(round(value / layout.dbu))


def snap(value):
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return db.Box(um(snap(min(x1, x2))), um(snap(min(y1, y2))), um(snap(max(x1, x2))), um(snap(max(y1, y2))))


def centred(x, y, width, height):
    return dbox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def index(number, datatype=0):
    return layout.layer(number, datatype)


class Block:
    """One drawn leaf block, read from its GDS into a child cell of the top cell."""

    def __init__(self, name):
        path = os.path.join(GDS, name + ".gds")
        if not os.path.isfile(path):
            fail("%s is missing, draw the leaf blocks first" % os.path.relpath(path, ROOT))
        source = db.Layout()
        source.read(path)
        tops = [cell for cell in source.top_cells() if cell.name == name]
        if len(tops) != 1:
            fail("%s has no top cell %s" % (path, name))
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(tops[0])
        self.trans = db.Trans()
        self.cache = {}
        # Read each port's label from the block's top cell
        self.labels = {}
        for number, metal in METAL_OF.items():
            for shape in self.cell.shapes(index(number, TEXT)).each():
                if shape.is_text():
                    disp = shape.text.trans.disp
                    self.labels.setdefault(shape.text.string, []).append((metal, db.Point(disp.x, disp.y)))

    def place(self, trans):
        self.trans = trans
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def region(self, number):
        if number not in self.cache:
            shapes = db.Region(self.cell.begin_shapes_rec(index(number)))
            self.cache[number] = shapes.merged().transformed(self.trans)
        return self.cache[number]

    def label(self, name):
        """Return the metal and the top-frame point of a port's label."""
        if name not in self.labels:
            fail("%s has no label %s" % (self.name, name))
        metal, point = self.labels[name][0]
        return metal, self.trans * point

    def net(self, name):
        """Trace the metal of a labelled net through the cuts, as regions on each metal."""
        metal, point = self.label(name)
        seed = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found = {m: db.Region() for m in METALS}
        found[metal] = self.region(LAYER[metal]).interacting(seed)
        if found[metal].is_empty():
            fail("label %s of %s lies on no %s" % (name, self.name, metal))
        growing = True
        while growing:
            growing = False
            for lower, upper in zip(METALS, METALS[1:]):
                cuts = self.region(CUT_ABOVE[lower])
                for here, there in ((lower, upper), (upper, lower)):
                    joined = cuts.interacting(found[here])
                    more = self.region(LAYER[there]).interacting(joined) - found[there]
                    if not more.is_empty():
                        found[there] = (found[there] + more).merged()
                        growing = True
        return found


class Net:
    """The pins of one top-level net, with the shapes drawn for it."""

    def __init__(self, name, pins):
        self.name = name
        self.pins = pins
        self.metal = {m: db.Region() for m in METALS}
        for block, label in pins:
            for m, shapes in block.net(label).items():
                self.metal[m] = (self.metal[m] + shapes).merged()


blocks = {}
children = {}
drawn = {m: [] for m in METALS}
cut_shapes = []
feet = []
MIRRORED = {"colp"}
MIRROR_SOURCE = [None]


def obstacles(net, metal, window):
    """Shapes on a metal within a window that belong to other nets, children and top cell alike."""
    if metal not in children:
        merged = db.Region()
        for block in blocks.values():
            merged += block.region(LAYER[metal])
        children[metal] = merged.merged()
    near = children[metal].interacting(window)
    others = (near - net.metal[metal]) & window
    for name, shapes in drawn[metal]:
        if name != net.name:
            others += shapes & window
    return others


def draw(net, metal, box):
    top.shapes(index(LAYER[metal])).insert(box)
    drawn[metal].append((net.name, db.Region(box)))
    net.metal[metal] += db.Region(box)


def cuts(lower, low_pad, high_pad, dry=False):
    """Fill the box shared by two pads with an array of the cut above lower; return the count."""
    size, space, enclose_low, enclose_high = CUT_RULE[lower]
    box = low_pad.enlarged(-um(enclose_low), -um(enclose_low)) & high_pad.enlarged(-um(enclose_high),
                                                                                   -um(enclose_high))
    if box.empty():
        return 0
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    columns = int((width + space) / (size + space) + 1e-6)
    rows = int((height + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1 or dry:
        return max(columns, 0) * max(rows, 0)
    centre = box.center()
    x0 = centre.x * layout.dbu - (columns * size + (columns - 1) * space) / 2
    y0 = centre.y * layout.dbu - (rows * size + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(x0 + column * (size + space))
            y = snap(y0 + row * (size + space))
            cut_shapes.append((CUT_ABOVE[lower], dbox(x, y, x + size, y + size)))
    return columns * rows


def pads(foot, lower, upper):
    """Return the pad of each metal from lower to upper over a foot box."""
    result = {}
    for metal in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        grow_x = max(0, um(PAD_MIN[metal]) - foot.width()) // 2
        grow_y = max(0, um(PAD_MIN[metal]) - foot.height()) // 2
        result[metal] = foot.enlarged(grow_x, grow_y) if metal != lower else foot
    return result


def fits(net, foot, lower, upper):
    """Say whether a stack from lower to upper over the foot stays clear of other nets."""
    stack = pads(foot, lower, upper)
    for metal in list(stack)[1:]:
        keep = db.Region(stack[metal]).sized(um(CLEARANCE[metal]))
        if not obstacles(net, metal, keep).is_empty():
            return False
        # Keep a mirrored net clear of its own mirror image
        if net.name in MIRRORED and min(abs(stack[metal].left), abs(stack[metal].right)) < um(CLEARANCE[metal] / 2):
            return False
        if net.name in MIRRORED and stack[metal].left < 0 < stack[metal].right:
            return False
        if not spaced(net, metal, db.Region(stack[metal])):
            return False
    return True


def grid(low, high, step):
    """Return the points on whole steps from the origin between low and high, or the middle of a narrow span."""
    if high < low:
        return []
    first = -(-low // step) * step
    points = list(range(first, high + 1, step))
    return points or [(low + high) // 2]


def candidates(source, toward, sizes, upper, radius=None, necks=False):
    """List possible feet on or beside a pin's own metal, nearest the point toward first."""
    found = []
    step = um(STEP)
    reach = um(NECK)
    for metal in METALS[:METALS.index(upper) + 1]:
        parts = []
        for polygon in source[metal].each():
            parts += [trapezoid.bbox() for trapezoid in polygon.decompose_trapezoids()]
        for bounds in parts:
            for width, height in sizes:
                # Skip feet too small to enclose a cut of the via above
                if metal != upper and min(width, height) < CUT_RULE[metal][0] + 2 * CUT_RULE[metal][2] - 1e-6:
                    continue
                half_w, half_h = um(width / 2), um(height / 2)
                # Keep the grid on whole steps from the origin, so that mirror images find mirror feet
                window = db.Box(-10 ** 9, -10 ** 9, 10 ** 9, 10 ** 9)
                if radius is not None:
                    # Look only near the point of this part nearest the aim
                    x0 = min(max(toward.x, bounds.left), bounds.right)
                    y0 = min(max(toward.y, bounds.bottom), bounds.top)
                    window = db.Box(x0 - um(radius), y0 - um(radius), x0 + um(radius), y0 + um(radius))
                inner_x = grid(max(bounds.left + half_w, window.left), min(bounds.right - half_w, window.right), step)
                inner_y = grid(max(bounds.bottom + half_h, window.bottom), min(bounds.top - half_h, window.top), step)
                outer_x = grid(max(bounds.left - reach - half_w, window.left),
                               min(bounds.right + reach + half_w, window.right), step)
                outer_y = grid(max(bounds.bottom - reach - half_h, window.bottom),
                               min(bounds.top + reach + half_h, window.top), step)
                points = [(x, y) for x in inner_x for y in outer_y] + [(x, y) for x in outer_x for y in inner_y]
                for x, y in set(points):
                    foot = db.Box(x - half_w, y - half_h, x + half_w, y + half_h)
                    neck = None
                    if not foot.overlaps(bounds) and not necks:
                        continue
                    if not foot.overlaps(bounds):
                        # Join a foot beside the metal by a straight neck
                        if bounds.left <= x <= bounds.right:
                            low, high = sorted((foot.bottom if y > bounds.top else foot.top,
                                                bounds.top if y > bounds.top else bounds.bottom))
                            neck = db.Box(x - um(NECK_WIDTH / 2), low, x + um(NECK_WIDTH / 2), high)
                        else:
                            low, high = sorted((foot.left if x > bounds.right else foot.right,
                                                bounds.right if x > bounds.right else bounds.left))
                            neck = db.Box(low, y - um(NECK_WIDTH / 2), high, y + um(NECK_WIDTH / 2))
                    if neck is not None and 0 < max(neck.width(), neck.height()) < um(SPACE[metal]):
                        continue
                    distance = (abs(x - toward.x) + abs(y - toward.y)) * layout.dbu
                    # Prefer the higher metals by 1 um a level, feet on the metal, then the larger feet
                    cost = distance + 1.0 * (METALS.index(upper) - METALS.index(metal))
                    if neck is not None or not foot.inside(bounds):
                        cost += 2.0 + 2.0 * max(neck.width(), neck.height()) * layout.dbu if neck else 2.0
                    found.append((round(cost, 3), -width * height, abs(x), y, metal, width, height, x, neck))
    found.sort(key=lambda item: item[:4])
    return [(metal, width, height, x, y, neck) for _, _, _, y, metal, width, height, x, neck in found]


def widening(source, toward, sizes, upper, necks):
    """Yield the candidates near the aim first, then from wider windows."""
    seen = set()
    for radius in SEARCH_RADII:
        for item in candidates(source, toward, sizes, upper, radius, necks):
            key = item[:5]
            if key not in seen:
                seen.add(key)
                yield item


def foot_clear(net, source, metal, foot, neck):
    """Say whether the foot and its neck, where they leave the pin's metal, keep clear of other nets."""
    added = db.Region(foot) - source[metal]
    if neck is not None:
        added += db.Region(neck)
    if net.name in MIRRORED:
        # Take the mirror image only where it lands on the mirror net's own metal
        image = (db.Region(foot) + (db.Region(neck) if neck is not None else db.Region())).transformed(
            db.Trans(db.Trans.M90))
        if image.interacting(MIRROR_SOURCE[0][metal]).is_empty():
            return False
        if (db.Region(foot) - source[metal]).is_empty() and not (image - MIRROR_SOURCE[0][metal]).is_empty():
            return False
    if added.is_empty():
        return True
    if net.name in MIRRORED and added.bbox().left < um(CLEARANCE[metal] / 2):
        return False
    if not all(clear(net, metal, polygon.bbox()) for polygon in added.merged().each()):
        return False
    return spaced(net, metal, added)


def spaced(net, metal, added):
    """Say whether new metal leaves no gap or notch under the least space to the net's own metal."""
    space = SPACE[metal]
    window = added.bbox().enlarged(um(3 * space + 1), um(3 * space + 1))
    local = (net.metal[metal] & db.Region(window)) + added
    local.merge()
    faults = local.space_check(um(space)).polygons() + local.notch_check(um(space)).polygons()
    return faults.interacting(added.sized(um(space))).is_empty()


def carries(stack, current):
    """Say whether every cut level of a stack holds a DC current in mA."""
    names = list(stack)
    for lower, higher in zip(names, names[1:]):
        if cuts(lower, stack[lower], stack[higher], dry=True) * CUT_CURRENT[lower] < current:
            return False
    return True


def land(net, source, toward, sizes, upper, check=None, current=0.0):
    """Draw a via stack from a pin's own metal up to upper, as near toward as the blocks allow."""
    for metal, width, height, x, y, neck in widening(source, toward, sizes, upper, net.name in NECKED):
        foot = db.Box(x - um(width / 2), y - um(height / 2), x + um(width / 2), y + um(height / 2))
        if not foot_clear(net, source, metal, foot, neck) or not fits(net, foot, metal, upper):
            continue
        stack = pads(foot, metal, upper)
        if not carries(stack, current):
            continue
        if check is not None and not check(stack[upper]):
            continue
        names = list(stack)
        for lower, higher in zip(names, names[1:]):
            if cuts(lower, stack[lower], stack[higher]) == 0:
                fail("no cut fits between %s and %s for %s" % (lower, higher, net.name))
        if not (db.Region(foot) - source[metal]).is_empty():
            draw(net, metal, foot)
        if neck is not None:
            draw(net, metal, neck)
        for metal_name in names[1:]:
            draw(net, metal_name, stack[metal_name])
        feet.append((net.name, metal, foot))
        return stack[upper]
    fail("no landing for %s up to %s near %.2f, %.2f" % (net.name, upper, toward.x * layout.dbu,
                                                          toward.y * layout.dbu))


def fits_anywhere(net, source, toward, upper):
    """Say whether some foot of a pin takes a stack up to upper."""
    for metal, width, height, x, y, neck in widening(source, toward, COLLECTOR_FEET, upper, net.name in NECKED):
        foot = db.Box(x - um(width / 2), y - um(height / 2), x + um(width / 2), y + um(height / 2))
        if foot_clear(net, source, metal, foot, neck) and fits(net, foot, metal, upper):
            return True
    return False


def clear(net, metal, box, margin=None):
    keep = db.Region(box).sized(um(CLEARANCE[metal] if margin is None else margin))
    return obstacles(net, metal, keep).is_empty()


def segment(x1, y1, x2, y2, width, end=None):
    end = width / 2 if end is None else end
    if abs(x1 - x2) < 1e-6:
        return dbox(x1 - width / 2, min(y1, y2) - end, x1 + width / 2, max(y1, y2) + end)
    if abs(y1 - y2) < 1e-6:
        return dbox(min(x1, x2) - end, y1 - width / 2, max(x1, x2) + end, y1 + width / 2)
    fail("a wire is not straight")


def wire(net, metal, x1, y1, x2, y2, width, end=None):
    """Draw a straight wire between two points in um, failing where it meets another net."""
    box = segment(x1, y1, x2, y2, width, end)
    if not clear(net, metal, box):
        fail("%s wire on %s at %s meets another net" % (net.name, metal, box.to_dtype(layout.dbu)))
    draw(net, metal, box)
    return abs(x2 - x1) + abs(y2 - y1)


def centre_of(box):
    return box.center().x * layout.dbu, box.center().y * layout.dbu


def pin(name, metal, box):
    """Label a top-level pin with its shape and text on a piece of metal in the top cell."""
    top.shapes(index(LAYER[metal])).insert(box)
    top.shapes(index(LAYER[metal], PIN)).insert(box)
    text = db.Text(name, db.Trans(box.center() - db.Point()))
    top.shapes(index(LAYER[metal], TEXT)).insert(text)


# Blocks
print("reading the blocks")
for name, _ in STACK:
    blocks[name] = Block(name)

# Stack the blocks from the bottom, each centred on x = 0
print("placing the blocks")
level = 0.0
for name, orientation in STACK:
    block = blocks[name]
    outline = block.cell.bbox().transformed(db.Trans(ORIENTATIONS[orientation]))
    shift = db.Vector(-outline.center().x, um(level) - outline.bottom)
    block.place(db.Trans(ORIENTATIONS[orientation], shift))
    placed = block.cell.bbox().transformed(block.trans)
    print("  %-13s %-4s at %8.2f, %8.2f, %.1f by %.1f um" % (name, orientation, shift.x * layout.dbu,
                                                           shift.y * layout.dbu, placed.width() * layout.dbu,
                                                           placed.height() * layout.dbu))
    level = placed.top * layout.dbu + GAP
core, bias, output, cmfb = (blocks[name] for name in ("komra_core", "komra_bias", "komra_output", "komra_cmfb"))
half_width = max(max(abs(b.cell.bbox().transformed(b.trans).left), b.cell.bbox().transformed(b.trans).right)
                 for b in blocks.values()) * layout.dbu

# Tail
# Take the tail from the core's tail bus down over the followers to the bias's tail line on
# two TopMetal2 straps, one each side, clear of colp and coln.
print("drawing the nets")
tail = Net("tail", [(core, "tail"), (bias, "tail")])
for side in (1, -1):
    _, point = core.label("tail")
    upper = land(tail, core.net("tail"), db.Point(um(side * TAIL_X), point.y), [TAIL_FOOT], "tm2",
                 current=CURRENT[("komra_core", "tail")])
    lower = land(tail, bias.net("tail"), db.Point(um(side * TAIL_X), bias.label("tail")[1].y), [TAIL_FOOT], "tm2",
                 current=CURRENT[("komra_bias", "tail")])
    x1, y1 = centre_of(upper)
    x2, y2 = centre_of(lower)
    wire(tail, "tm2", x1, y1, x1, y2, TAIL_WIDTH)
    if abs(x2 - x1) > 1e-6:
        wire(tail, "tm2", x1, y2, x2, y2, TAIL_WIDTH)

# Collector lines
# Land colp on TopMetal2 at the point of each block nearest the next block's landing, and
# run it on TopMetal2 with the least length, down from the core to the followers and up from
# the core to the sense resistors. coln is its mirror image.
COLLECTOR_FEET = [(2.0, 2.0), (2.0, 0.8), (0.8, 2.0), (0.8, 0.8), (0.62, 0.62)]
JOG_LENGTH = 3.0
MIRROR = {"colp": "coln"}
# Run colp 6 um from the axis, since colp and coln swing in opposite phase and their coupling
# counts twice. At the least length they would run 2.5 um apart. Lanes at 3, 4.5, 6, 7 and 9 um
# gave 9.48, 9.51, 9.55, 9.54 and 9.52 GHz of HG bandwidth at slow_hot on the extracted IP.
LANE = 6.0


def land_apart(net, block, label, toward):
    """Land a collector line on TopMetal2, first jogging it out on Metal5 where its pin is too near the axis."""
    source = block.net(label)
    MIRROR_SOURCE[0] = block.net(MIRROR[label])
    if fits_anywhere(net, source, toward, "tm2"):
        return land(net, source, toward, COLLECTOR_FEET, "tm2")
    # Jog outwards on Metal5, away from the mirror net, to where a TopMetal2 pad fits
    foot = land(net, source, block.label(label)[1], COLLECTOR_FEET, "m5")
    x, y = centre_of(foot)
    side = 1 if x > 0 else -1
    wire(net, "m5", x, y, x + side * JOG_LENGTH, y, PAD_MIN["m5"])
    jog = {m: db.Region() for m in METALS}
    jog["m5"] = db.Region(segment(x, y, x + side * JOG_LENGTH, y, PAD_MIN["m5"]))
    MIRROR_SOURCE[0] = {m: region.transformed(db.Trans(db.Trans.M90)) for m, region in jog.items()}
    return land(net, jog, toward, [(0.62, 0.62)], "tm2")


def run(net, start, end, width):
    """Join two landings on TopMetal2 along a lane off the axis, and return the length."""
    x1, y1 = centre_of(start)
    x2, y2 = centre_of(end)
    lane = max(x1, x2, LANE)
    length = 0.0
    for xa, ya, xb, yb in ((x1, y1, lane, y1), (lane, y1, lane, y2), (lane, y2, x2, y2)):
        if abs(xb - xa) + abs(yb - ya) > 1e-6:
            length += wire(net, "tm2", xa, ya, xb, yb, width)
    return length


colp = Net("colp", [(core, "colp"), (output, "colp"), (cmfb, "colp")])
marks = ({m: len(drawn[m]) for m in METALS}, len(cut_shapes), len(feet))
core_box = core.cell.bbox().transformed(core.trans)
at_output = land_apart(colp, output, "colp", db.Point(0, core_box.bottom))
at_core_low = land_apart(colp, core, "colp", at_output.center())
at_cmfb = land_apart(colp, cmfb, "colp", db.Point(0, core_box.top))
at_core_high = land_apart(colp, core, "colp", at_cmfb.center())
down = run(colp, at_core_low, at_output, SIGNAL_WIDTH)
up = run(colp, at_core_high, at_cmfb, SIGNAL_WIDTH)

# Draw coln as the mirror image of colp, on coln's own metal in each block
coln = Net("coln", [(core, "coln"), (output, "coln"), (cmfb, "coln")])
mirror = db.Trans(db.Trans.M90)
for metal in METALS:
    for name, shapes in drawn[metal][marks[0][metal]:]:
        image = shapes.bbox().transformed(mirror)
        if not clear(coln, metal, image):
            fail("the mirror image of colp meets another net on %s at %s" % (metal, image.to_dtype(layout.dbu)))
        draw(coln, metal, image)
for name, metal, foot in feet[marks[2]:]:
    image = foot.transformed(mirror)
    if not (db.Region(image) - coln.metal[metal]).is_empty():
        fail("the mirror image of a colp landing at %s is not on coln" % image.to_dtype(layout.dbu))
for number, box in cut_shapes[marks[1]:]:
    cut_shapes.append((number, box.transformed(mirror)))
print("  colp and coln each run %.2f um on TopMetal2 down to the followers and %.2f um up to the sense"
      " resistors, mirror images of each other" % (down, up))
for place, box in (("core, lower", at_core_low), ("followers", at_output), ("core, upper", at_core_high),
                   ("sense resistors", at_cmfb)):
    print("  colp lands at %.2f, %.2f at the %s" % (centre_of(box) + (place,)))

# Links between the followers and the bias
# Take lssink, and regsink with passgate, straight across the gap on Metal3 from the
# followers' pin row onto the bias's collector risers.
gap_y = (output.cell.bbox().transformed(output.trans).bottom * layout.dbu
         + bias.cell.bbox().transformed(bias.trans).top * layout.dbu) / 2
for name, labels in (("lssink", ["lssink"]), ("regsink", ["regsink", "passgate"])):
    net = Net(name, [(output, label) for label in labels] + [(bias, name)])
    metal, target = bias.label(name)
    tx, ty = target.x * layout.dbu, target.y * layout.dbu
    for label in labels:
        pin_metal, point = output.label(label)
        if pin_metal != "m3" or metal != "m2":
            fail("the %s link expects the followers' pin on Metal3 and the bias's on Metal2" % name)
        px, py = point.x * layout.dbu, point.y * layout.dbu
        wire(net, "m3", px, py, px, gap_y, LINK_WIDTH)
        wire(net, "m3", px, gap_y, tx, gap_y, LINK_WIDTH)
    wire(net, "m3", tx, gap_y, tx, ty, LINK_WIDTH)
    via = centred(tx, ty, 0.5, 0.5)
    if not (db.Region(via) - bias.net(name)["m2"]).is_empty():
        fail("the %s link does not land on the bias's riser" % name)
    cuts("m2", via, via)

# Channels beside the blocks
# Run each net between blocks in a TopMetal1 channel outside the blocks on its own side, and
# reach each pin on TopMetal2 from a landing as near the channel as the block allows. The
# supplies have a channel on both sides, vcc joined by a bar over the top and gnd by a bar
# under the bottom.
CHANNELS = {
    1: [("outp", SINK_WIDTH), ("otatail", SIGNAL_WIDTH), ("steer", SIGNAL_WIDTH), ("ccm", SIGNAL_WIDTH),
        ("vcc", SUPPLY_WIDTH), ("gnd", SUPPLY_WIDTH)],
    -1: [("outn", SINK_WIDTH), ("vcc", SUPPLY_WIDTH), ("gnd", SUPPLY_WIDTH)],
}
NETS = {
    "outp": ([(output, "outp"), (bias, "sinkp")], SINK_FOOT),
    "outn": ([(output, "outn"), (bias, "sinkn")], SINK_FOOT),
    "otatail": ([(cmfb, "otatail"), (bias, "otatail")], SMALL_FOOT),
    "steer": ([(cmfb, "steer"), (bias, "steer")], SMALL_FOOT),
    "ccm": ([(cmfb, "ccm"), (output, "ccm")], SMALL_FOOT),
    "vcc": ([(core, "vcc"), (output, "vcc"), (cmfb, "vcc"), (bias, "vcc")], SUPPLY_FOOT),
    "gnd": ([(core, "gnd"), (output, "gnd"), (cmfb, "gnd"), (bias, "gnd")], SUPPLY_FOOT),
}
CHANNELS_OF = {}
for side, entries in CHANNELS.items():
    for name, _ in entries:
        CHANNELS_OF.setdefault(name, []).append(side)
channel_x = {}
for side, entries in CHANNELS.items():
    x = half_width + CHANNEL_START
    for name, width in entries:
        channel_x[(name, side)] = side * (x + width / 2)
        x += width + CHANNEL_SPACE

# Take the followers' outputs out sideways on their own metals, since their base lines run
# over the output lines on Metal5 and leave no room for a via stack over them


def side_exit(net, block, label, x_channel, width):
    """Extend a pin's line on each of its metals out to its channel and land it there on TopMetal1."""
    metal, point = block.label(label)
    source = block.net(label)
    parts = [trapezoid.bbox() for polygon in source[metal].each() for trapezoid in polygon.decompose_trapezoids()]
    part = next((box for box in parts if box.contains(point)), None)
    if part is None:
        fail("the label %s of %s lies on no line" % (label, block.name))
    side = 1 if x_channel > 0 else -1
    edge = part.right if side > 0 else part.left
    reach = um(x_channel + side * width / 2)
    extension = db.Box(min(edge, reach), part.bottom, max(edge, reach), part.top)
    metals = [m for m in METALS[:METALS.index("m5")] if (db.Region(part) - source[m]).is_empty()]
    if part.height() * layout.dbu * WIRE_CURRENT * len(metals) < CURRENT[(block.name, label)]:
        fail("the side exit of %s is too narrow for its current" % label)
    # Hold the extension to the least space only, since it continues a line of the block
    for layer in metals:
        if not clear(net, layer, extension, SPACE[layer]):
            fail("the side exit of %s on %s meets another net" % (label, layer))
        draw(net, layer, extension)
    foot = db.Box(um(x_channel - width / 2), part.bottom, um(x_channel + width / 2), part.top)
    stack = {m: foot for m in METALS[METALS.index(metals[-1]):METALS.index("tm1") + 1]}
    if not carries(stack, CURRENT[(block.name, label)]):
        fail("the side exit of %s holds too few cuts for its current" % label)
    names = list(stack)
    for lower, higher in zip(names, names[1:]):
        cuts(lower, stack[lower], stack[higher])
    for layer in names[1:]:
        if not clear(net, layer, foot):
            fail("the side exit of %s on %s meets another net" % (label, layer))
        draw(net, layer, foot)
    for lower, upper in zip(metals, metals[1:]):
        cuts(lower, extension, extension)
    return centre_of(foot)[1]


SIDE_EXITS = {("komra_output", "outp"), ("komra_output", "outn")}

# Take otatail, which leaves the bias beside the sink line, down through the bias to a track
# under it
bias_bottom = bias.cell.bbox().transformed(bias.trans).bottom * layout.dbu
DOWN = [(bias, "otatail")]
track_y = {}
level = bias_bottom - CHANNEL_START
for block, label in DOWN:
    track_y[label] = level - SIGNAL_WIDTH / 2
    level -= SIGNAL_WIDTH + CHANNEL_SPACE
nets = {}
spans = {}
for name, (pins, foot_size) in NETS.items():
    net = Net(name, pins)
    nets[name] = net
    for block, label in pins:
        source = block.net(label)
        reach = db.Region()
        for shapes in source.values():
            reach += shapes
        reach = reach.bbox()
        # Feed a pin from each side that its metal reaches
        sides = [side for side in (1, -1) if (name, side) in channel_x
                 and (reach.center().x * side > -reach.width() / 4 or len(CHANNELS_OF[name]) == 1)]
        if not sides:
            fail("pin %s of %s has no channel on its side" % (label, block.name))
        _, point = block.label(label)
        sizes = [foot_size, (foot_size[1], foot_size[0]), SMALL_FOOT, (0.6, 0.6), (0.4, 0.4)]
        for side in sides:
            x_channel = channel_x[(name, side)]
            width = dict(CHANNELS[side])[name]
            if (block.name, label) in SIDE_EXITS:
                y = side_exit(net, block, label, x_channel, width)
                spans.setdefault((name, side), []).append(y)
                continue
            if (block, label) in DOWN:
                y_track = track_y[label]

                def down_clear(head):
                    x, y = centre_of(head)
                    return (clear(net, "tm2", segment(x, y, x, y_track, width))
                            and clear(net, "tm2", segment(x, y_track, x_channel, y_track, width)))

                head = land(net, source, db.Point(point.x, um(bias_bottom)), sizes, "tm2", down_clear)
                x, y = centre_of(head)
                wire(net, "tm2", x, y, x, y_track, width)
                wire(net, "tm2", x, y_track, x_channel, y_track, width)
                y, stub = y_track, width
            else:
                def side_clear(head):
                    x, y = centre_of(head)
                    stub = head.height() * layout.dbu
                    return clear(net, "tm2", segment(x, y, x_channel, y, stub, max(stub, width) / 2))

                head = land(net, source, db.Point(um(x_channel), point.y), sizes, "tm2", side_clear,
                            CURRENT.get((block.name, label), 0.0) / len(sides))
                x, y = centre_of(head)
                stub = head.height() * layout.dbu
                wire(net, "tm2", x, y, x_channel, y, stub, end=max(stub, width) / 2)
            crossing = centred(x_channel, y, width, stub)
            cuts("tm1", crossing, crossing)
            spans.setdefault((name, side), []).append(y)

# Draw each channel over the span of its stubs, the supplies out to their bars
outline = top.bbox()
bar_y = {"vcc": outline.top * layout.dbu + 2 * CHANNEL_START, "gnd": outline.bottom * layout.dbu - 2 * CHANNEL_START}
for (name, side), ys in spans.items():
    width = dict(CHANNELS[side])[name]
    x = channel_x[(name, side)]
    low, high = min(ys) - 1.0, max(ys) + 1.0
    if name in bar_y:
        low, high = min(low, bar_y[name]), max(high, bar_y[name])
    wire(nets[name], "tm1", x, low, x, high, width, end=0.0)
    spans[(name, side)] = (low, high)
for name, y in bar_y.items():
    left, right = channel_x[(name, -1)], channel_x[(name, 1)]
    wire(nets[name], "tm1", left, y, right, y, SUPPLY_WIDTH, end=SUPPLY_WIDTH / 2)

# Cuts
for number, box in cut_shapes:
    top.shapes(index(number)).insert(box)

# Pins of the top level
# Label the inputs, HG, IREF and VCMI on the block's own metal at its label, the outputs at
# the top of their channels, and the supplies at the middle of their bars.
for name, block in (("inp", core), ("inn", core), ("hg", core), ("iref", bias), ("vcmi", cmfb)):
    metal, point = block.label(name)
    source = block.net(name)
    box = db.Box(point.x - um(0.1), point.y - um(0.1), point.x + um(0.1), point.y + um(0.1))
    if not (db.Region(box) - source[metal]).is_empty():
        fail("the label %s of %s is not inside its metal" % (name, block.name))
    pin(name, metal, box)
for name, side in (("outp", 1), ("outn", -1)):
    width = dict(CHANNELS[side])[name]
    _, high = spans[(name, side)]
    pin(name, "tm1", centred(channel_x[(name, side)], high - width, width, 2 * width))
for name, y in bar_y.items():
    pin(name, "tm1", centred(0.0, y, 2 * SUPPLY_WIDTH, SUPPLY_WIDTH))

# Inner net names
# Copy each block's labels of inner nets into the top cell under the instance's name in
# circuit/komra.sp, such as xcore_ep1, since the flat extraction keeps only the top cell's
# names and the benches' operating point guesses name these nets.
instances = {}
ports = {}
for line in open(os.path.join(ROOT, "circuit", "komra.sp")):
    fields = line.split()
    if fields and fields[0].lower().startswith("x") and fields[-1] in blocks:
        instances[fields[-1]] = fields[0].lower()
for name in blocks:
    for line in open(os.path.join(ROOT, "circuit", name + ".sp")):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports[name] = set(fields[2:])
for name, block in blocks.items():
    if name not in instances or name not in ports:
        fail("circuit/komra.sp or circuit/%s.sp does not name %s" % (name, name))
    for text, places in block.labels.items():
        if text in ports[name]:
            continue
        for metal, point in places:
            label = db.Text("%s_%s" % (instances[name], text), db.Trans(block.trans * point - db.Point()))
            top.shapes(index(LAYER[metal], TEXT)).insert(label)

# Write the GDS
os.makedirs(GDS, exist_ok=True)
layout.write(OUTPUT)
outline = top.bbox()
print("wrote %s, %.1f x %.1f um" % (os.path.relpath(OUTPUT, ROOT), outline.width() * layout.dbu,
                                    outline.height() * layout.dbu))
