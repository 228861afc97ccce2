# Wire current check

import argparse
import collections
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import klayout.db as db
import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from komra import raw as komra_raw  # noqa: E402

BLOCKS = ["komra_core", "komra_bias", "komra_output", "komra_cmfb"]

# Metals of the SG13G2 Process Specification
# The sheet resistance is the target of section 2.13, in ohms. The rating of section 2.15, for
# 11 years at 105 C, is a fixed current up to a width and a current per um of width above it.
Metal = collections.namedtuple("Metal", "layer sheet narrow_width narrow_current density")
METALS = {
    "Metal1": Metal((8, 0), 0.110, 0.36, 0.36e-3, 1.0e-3),
    "Metal2": Metal((10, 0), 0.088, 0.30, 0.6e-3, 2.0e-3),
    "Metal3": Metal((30, 0), 0.088, 0.30, 0.6e-3, 2.0e-3),
    "Metal4": Metal((50, 0), 0.088, 0.30, 0.6e-3, 2.0e-3),
    "Metal5": Metal((67, 0), 0.088, 0.30, 0.6e-3, 2.0e-3),
    "TopMetal1": Metal((126, 0), 0.018, 0.0, 0.0, 15e-3),
    "TopMetal2": Metal((134, 0), 0.011, 0.0, 0.0, 16e-3),
}

# Cuts, with the resistance of section 2.14 and the rating of section 2.15, each for one cut
Cut = collections.namedtuple("Cut", "layer lower upper resistance rating")
CUTS = {
    "Via1": Cut((19, 0), "Metal1", "Metal2", 9.0, 0.4e-3),
    "Via2": Cut((29, 0), "Metal2", "Metal3", 9.0, 0.4e-3),
    "Via3": Cut((49, 0), "Metal3", "Metal4", 9.0, 0.4e-3),
    "Via4": Cut((66, 0), "Metal4", "Metal5", 9.0, 0.4e-3),
    "TopVia1": Cut((125, 0), "Metal5", "TopMetal1", 2.2, 1.4e-3),
    "TopVia2": Cut((133, 0), "TopMetal1", "TopMetal2", 1.1, 10e-3),
}
CONTACT_RATING = 0.3e-3

# Device limits for the contact bars that the kit's cells draw
# rppd takes 1.2 mA per um of width (section 2.8), and npn13G2 3.5 mA of collector current for
# each 0.07 by 0.9 um emitter (section 3.1).
RPPD_DENSITY = 1.2e-3
NPN_CURRENT = 3.5e-3

# Other layers
CONTACT, ACTIVE, PSD, GATPOLY, NWELL, THICK_OXIDE = (6, 0), (1, 0), (14, 0), (5, 0), (31, 0), (44, 0)
EMITTER, MIM, VMIM, RPPD_BODY, DEVICE_TEXT = (33, 0), (36, 0), (129, 0), (128, 0), (63, 0)
PIN, TEXT = 2, 25
# Top-cell layers that carry no DC current, the diffusion, wells and poly of ties and gates
QUIET_LAYERS = {CONTACT, ACTIVE, PSD, GATPOLY, NWELL, THICK_OXIDE}
MOS_MODELS = {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos"}


class Unjudged(Exception):
    """A part of a block that the check cannot judge, which fails the check."""


def microns(value):
    return value * 0.001


def box_text(box):
    return f"{microns(box.left):.2f},{microns(box.bottom):.2f} to {microns(box.right):.2f},{microns(box.top):.2f}"


def rating(metal, width):
    """Return the rated current in A of a section across metal that is width um long."""
    spec = METALS[metal]
    if width <= spec.narrow_width:
        return spec.narrow_current
    return spec.density * width


def region(cell, layer, trans=None):
    """Return the shapes of a layer under cell, flattened, in the cell's or trans's frame."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    return shapes.transformed(trans) if trans is not None else shapes


def boxes(shapes):
    """Return the boxes of a region, failing on any shape that is not a box."""
    result = []
    for polygon in shapes.each():
        if not polygon.is_box():
            raise Unjudged(f"a shape at {box_text(polygon.bbox())} is not a rectangle")
        result.append(polygon.bbox())
    return result


# Mesh
@dataclasses.dataclass
class Grid:
    """The cells of one metal polygon, on grid lines through its corners and features."""
    metal: str
    box: db.Box
    xs: np.ndarray
    ys: np.ndarray
    node: np.ndarray


@dataclasses.dataclass
class CutNode:
    name: str
    box: db.Box
    node: int
    lower: list
    conductance: list
    grids: tuple


def grid_lines(values, low, high, step):
    """Return sorted grid lines from low to high through values, no further apart than step."""
    values = sorted({v for v in values if low <= v <= high} | {low, high})
    lines = [values[0]]
    for a, b in zip(values[:-1], values[1:]):
        count = math.ceil((b - a) / step)
        lines.extend(a + (b - a) * k // count for k in range(1, count))
        lines.append(b)
    return np.array(lines, dtype=np.int64)


class Mesh:
    """A resistor mesh of every metal and via of a cell, with the straight sections across its metal."""

    def __init__(self, cell, features, step=0.5):
        self.cell = cell
        self.grids = []
        self.cuts = []
        self.sections = []
        self.count = 0
        self._bounds = None
        if abs(cell.layout().dbu - 0.001) > 1e-9:
            raise Unjudged(f"the layout's database unit is {cell.layout().dbu} um, not 0.001 um")
        step_dbu = int(round(step / cell.layout().dbu))
        edges = []

        # Collect the boxes that each metal's grid must follow
        cut_boxes = {}
        for name, cut in CUTS.items():
            cut_boxes[name] = boxes(region(cell, cut.layer).merged())
        follow = {metal: list(features.get(metal, [])) for metal in METALS}
        for name, cut in CUTS.items():
            follow[cut.lower].extend(cut_boxes[name])
            follow[cut.upper].extend(cut_boxes[name])

        # Grid each metal polygon and join its cells
        for metal, spec in METALS.items():
            shapes = region(cell, spec.layer).merged()
            for polygon in shapes.each():
                if not polygon.is_rectilinear():
                    raise Unjudged(f"{metal} polygon at {box_text(polygon.bbox())} is not rectilinear")
                edges.extend(self._grid(metal, polygon, follow[metal], step_dbu))

        # Join the metals through each cut
        for name, cut in CUTS.items():
            for box in cut_boxes[name]:
                edges.extend(self._cut(name, cut, box))

        a = np.concatenate([e[0] for e in edges]) if edges else np.zeros(0, np.int64)
        b = np.concatenate([e[1] for e in edges]) if edges else np.zeros(0, np.int64)
        g = np.concatenate([e[2] for e in edges]) if edges else np.zeros(0)
        self.laplacian = scipy.sparse.coo_matrix(
            (np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
            shape=(self.count, self.count)).tocsc()
        adjacency = scipy.sparse.coo_matrix((np.ones(len(a)), (a, b)), shape=(self.count, self.count))
        _, self.net = scipy.sparse.csgraph.connected_components(adjacency, directed=False)
        self.factors = {}

    def _grid(self, metal, polygon, follow, step):
        bbox = polygon.bbox()
        xs = [p.x for p in polygon.each_point_hull()]
        ys = [p.y for p in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            xs.extend(p.x for p in polygon.each_point_hole(hole))
            ys.extend(p.y for p in polygon.each_point_hole(hole))
        for box in follow:
            if box.overlaps(bbox):
                xs.extend((box.left, box.right))
                ys.extend((box.bottom, box.top))
        xs = grid_lines(xs, bbox.left, bbox.right, step)
        ys = grid_lines(ys, bbox.bottom, bbox.top, step)

        # Mark the cells inside the polygon and number them
        inside = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            i0, i1 = np.searchsorted(xs, [box.left, box.right])
            j0, j1 = np.searchsorted(ys, [box.bottom, box.top])
            inside[i0:i1, j0:j1] = True
        node = np.full(inside.shape, -1, dtype=np.int64)
        node[inside] = np.arange(self.count, self.count + inside.sum())
        self.count += int(inside.sum())
        grid = Grid(metal, bbox, xs, ys, node)
        self.grids.append(grid)
        index = len(self.grids) - 1

        # Join neighbouring cells, and list the sections across the metal on each grid line
        sheet = METALS[metal].sheet
        dx, dy = np.diff(xs).astype(float), np.diff(ys).astype(float)
        edges = []
        for axis, (along, across) in enumerate(((dx, dy), (dy, dx))):
            cells = node if axis == 0 else node.T
            valid = (cells[:-1, :] >= 0) & (cells[1:, :] >= 0)
            spacing = (along[:-1] + along[1:]) / 2
            conductance = across[None, :] / (sheet * spacing[:, None])
            edges.append((cells[:-1, :][valid], cells[1:, :][valid], conductance[valid]))
            self._sections(index, axis, valid, across)
        return edges

    def _sections(self, index, axis, valid, across):
        """List each straight section across the metal, grouped into pieces of one width."""
        previous = {}
        for line in range(valid.shape[0]):
            row = np.concatenate(([False], valid[line], [False]))
            changes = np.flatnonzero(row[1:] != row[:-1])
            current = {}
            for j0, j1 in zip(changes[0::2], changes[1::2]):
                width = microns(float(across[j0:j1].sum()))
                piece = previous.get((j0, j1))
                if piece is None:
                    piece = len(self.sections)
                    self.sections.append({"grid": index, "axis": axis, "lines": [], "j0": j0, "j1": j1, "width": width})
                self.sections[piece]["lines"].append(line)
                current[(j0, j1)] = piece
            previous = current

    def _cut(self, name, cut, box):
        ends = []
        for metal in (cut.lower, cut.upper):
            nodes, areas, grids = self.locate(metal, box)
            if not nodes:
                raise Unjudged(f"the {name} cut at {box_text(box)} has no {metal} over it")
            ends.append((nodes, 2.0 / cut.resistance * np.array(areas) / sum(areas), grids[0]))
        node = self.count
        self.count += 1
        (lower, lower_g, lower_grid), (upper, upper_g, upper_grid) = ends
        self.cuts.append(CutNode(name, box, node, lower, lower_g, (lower_grid, upper_grid)))
        return [(np.array(lower), np.full(len(lower), node), lower_g),
                (np.full(len(upper), node), np.array(upper), upper_g)]

    def locate(self, metal, box):
        """Return the cells of metal under box, their overlap areas and their grids."""
        if self._bounds is None:
            self._bounds = {m: np.array([(i, g.box.left, g.box.bottom, g.box.right, g.box.top)
                                         for i, g in enumerate(self.grids) if g.metal == m] or np.zeros((0, 5)), dtype=np.int64)
                            for m in METALS}
        bounds = self._bounds[metal]
        near = bounds[(bounds[:, 1] < box.right) & (bounds[:, 3] > box.left) & (bounds[:, 2] < box.top) & (bounds[:, 4] > box.bottom)]
        nodes, areas, grids = [], [], []
        for index in near[:, 0]:
            grid = self.grids[index]
            xs, ys = grid.xs, grid.ys
            i0 = max(int(np.searchsorted(xs, box.left, "right")) - 1, 0)
            i1 = min(int(np.searchsorted(xs, box.right, "left")), len(xs) - 1)
            j0 = max(int(np.searchsorted(ys, box.bottom, "right")) - 1, 0)
            j1 = min(int(np.searchsorted(ys, box.top, "left")), len(ys) - 1)
            ox = np.minimum(xs[i0 + 1:i1 + 1], box.right) - np.maximum(xs[i0:i1], box.left)
            oy = np.minimum(ys[j0 + 1:j1 + 1], box.top) - np.maximum(ys[j0:j1], box.bottom)
            cells = grid.node[i0:i1, j0:j1]
            area = np.outer(ox, oy).astype(float)
            mask = (cells >= 0) & (area > 0)
            nodes.extend(int(n) for n in cells[mask])
            areas.extend(float(a) for a in area[mask])
            grids.extend([int(index)] * int(mask.sum()))
        return nodes, areas, grids

    def factor(self, net):
        """Return the nodes of a net and the factored conductance matrix with its first node grounded."""
        if net not in self.factors:
            nodes = np.flatnonzero(self.net == net)
            matrix = self.laplacian[nodes][:, nodes][1:, 1:]
            self.factors[net] = (nodes, scipy.sparse.linalg.splu(matrix.tocsc()) if len(nodes) > 1 else None)
        return self.factors[net]

    def solve(self, injection):
        """Return the node voltages for currents injected into the nodes, each net balanced."""
        voltage = np.zeros(self.count)
        for net in np.unique(self.net[np.flatnonzero(injection)]):
            nodes, lu = self.factor(net)
            local = injection[nodes]
            scale = np.abs(local).sum()
            if abs(local.sum()) > 1e-9 + 1e-6 * scale:
                where = self.net_box(net)
                raise Unjudged(f"the currents into the net at {where} do not balance: {local.sum() * 1e3:.4g} mA left over")
            if lu is not None:
                voltage[nodes[1:]] = lu.solve(local[1:])
        return voltage

    def net_box(self, net):
        for grid in self.grids:
            if grid.node.size and self.net[grid.node[grid.node >= 0][0]] == net:
                return f"{grid.metal} {box_text(grid.box)}"
        return "an isolated cut"

    def measure(self, voltage):
        """Return the current across every piece and through every via cut, in A."""
        flows = []
        for grid in self.grids:
            sheet = METALS[grid.metal].sheet
            dx, dy = np.diff(grid.xs).astype(float), np.diff(grid.ys).astype(float)
            pair = []
            for axis, (along, across) in enumerate(((dx, dy), (dy, dx))):
                cells = grid.node if axis == 0 else grid.node.T
                valid = (cells[:-1, :] >= 0) & (cells[1:, :] >= 0)
                spacing = (along[:-1] + along[1:]) / 2
                conductance = across[None, :] / (sheet * spacing[:, None])
                difference = voltage[np.where(valid, cells[:-1, :], 0)] - voltage[np.where(valid, cells[1:, :], 0)]
                flow = np.where(valid, np.abs(conductance * difference), 0.0)
                pair.append(np.concatenate((np.zeros((flow.shape[0], 1)), np.cumsum(flow, axis=1)), axis=1))
            flows.append(pair)
        pieces = np.zeros(len(self.sections))
        for index, section in enumerate(self.sections):
            total = flows[section["grid"]][section["axis"]]
            lines = section["lines"]
            pieces[index] = np.max(total[lines, section["j1"]] - total[lines, section["j0"]])
        cuts = np.array([float(np.dot(cut.conductance, voltage[cut.lower] - voltage[cut.node])) for cut in self.cuts])
        return pieces, cuts

    def section_box(self, section):
        grid = self.grids[section["grid"]]
        first, last = section["lines"][0], section["lines"][-1]
        if section["axis"] == 0:
            return db.Box(int(grid.xs[first]), int(grid.ys[section["j0"]]), int(grid.xs[last + 2]), int(grid.ys[section["j1"]]))
        return db.Box(int(grid.xs[section["j0"]]), int(grid.ys[first]), int(grid.xs[section["j1"]]), int(grid.ys[last + 2]))


def cut_groups(mesh, reach=0.6):
    """Group the cuts of each layer that join the same two polygons and lie within reach um."""
    reach_dbu = int(round(reach * 1000))
    buckets = collections.defaultdict(list)
    for index, cut in enumerate(mesh.cuts):
        buckets[(cut.name, cut.grids)].append(index)
    groups = []
    for members in buckets.values():
        parent = list(range(len(members)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        bins = collections.defaultdict(list)
        for k, index in enumerate(members):
            centre = mesh.cuts[index].box.center()
            bins[(centre.x // reach_dbu, centre.y // reach_dbu)].append(k)
        for (bx, by), ks in bins.items():
            for ox in (-1, 0, 1):
                for oy in (-1, 0, 1):
                    for k in ks:
                        for m in bins.get((bx + ox, by + oy), []):
                            if mesh.cuts[members[k]].box.enlarged(reach_dbu, reach_dbu).overlaps(mesh.cuts[members[m]].box):
                                parent[root(k)] = root(m)
        clusters = collections.defaultdict(list)
        for k, index in enumerate(members):
            clusters[root(k)].append(index)
        groups.extend(sorted(clusters.values()))
    return groups


# Devices, ties and ports
@dataclasses.dataclass
class Terminal:
    """Where a pin or a port meets its metal. A quiet terminal carries no DC current."""
    label: str
    metal: str
    boxes: list
    quiet: bool
    contacts: int = 0
    limit: float = 0.0
    limit_text: str = ""
    nodes: list = None
    weights: np.ndarray = None
    net: int = -1


@dataclasses.dataclass
class Device:
    name: str
    model: str
    params: str
    pins: list


def attach(mesh, terminals):
    """Find the mesh cells and the net of each terminal, weighted by the area it covers."""
    for terminal in terminals:
        nodes, areas = [], []
        for box in terminal.boxes:
            found, overlap, _ = mesh.locate(terminal.metal, box)
            nodes.extend(found)
            areas.extend(overlap)
        if not nodes:
            raise Unjudged(f"{terminal.label} meets no {terminal.metal}")
        nets = set(mesh.net[nodes])
        if len(nets) != 1:
            raise Unjudged(f"{terminal.label} meets {len(nets)} nets")
        terminal.nodes, terminal.weights = np.array(nodes), np.array(areas) / sum(areas)
        terminal.net = nets.pop()


def voltages(mesh, terminals, currents):
    """Return the mesh voltages for the current in A that enters at each terminal, by index."""
    injection = np.zeros(mesh.count)
    for index, current in currents.items():
        terminal = terminals[index]
        np.add.at(injection, terminal.nodes, current * terminal.weights)
    return mesh.solve(injection)


def point_box(point):
    return db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)


def where(box):
    return f"at {microns(box.center().x):.2f},{microns(box.center().y):.2f}"


def containing(shapes, point):
    """Return the one polygon of shapes under point."""
    found = [p for p in shapes.each() if p.inside(point)]
    if len(found) != 1:
        raise Unjudged(f"found {len(found)} shapes under the point {microns(point.x):.3f},{microns(point.y):.3f}")
    return found[0]


class Block:
    """The devices, ties, ports and labels of a drawn block, and its mesh."""

    def __init__(self, gds, name, ports, step=0.5):
        if not pathlib.Path(gds).is_file():
            raise Unjudged(f"no layout {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(name)
        if self.top is None:
            raise Unjudged(f"{gds} has no cell {name}")
        self.name, self.ports = name, ports
        self.terminals, self.devices = [], []
        self._check_layers()
        self._ties()
        for inst in self.top.each_inst():
            if inst.is_regular_array():
                raise Unjudged(f"the array of {inst.cell.name} {where(inst.bbox())} cannot be judged")
            kind = inst.cell.name.split("$")[0]
            reader = {"npn13G2": self._npn, "rppd": self._rppd, "cmim": self._cmim}.get(kind)
            if kind in MOS_MODELS:
                self._mos(inst, MOS_MODELS[kind])
            elif reader is not None:
                reader(inst)
            else:
                raise Unjudged(f"the cell {inst.cell.name} {where(inst.bbox())} is no device that the check knows")
        self._labels()

        # Mesh the metal, then find the cells and the net of every terminal
        features = collections.defaultdict(list)
        for terminal in self.terminals:
            features[terminal.metal].extend(terminal.boxes)
        self.mesh = Mesh(self.top, features, step)
        attach(self.mesh, self.terminals)
        self._name_nets()

    def add(self, terminal):
        self.terminals.append(terminal)
        return len(self.terminals) - 1

    def _check_layers(self):
        """Fail on any top-cell shape on a layer that the check does not know."""
        known = {m.layer for m in METALS.values()} | {c.layer for c in CUTS.values()} | QUIET_LAYERS
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            layer = (info.layer, info.datatype)
            if self.top.shapes(index).is_empty() or layer in known or info.datatype in (PIN, TEXT):
                continue
            raise Unjudged(f"the top cell draws on layer {info.layer}/{info.datatype}, which the check does not know")

    def _ties(self):
        """Sort the top cell's contacts into substrate ties, well ties and gate contacts."""
        own = lambda layer: db.Region(self.top.shapes(self.layout.layer(*layer)))
        contacts = own(CONTACT)
        poly = region(self.top, GATPOLY).merged()
        wells = region(self.top, NWELL).merged()
        on_poly = contacts.interacting(poly)
        on_active = contacts.not_interacting(poly).interacting(own(ACTIVE))
        stray = contacts.not_interacting(poly).not_interacting(own(ACTIVE))
        if not stray.is_empty():
            raise Unjudged(f"the contact {where(stray.bbox())} lands on no diffusion or poly")
        self.substrate = self.add(Terminal("substrate ties", "Metal1", boxes(on_active.not_interacting(wells)), True))
        self.wells = [(well, self.add(Terminal(f"well ties {where(well.bbox())}", "Metal1",
                                               boxes(on_active.interacting(db.Region(well))), True)))
                      for well in wells.each()]
        self.gate_contacts, self.poly = on_poly, poly

    def _npn(self, inst):
        cell, trans = inst.cell, inst.cplx_trans
        texts = {}
        for shape in cell.shapes(self.layout.layer(*DEVICE_TEXT)).each():
            if shape.is_text():
                texts[shape.text_string] = trans * db.Point(shape.text.x, shape.text.y)
        metal = region(cell, METALS["Metal1"].layer, trans).merged()
        contacts = region(cell, CONTACT, trans)
        emitters = region(cell, EMITTER, trans).merged()
        count = emitters.count()
        at = where(inst.bbox())
        pins = []
        for pin in ("C", "B", "E"):
            if pin not in texts:
                raise Unjudged(f"the npn13G2 {at} has no pin {pin}")
            # Take the emitter current at its windows, which may sit on several Metal1 strips
            cuts = emitters if pin == "E" else contacts & db.Region(containing(metal, texts[pin]))
            terminal = Terminal(f"npn13G2 {pin} {at}", "Metal1", boxes(cuts), False)
            if pin == "C":
                terminal.limit = NPN_CURRENT * count
                terminal.limit_text = f"npn13G2 collector, {count} emitter"
            pins.append(self.add(terminal))
        self.devices.append(Device(f"xq{len(self.devices)}", "npn13G2", f"Nx={count}", pins + [self.substrate]))

    def _rppd(self, inst):
        cell, trans = inst.cell, inst.cplx_trans
        heads = list(region(cell, METALS["Metal1"].layer, trans).merged().each())
        body = list(region(cell, RPPD_BODY, trans).merged().each())
        at = where(inst.bbox())
        if len(heads) != 2 or len(body) != 1 or not body[0].is_box():
            raise Unjudged(f"the rppd {at} is not a straight resistor with two heads")
        body = body[0].bbox()
        apart = heads[1].bbox().center() - heads[0].bbox().center()
        length, width = (body.height(), body.width()) if abs(apart.y) > abs(apart.x) else (body.width(), body.height())
        contacts = region(cell, CONTACT, trans)
        pins = []
        for head in heads:
            terminal = Terminal(f"rppd end {where(head.bbox())}", "Metal1", boxes(contacts & db.Region(head)), False)
            terminal.limit = RPPD_DENSITY * microns(width)
            terminal.limit_text = f"rppd {microns(width):g} um wide"
            pins.append(self.add(terminal))
        params = f"w={microns(width):g}u l={microns(length):g}u"
        self.devices.append(Device(f"xr{len(self.devices)}", "rppd", params, pins + [self.substrate]))

    def _mos(self, inst, model):
        # Sort the strips and fingers in the cell's own frame, where the fingers stand upright
        cell, trans = inst.cell, inst.cplx_trans
        strips = sorted(region(cell, METALS["Metal1"].layer).merged().each(), key=lambda p: p.bbox().left)
        fingers = sorted(db.Region(cell.shapes(self.layout.layer(*GATPOLY))).merged().each(), key=lambda p: p.bbox().left)
        active = region(cell, ACTIVE).merged()
        contacts = region(cell, CONTACT)
        at = where(inst.bbox())
        if len(strips) != len(fingers) + 1:
            raise Unjudged(f"the {model} {at} has {len(strips)} strips for {len(fingers)} fingers")
        strip_pins = []
        for strip in strips:
            cuts = boxes(contacts & db.Region(strip))
            if any(c.width() != 160 or c.height() != 160 for c in cuts):
                raise Unjudged(f"the {model} {at} has a contact that is not 0.16 um square")
            strip_pins.append(self.add(Terminal(f"{model} strip {where(strip.bbox().transformed(trans))}", "Metal1",
                                                [c.transformed(trans) for c in cuts], False, contacts=len(cuts))))
        well = self.substrate
        if model.endswith("pmos"):
            centre = trans * active.bbox().center()
            owners = [index for polygon, index in self.wells if polygon.inside(centre)]
            if len(owners) != 1:
                raise Unjudged(f"the {model} {at} sits in no well with ties")
            well = owners[0]
        for k, finger in enumerate(fingers):
            gate = finger.bbox()
            width = (active & db.Region(finger)).bbox().height()
            placed = db.Region(finger.transformed(trans))
            poly = [p for p in self.poly.each() if not (db.Region(p) & placed).is_empty()]
            reach = boxes(self.gate_contacts & db.Region(poly[0])) if len(poly) == 1 else []
            if not reach:
                raise Unjudged(f"the gate of the {model} {at} reaches no contact")
            gate_pin = self.add(Terminal(f"{model} gate {at}", "Metal1", reach, True))
            params = f"w={microns(width):g}u l={microns(gate.width()):g}u"
            self.devices.append(Device(f"xm{len(self.devices)}", model, params,
                                       [strip_pins[k], gate_pin, strip_pins[k + 1], well]))

    def _cmim(self, inst):
        cell, trans = inst.cell, inst.cplx_trans
        plate = list(region(cell, MIM).merged().each())
        at = where(inst.bbox())
        if len(plate) != 1 or not plate[0].is_box():
            raise Unjudged(f"the cmim {at} has no single rectangular plate")
        plate = plate[0].bbox()
        top = self.add(Terminal(f"cmim top {at}", "TopMetal1", boxes(region(cell, VMIM, trans).merged()), True))
        bottom = self.add(Terminal(f"cmim bottom {at}", "Metal5", boxes(region(cell, METALS["Metal5"].layer, trans).merged()), True))
        params = f"w={microns(plate.width()):g}u l={microns(plate.height()):g}u"
        self.devices.append(Device(f"xc{len(self.devices)}", "cap_cmim", params, [top, bottom]))

    def _labels(self):
        """Make a terminal of each port, which carries the port's current, and of each other label."""
        self.port_terminals, self.labels = {}, []
        for metal, spec in METALS.items():
            index = self.layout.find_layer(spec.layer[0], TEXT)
            if index is None:
                continue
            pins = boxes(db.Region(self.top.shapes(self.layout.find_layer(spec.layer[0], PIN)))) \
                if self.layout.find_layer(spec.layer[0], PIN) is not None else []
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                text, point = shape.text_string, db.Point(shape.text.x, shape.text.y)
                if text in self.ports:
                    area = [b for b in pins if b.contains(point)][:1] or [point_box(point)]
                    if text in self.port_terminals:
                        raise Unjudged(f"the port {text} has two labels")
                    self.port_terminals[text] = self.add(Terminal(f"port {text}", metal, area, False))
                else:
                    self.labels.append((text, self.add(Terminal(f"label {text}", metal, [point_box(point)], True))))
        missing = [p for p in self.ports if p not in self.port_terminals]
        if missing:
            raise Unjudged(f"the ports {', '.join(missing)} have no label on metal")

    def _name_nets(self):
        """Name each net by its port or label, and fail on two ports on one net or one name on two nets."""
        self.net_name = {}
        for name, index in self.port_terminals.items():
            net = self.terminals[index].net
            if net in self.net_name:
                raise Unjudged(f"the ports {self.net_name[net]} and {name} are one net")
            self.net_name[net] = name
        nets = collections.defaultdict(set)
        for name, index in list(self.port_terminals.items()) + sorted(self.labels):
            self.net_name.setdefault(self.terminals[index].net, name)
            nets[name].add(self.terminals[index].net)
        for name, found in nets.items():
            if len(found) != 1:
                raise Unjudged(f"the label {name} names {len(found)} nets")
        for terminal in self.terminals:
            self.net_name.setdefault(terminal.net, f"net{len(self.net_name)}")

    # Netlists
    def collapsed(self):
        """Return the block with each net as one node, for the comparison with the schematic."""
        lines = [f"* {self.name} with its wires collapsed", f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            nets = " ".join(self.net_name[self.terminals[t].net] for t in device.pins)
            lines.append(f"{device.name} {nets} {device.model} {device.params}")
        return "\n".join(lines + [".ends", ""])

    def reduced(self, tag):
        """Return the block with each net reduced to resistors between the places where current enters it.

        Each pin that carries current reaches its net through a 0 V source named v<tag>s<terminal>,
        and each port through v<tag>p<port>, so that the operating point gives every current.
        """
        lines = [f"* {self.name} with its wire resistance", f".subckt {self.name} {' '.join(self.ports)}"]
        self.sources = []
        entries = collections.defaultdict(list)
        for index, terminal in enumerate(self.terminals):
            if not terminal.quiet:
                entries[terminal.net].append(index)
        port_of = {self.terminals[t].net: name for name, t in self.port_terminals.items()}

        # Devices, each current pin through its own sense source
        for device in self.devices:
            nodes = []
            for position, index in enumerate(device.pins):
                terminal = self.terminals[index]
                if terminal.quiet:
                    nodes.append(port_of.get(terminal.net, self.net_name[terminal.net]))
                    continue
                pin = f"{device.name}_{position}"
                source = f"v{tag}s{len(self.sources)}"
                lines.append(f"{source} {pin} t{index} 0")
                self.sources.append((source, index))
                nodes.append(pin)
            lines.append(f"{device.name} {' '.join(nodes)} {device.model} {device.params}")
        for name, index in self.port_terminals.items():
            source = f"v{tag}p{name}"
            lines.append(f"{source} {name} t{index} 0")
            self.sources.append((source, index))

        # Nets, as the conductance matrix seen between their entries and one quiet node
        count = 0
        for net in sorted(set(self.net_name)):
            quiet = port_of.get(net, self.net_name[net])
            places = [(f"t{index}", self.terminals[index].nodes, self.terminals[index].weights) for index in entries[net]]
            if net not in port_of:
                nodes, _ = self.mesh.factor(net)
                places.append((quiet, np.array([nodes[0]]), np.ones(1)))
            for a, b, conductance in self._conductances(net, places):
                lines.append(f"rw{count} {a} {b} {1.0 / conductance:.12g}")
                count += 1
        return "\n".join(lines + [".ends", ""])

    def _conductances(self, net, places):
        """Return the resistors between places that carry the same currents as the mesh of a net."""
        if len(places) < 2:
            return []
        nodes, lu = self.mesh.factor(net)
        local = {node: k for k, node in enumerate(nodes)}
        spread = np.zeros((len(nodes), len(places)))
        for column, (_, cells, weights) in enumerate(places):
            for cell, weight in zip(cells, weights):
                spread[local[cell], column] += weight
        difference = spread[:, 1:] - spread[:, [0]]
        solution = np.zeros_like(difference)
        solution[1:] = lu.solve(difference[1:])
        admittance = np.linalg.inv(difference.T @ solution)
        result = []
        names = [p[0] for p in places]
        for i in range(1, len(places)):
            to_reference = admittance[i - 1].sum()
            if abs(to_reference) > 1e-9:
                result.append((names[i], names[0], to_reference))
            for j in range(i + 1, len(places)):
                if abs(admittance[i - 1, j - 1]) > 1e-9:
                    result.append((names[i], names[j], -admittance[i - 1, j - 1]))
        return result


def schematic_ports(block):
    """Return the ports of a block, from its schematic in circuit/."""
    path = ROOT / "circuit" / f"{block}.sp"
    match = re.search(rf"(?im)^\.subckt\s+{block}\s+(.*)$", path.read_text()) if path.is_file() else None
    if match is None:
        raise Unjudged(f"no .subckt {block} in {path}")
    return match.group(1).split()


# Operating point of the whole circuit
def corners():
    """Return the corners of the specification and of the project, by name."""
    found = {}
    for path in (ROOT / "signoff/komra.limits.toml", ROOT / "signoff/komra.toml"):
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                found[corner["name"]] = corner
    return found


def deck(corner, netlists):
    """Return an operating point deck of the whole circuit at a corner, with the blocks' netlists.

    The deck is the ac bench's, less its analyses, with the kit's corner models as signoff loads them.
    """
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not (kit / "cornerMOShv.lib").is_file():
        raise Unjudged(f"no IHP SG13G2 models under {kit}")
    process = corner["process"]
    lines = [f"* KOMRA operating point at {corner['name']}, with the wires of the drawn blocks"]
    for library, section in (("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                             ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                             ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                             ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")):
        lines.append(f".lib {kit / library} {section}")
    lines.append(".option seed=1 reltol=1e-4")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines.extend(f".param {name}={value}" for name, value in corner.get("params", {}).items())
    lines.extend(f".include {path}" for path in netlists.values())

    # Take the ac bench up to its analyses, less the schematics of the drawn blocks
    bench = (ROOT / "benches/ac.sp").read_text().split("\n.control")[0].splitlines()[1:]
    for line in bench:
        if any(re.match(rf"\.include\s+\$ROOT/circuit/{block}\.sp\s*$", line) for block in netlists):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "op", "write op_hg.raw", "alter vhg dc = 0", "op", "write op_lg.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Run a deck in folder and return the raw vectors of both ranges."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("op_*.raw"):
        old.unlink()
    # Load the kit's OSDI models before the deck, since the MOS and rppd models need them
    try:
        komra_raw.spiceinit(folder)
    except OSError as error:
        raise Unjudged(str(error)) from None
    (folder / "op.sp").write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with open(folder / "op.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    output = (folder / "op.log").read_text(errors="replace")
    if result.returncode != 0:
        raise Unjudged(f"ngspice stopped with status {result.returncode}, see {folder / 'op.log'}")
    # Refuse an operating point that ngspice reached only through its transient fallback
    for sign in ("transient op", "simulation(s) aborted", "no convergence", "singular matrix"):
        if sign in output.lower():
            raise Unjudged(f"ngspice reports '{sign}' in {folder / 'op.log'}")
    return {name: read_raw(folder / f"op_{name}.raw") for name in ("hg", "lg")}


def read_raw(path):
    """Return the vectors of a one-point binary ngspice raw file, by lower-case name."""
    try:
        plots = komra_raw.read_raw(path)
    except (OSError, ValueError) as error:
        raise Unjudged(f"cannot read {path}: {error}") from None
    if len(plots) != 1 or any(vector.shape != (1,) for vector in plots[0].values()):
        raise Unjudged(f"{path} is not one plot of one point")
    return {name: float(np.real(vector[0])) for name, vector in plots[0].items()}


def sense_currents(block, vectors):
    """Return the current that enters the block's nets at each terminal, in A."""
    branches = {}
    for name, value in vectors.items():
        match = re.fullmatch(r"i\((.*)\)|(.*)#branch", name)
        if match:
            branches[(match.group(1) or match.group(2)).split(".")[-1]] = value
    currents = collections.defaultdict(float)
    for source, index in block.sources:
        if source not in branches:
            raise Unjudged(f"the operating point has no current of {source}")
        currents[index] += branches[source]
    return dict(currents)


def compare(block, folder):
    """Compare the block's devices and nets, wires collapsed, with its schematic, using netgen."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "layout.spice").write_text(block.collapsed())
    # Drop the schematic's comments, since netgen reads a word such as VCMI = 0.5 in one as a property
    schematic = (ROOT / "circuit" / f"{block.name}.sp").read_text()
    (folder / "schematic.spice").write_text(re.sub(r";.*", "", schematic))
    setup = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
    if not setup.is_file():
        raise Unjudged(f"no netgen set-up {setup}")
    command = ["netgen", "-batch", "lvs", f"layout.spice {block.name}", f"schematic.spice {block.name}", str(setup), "lvs.out"]
    with open(folder / "lvs.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    report = (folder / "lvs.out").read_text(errors="replace") if (folder / "lvs.out").is_file() else ""
    if "Final result: Circuits match uniquely." not in report or "Property errors were found" in report:
        raise Unjudged(f"the devices and nets that the check reads from {block.name} do not match its schematic, see {folder / 'lvs.out'}")


@dataclasses.dataclass
class Item:
    """One judged thing: a wire piece, a cut group, the contacts of a MOS strip or a device pin."""
    kind: str
    net: str
    layer: str
    size: str
    place: str
    rating: float
    worst: float = 0.0
    current: float = 0.0
    case: str = ""


def items(mesh, terminals, net_name):
    """Return every item of a mesh, with a function that gives their currents in one case."""
    found = []
    for section in mesh.sections:
        grid = mesh.grids[section["grid"]]
        net = net_name.get(mesh.net[grid.node[grid.node >= 0][0]], "unconnected")
        axis = "along x" if section["axis"] == 0 else "along y"
        found.append(Item("wire", net, grid.metal, f"{section['width']:.2f} um {axis}",
                          box_text(mesh.section_box(section)), rating(grid.metal, section["width"])))
    groups = cut_groups(mesh)
    for members in groups:
        first = mesh.cuts[members[0]]
        box = db.Box()
        for index in members:
            box += mesh.cuts[index].box
        found.append(Item("cut", net_name.get(mesh.net[first.node], "unconnected"), first.name,
                          f"{len(members)} cuts", box_text(box), CUTS[first.name].rating))
    contacts = [(k, t) for k, t in enumerate(terminals) if t.contacts]
    limits = [(k, t) for k, t in enumerate(terminals) if t.limit]
    for _, terminal in contacts:
        found.append(Item("contact", net_name.get(terminal.net, "unconnected"), "Contact", f"{terminal.contacts} cuts",
                          terminal.label, CONTACT_RATING))
    for _, terminal in limits:
        found.append(Item("device", net_name.get(terminal.net, "unconnected"), terminal.limit_text, "", terminal.label,
                          terminal.limit))

    def currents(terminal_currents):
        pieces, cuts = mesh.measure(voltages(mesh, terminals, terminal_currents))
        values = [pieces]
        values.append(np.array([np.max(np.abs(cuts[m])) for m in groups]))
        values.append(np.array([abs(terminal_currents.get(k, 0.0)) / t.contacts for k, t in contacts]))
        values.append(np.array([abs(terminal_currents.get(k, 0.0)) for k, _ in limits]))
        return np.concatenate(values)

    return found, currents


def judge(found, values, case):
    """Keep for each item its largest ratio of current to rating over the cases."""
    for item, value in zip(found, values):
        ratio = value / item.rating if item.rating > 0 else math.inf
        if ratio > item.worst or not item.case:
            item.worst, item.current, item.case = ratio, value, case


# Record
METHOD = """\
Method. The check reads each block's GDS with KLayout. It takes the devices from the kit's cells
(npn13G2, rppd, cmim, pmosHV and nmosHV), its nets from the metal, cuts and labels, and it compares
these devices and nets with the block's schematic in netgen before it goes on. It meshes every
polygon of Metal1 to TopMetal2 into rectangles no longer than {step} um on grid lines through its
corners, cuts and contacts, and joins the metals through each cut. Each net is reduced to the
resistance seen between the places where current enters it, and these netlists of both drawn blocks
replace their schematics in the ac bench, less its analyses, for an operating point in each range at
each corner. The current of each device pin enters its net spread over its contacts, and the current
of each port at its pin or label, since the level above is not drawn. The mesh is then solved with
these currents. The current of a wire is the sum of the magnitudes of the mesh currents across a
straight section through the metal, and it is judged against the rating of that section's length. A
piece is a run of such sections of one length, and the record gives the largest. A cut group is the vias of one layer that join the same two polygons within
0.6 um of each other, and it is judged by its most loaded cut. A MOS strip's contacts are judged by
their mean current. The contact bars inside the kit's npn13G2 and rppd cells are judged with their
device, the rppd by its current per um of width and the npn13G2 by its collector current. The
contacts of the substrate and well ties and of the gates carry no DC current and are not judged."""

RATINGS = """\
Ratings, for 11 years at 105 C, from the SG13G2 Process Specification, section 2.15, and for the
devices from its sections 2.8 and 3.1:

| Layer | Rating |
|---|---|
| Metal1 | 0.36 mA up to 0.36 um wide, 1 mA per um above |
| Metal2 to Metal5 | 0.6 mA up to 0.3 um wide, 2 mA per um above |
| TopMetal1 | 15 mA per um |
| TopMetal2 | 16 mA per um |
| Contact | 0.3 mA a contact |
| Via1 to Via4 | 0.4 mA a via |
| TopVia1 | 1.4 mA a via |
| TopVia2 | 10 mA a via |
| rppd | 1.2 mA per um of width |
| npn13G2 | 3.5 mA of collector current an emitter |"""


def worst_by_net(found):
    """Return the item of largest ratio on each net that carries more than 1 uA, largest first."""
    worst = {}
    for item in found:
        if item.current > 1e-6 and (item.net not in worst or item.worst > worst[item.net].worst):
            worst[item.net] = item
    return sorted(worst.values(), key=lambda item: -item.worst)


def table_row(item):
    return (f"| {item.net} | {item.kind} | {item.layer} | {item.size} | {item.current * 1e3:.3f} | "
            f"{item.rating * 1e3:.3f} | {item.worst:.2f} | {item.case} | {item.place} |")


def record(path, command, step, cases, results, port_currents, problem=None):
    """Write the record of a run, with the command line that made it."""
    lines = ["KOMRA wire current record", "",
             "Generated by scripts/wire_current.py with the command line below. Do not edit it by hand.", "",
             f"    {command}", ""]
    if problem is not None:
        lines += [f"The check could not judge the blocks, so it fails: {problem}", ""]
        path.write_text("\n".join(lines))
        return
    lines += [METHOD.format(step=step), "", RATINGS, ""]
    lines += ["Cases: " + ", ".join(cases) + ".", ""]
    header = "| Net | Kind | Layer | Size | Current, mA | Rating, mA | Ratio | Case | Where, um |"
    rule = "|---|---|---|---|---|---|---|---|---|"
    failed = 0
    for name, found in results.items():
        over = sorted([i for i in found if i.worst > 1.0], key=lambda i: -i.worst)
        failed += len(over)
        kinds = collections.Counter(i.kind for i in found)
        lines += [f"## {name}", "",
                  f"The check judged {kinds['wire']} wire pieces, {kinds['cut']} cut groups, {kinds['contact']} MOS strips "
                  f"and {kinds['device']} device pins. {len(over)} of them carry more than their rating.", ""]
        lines += ["Port currents into the block, in mA:", "",
                  "| Port | " + " | ".join(cases) + " |", "|---|" + "---|" * len(cases)]
        for port in port_currents[name][cases[0]]:
            lines.append(f"| {port} | " + " | ".join(f"{port_currents[name][c][port] * 1e3:.3f}" for c in cases) + " |")
        lines += ["", "Worst item of each net that carries DC current:", "", header, rule]
        lines += [table_row(item) for item in worst_by_net(found)]
        lines += ["", "Every item over its rating:" if over else "No item is over its rating.", ""]
        if over:
            lines += [header, rule] + [table_row(i) for i in over] + [""]
    lines.append(f"Verdict: {'FAIL' if failed else 'PASS'}, {failed} items over their rating.")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Judge the DC current of every wire and cut of the drawn blocks")
    parser.add_argument("--corners", default="all", help="corner names, or all")
    parser.add_argument("--gds", default="build/gds", help="folder of the blocks' GDS files")
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--step", type=float, default=0.5, help="longest mesh cell in um")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/wire")
    parser.add_argument("--record", default="doc/records/wire_current.txt")
    arguments = parser.parse_args()
    command = shlex.join(["python3", "scripts/wire_current.py"] + sys.argv[1:])
    work, path = ROOT / arguments.work, ROOT / arguments.record
    try:
        failed = run(arguments, work, path, command)
    except Unjudged as problem:
        print(f"cannot judge: {problem}", flush=True)
        record(path, command, arguments.step, [], {}, {}, problem=str(problem))
        print(f"wrote {arguments.record}", flush=True)
        return 1
    print(f"wrote {arguments.record}", flush=True)
    print(f"wire current {'FAIL' if failed else 'PASS'}: {failed} items over their rating", flush=True)
    return 1 if failed else 0


def run(arguments, work, path, command):
    known = corners()
    names = list(known) if arguments.corners == "all" else arguments.corners.split(",")
    unknown = [n for n in names if n not in known]
    if unknown:
        raise Unjudged(f"no corner {', '.join(unknown)} in signoff/")

    # Read, mesh and compare each block, then write its netlist with wire resistance
    blocks, netlists = {}, {}
    for tag, name in zip("abcdefgh", arguments.blocks.split(",")):
        gds = ROOT / arguments.gds / f"{name}.gds"
        print(f"reading and meshing {gds.relative_to(ROOT)}", flush=True)
        block = Block(gds, name, schematic_ports(name), arguments.step)
        print(f"  {len(block.devices)} devices, {len(set(block.net_name))} nets, {block.mesh.count} mesh nodes, "
              f"{len(block.mesh.cuts)} cuts", flush=True)
        print(f"comparing {name} with its schematic", flush=True)
        compare(block, work / name / "lvs")
        print(f"reducing the nets of {name}", flush=True)
        netlists[name] = work / f"{name}.spice"
        netlists[name].write_text(block.reduced(f"w{tag}"))
        blocks[name] = block

    # Run the operating points, two corners at a time
    print(f"running the operating point at {', '.join(names)}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {name: pool.submit(simulate, work / name, deck(known[name], netlists)) for name in names}
        vectors = {name: future.result() for name, future in futures.items()}

    # Judge every item in each case
    results, port_currents, cases = {}, {}, []
    judged = {name: items(block.mesh, block.terminals, block.net_name) for name, block in blocks.items()}
    for corner in names:
        for scope in ("hg", "lg"):
            case = f"{corner} {scope.upper()}"
            cases.append(case)
            for name, block in blocks.items():
                print(f"solving the wires of {name} at {case}", flush=True)
                currents = sense_currents(block, vectors[corner][scope])
                found, measure = judged[name]
                judge(found, measure(currents), case)
                port_currents.setdefault(name, {})[case] = {p: currents[t] for p, t in block.port_terminals.items()}
                results[name] = found
    record(path, command, arguments.step, cases, results, port_currents)
    return sum(1 for found in results.values() for item in found if item.worst > 1.0)


if __name__ == "__main__":
    sys.exit(main())
