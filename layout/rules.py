import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_DISTANCE = 20.0
DISC_SIDES = 128

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule, metal, space, width above, run above (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"

# chain wiring: conductors bottom up with their pin layers, and the cuts between neighbours
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
CONDUCTORS = [
    ("Metal1", (8, 0), (8, 2)),
    ("Metal2", (10, 0), (10, 2)),
    ("Metal3", (30, 0), (30, 2)),
    ("Metal4", (50, 0), (50, 2)),
    ("Metal5", (67, 0), (67, 2)),
    ("TopMetal1", (126, 0), (126, 2)),
    ("TopMetal2", (134, 0), (134, 2)),
]
CUTS = [
    ("Via1", (19, 0)),
    ("Via2", (29, 0)),
    ("Via3", (49, 0)),
    ("Via4", (66, 0)),
    ("TopVia1", (125, 0)),
    ("TopVia2", (133, 0)),
]

# the kit's typical interconnect technology file (CONDUCTOR RPSQ and VIA RPV entries)
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

RESISTOR_MODELS = ("rsil", "rppd", "rhigh")

MESH = 0.1
BUCKET = 5.0
MAX_CELLS = 2_000_000
SERIES_CURRENT = 0.99


class LayoutError(Exception):
    pass


def load_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = sorted(top.name for top in tops)
        shown = ", ".join(names[:5]) + (", ..." if len(names) > 5 else "")
        raise LayoutError(f"{path}: {len(tops)} top cells ({shown or 'none'}), choose one with --cell")
    return layout, tops[0]


@contextmanager
def stdout_to_stderr():
    # klayout prints its reader warnings on stdout, which must carry the figures alone
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None or index < 0:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def box_text(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def disc(radius):
    # vertices truncated toward the centre keep the polygon inside the circle
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]} shapes")
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    digisub = flat_region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    outside_pwell = flat_region(layout, cell, NWELL) | flat_region(layout, cell, PWELL_BLOCK) | digisub_gap

    # kit derivation: n+ is Activ not pSD or nSD block, a tie is Activ and pSD, both in PWell
    # (not NWell, PWell block or the DigiSub edge)
    n_plus = activ - (psd | nsd_block) - outside_pwell
    ties = (activ & psd) - outside_pwell

    reach = ties.minkowski_sum(disc(to_dbu(layout, LU_B_DISTANCE))).merged()
    uncovered = (n_plus - reach).merged()

    violations = []
    for polygon in uncovered.each():
        violations.append(
            f"LU.b Activ {ACTIV[0]}/{ACTIV[1]}: N+ area farther than {LU_B_DISTANCE:g} um "
            f"from a substrate tie, box {box_text(layout, polygon.bbox())}"
        )
    return violations


def wide_space(layout, cell):
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        layers = ", ".join(f"{name} {layer[0]}/{layer[1]}" for name, layer in METALS.items())
        raise LayoutError(f"cell {cell.name} has no shapes on {layers}")
    inductor = flat_region(layout, cell, IND)

    violations = []
    for rule, name, space, width, run in WIDE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue

        # the kit does not check TopMetal2 wide spacing inside IND
        source = metal - inductor if name == "TopMetal2" else metal
        half = to_dbu(layout, width) // 2
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        pairs = metal.separation_check(wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1)
        markers = pairs.polygons().merged()
        layer = METALS[name]
        for marker in markers.each():
            closest = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(marker.bbox()))
            violations.append(
                f"{rule} {name} {layer[0]}/{layer[1]}: space {closest * layout.dbu:.3f} um < {space:g} um "
                f"beside a line wider than {width:g} um over a run above {run:g} um, "
                f"box {box_text(layout, marker.bbox())}"
            )
    return violations


def read_itf(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    entries = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split(None, 2)
        if len(words) == 3 and words[0] in ("CONDUCTOR", "VIA"):
            entries[words[1]] = dict(re.findall(r"(\w+)=([^\s}]+)", words[2]))

    def number(name, key):
        try:
            value = float(entries[name][key])
        except KeyError:
            raise LayoutError(f"{path}: no {key} for {name}") from None
        except ValueError:
            raise LayoutError(f"{path}: {key} of {name} is not a number: {entries[name][key]}") from None
        if not value > 0:
            raise LayoutError(f"{path}: {key} of {name} is {value:g}, not positive")
        return value

    sheet = {name: number(name, "RPSQ") for name, _, _ in CONDUCTORS}
    cuts = {}
    for level, (name, _) in enumerate(CUTS):
        ends = (entries.get(name, {}).get("FROM"), entries.get(name, {}).get("TO"))
        if ends != (CONDUCTORS[level][0], CONDUCTORS[level + 1][0]):
            raise LayoutError(f"{path}: {name} must join {CONDUCTORS[level][0]} and {CONDUCTORS[level + 1][0]}")
        cuts[name] = (number(name, "RPV"), number(name, "AREA"))
    return sheet, cuts


def default_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, give the kit's interconnect file with --itf")
    return Path(root) / ITF


def boxes_um(region, dbu):
    return [tuple(v * dbu for v in (b.left, b.bottom, b.right, b.top)) for b in (p.bbox() for p in region.each())]


def buckets_of(boxes):
    table = {}
    for k, (x1, y1, x2, y2) in enumerate(boxes):
        for bx in range(int(x1 // BUCKET), int(x2 // BUCKET) + 1):
            for by in range(int(y1 // BUCKET), int(y2 // BUCKET) + 1):
                table.setdefault((bx, by), []).append(k)
    return table


def near(table, x1, y1, x2, y2):
    found = set()
    for bx in range(int(x1 // BUCKET), int(x2 // BUCKET) + 1):
        for by in range(int(y1 // BUCKET), int(y2 // BUCKET) + 1):
            found.update(table.get((bx, by), ()))
    return sorted(found)


def marks(low, high, inner):
    # cell edges from low to high through the inner edges, no cell longer than MESH
    points = np.unique(np.concatenate(([low, high], [v for v in inner if low < v < high])))
    points = points[np.concatenate(([True], np.diff(points) > 1e-4))]
    points[-1] = high
    pieces = [np.linspace(a, b, max(1, int(np.ceil((b - a) / MESH - 1e-9))) + 1)[:-1]
              for a, b in zip(points[:-1], points[1:])]
    return np.concatenate(pieces + [[high]])


class Sheet:
    """One conductor cut into rectangles and each rectangle into mesh cells, in um.

    Cell edges follow the edges of the pins, contacts and cuts on the conductor, so that a
    terminal covers whole cells.
    """

    def __init__(self, name, region, dbu, rsh, first, outlines):
        self.name = name
        self.rsh = rsh
        boxes = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
                box = piece.bbox()
                if piece.area() != box.area():
                    corner = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"
                    raise LayoutError(f"{name}: a shape that is not Manhattan near {corner}")
                boxes.append(tuple(v * dbu for v in (box.left, box.bottom, box.right, box.top)))
        self.boxes = boxes
        self.buckets = buckets_of(boxes)
        outline_buckets = buckets_of(outlines)
        self.xs, self.ys, self.base = [], [], []
        node = first
        for x1, y1, x2, y2 in boxes:
            inside = [outlines[k] for k in near(outline_buckets, x1, y1, x2, y2)]
            self.xs.append(marks(x1, x2, [v for b in inside for v in (b[0], b[2])]))
            self.ys.append(marks(y1, y2, [v for b in inside for v in (b[1], b[3])]))
            self.base.append(node)
            node += (len(self.xs[-1]) - 1) * (len(self.ys[-1]) - 1)
        self.end = node

    def cell(self, k, row, column):
        return self.base[k] + row * (len(self.xs[k]) - 1) + column

    def links(self):
        """Neighbour cells inside each rectangle and across shared sides: both ends, the
        conductance and each end's distance from the face between them."""
        parts = []
        for k in range(len(self.boxes)):
            dx, dy = np.diff(self.xs[k]), np.diff(self.ys[k])
            cells = self.base[k] + np.arange(len(dx) * len(dy)).reshape(len(dy), len(dx))
            half_x, half_y = np.broadcast_to(dx / 2, cells.shape), np.broadcast_to((dy / 2)[:, None], cells.shape)
            width_y = np.broadcast_to(dy[:, None], cells.shape)
            width_x = np.broadcast_to(dx, cells.shape)
            if len(dx) > 1:
                parts.append((cells[:, :-1], cells[:, 1:], width_y[:, :-1], half_x[:, :-1], half_x[:, 1:]))
            if len(dy) > 1:
                parts.append((cells[:-1, :], cells[1:, :], width_x[:-1, :], half_y[:-1, :], half_y[1:, :]))
        for axis in (0, 1):
            low_side, high_side = {}, {}
            for k, box in enumerate(self.boxes):
                high_side.setdefault(round(box[2 + axis], 6), []).append(k)
                low_side.setdefault(round(box[axis], 6), []).append(k)
            for edge in set(low_side) & set(high_side):
                for below in high_side[edge]:
                    for above in low_side[edge]:
                        parts.append(self.across(below, above, axis))
        if not parts:
            return tuple(np.zeros(0, int) for _ in range(2)) + tuple(np.zeros(0) for _ in range(3))
        joined = [np.concatenate([np.ravel(part[i]) for part in parts]) for i in range(5)]
        first, second, width, half_first, half_second = joined
        conductance = width / (self.rsh * (half_first + half_second))
        return first.astype(int), second.astype(int), conductance, half_first, half_second

    def across(self, below, above, axis):
        # below's high side meets above's low side; axis 0 is a vertical side, 1 a horizontal one
        along = 1 - axis
        edges = (self.xs, self.ys)
        low = max(self.boxes[below][along], self.boxes[above][along])
        high = min(self.boxes[below][along + 2], self.boxes[above][along + 2])
        if high <= low:
            return tuple(np.zeros(0, int) for _ in range(2)) + tuple(np.zeros(0) for _ in range(3))
        marks_below, marks_above = edges[along][below], edges[along][above]
        points = np.unique(np.concatenate(([low, high], marks_below, marks_above)))
        points = points[(points >= low) & (points <= high)]
        middles = (points[:-1] + points[1:]) / 2
        index_below = np.searchsorted(marks_below, middles) - 1
        index_above = np.searchsorted(marks_above, middles) - 1
        depth_below = np.diff(edges[axis][below])[-1] / 2
        depth_above = np.diff(edges[axis][above])[0] / 2
        if axis == 0:
            first = self.cell(below, index_below, len(self.xs[below]) - 2)
            second = self.cell(above, index_above, 0)
        else:
            first = self.cell(below, len(self.ys[below]) - 2, index_below)
            second = self.cell(above, 0, index_above)
        count = len(middles)
        return first, second, np.diff(points), np.full(count, depth_below), np.full(count, depth_above)

    def under(self, x1, y1, x2, y2):
        """Cells that overlap a rectangle, with the overlap and the cell areas."""
        cells, areas, whole = [], [], []
        for k in near(self.buckets, x1, y1, x2, y2):
            xs, ys = self.xs[k], self.ys[k]
            overlap = np.outer(np.diff(np.clip(ys, y1, y2)), np.diff(np.clip(xs, x1, x2)))
            rows, columns = np.nonzero(overlap > 1e-12)
            cells += list(self.cell(k, rows, columns))
            areas += list(overlap[rows, columns])
            whole += list(np.diff(ys)[rows] * np.diff(xs)[columns])
        return np.array(cells, dtype=int), np.array(areas), np.array(whole)


def pin_labels(layout, cell):
    # the top cell's labels alone, since a placed block keeps the labels of its own ports
    labels = {}
    for level, (name, drawing, pin) in enumerate(CONDUCTORS):
        for layer in (drawing, pin):
            index = layout.find_layer(*layer)
            if index is None or index < 0:
                continue
            for text in db.Texts(cell.shapes(index)).each():
                point = (level, text.trans.disp.x, text.trans.disp.y)
                labels.setdefault(text.string, set()).add(point)
    return labels


class Network:
    """The conductors of a cell as a resistor mesh, with every poly resistor body shorted."""

    def __init__(self, layout, cell, sheet_resistance, cuts, pins=None):
        dbu = layout.dbu
        self.layout, self.cell, self.dbu = layout, cell, dbu
        self.tags = [name for name, _, _ in CONDUCTORS] + [name for name, _ in CUTS]
        self.labels = pin_labels(layout, cell)
        conductors = [flat_region(layout, cell, drawing) for _, drawing, _ in CONDUCTORS]
        cut_regions = [flat_region(layout, cell, layer) for _, layer in CUTS]
        # the kit's PCells draw a resistor's body on PolyRes alone and its heads on GatPoly
        polyres = flat_region(layout, cell, POLYRES)
        bodies = (flat_region(layout, cell, GATPOLY) | polyres).merged().interacting(polyres)
        contacts = flat_region(layout, cell, CONT).interacting(bodies)
        if pins:
            conductors, cut_regions, bodies = self.reached(pins, conductors, cut_regions, bodies, contacts)
            contacts = contacts.interacting(bodies)
        cut_boxes = [boxes_um(region, dbu) for region in cut_regions]

        # pins, contacts and cuts set the cell edges of the conductors they touch
        self.pin_boxes = []
        self.sheets = []
        first = 0
        for level, (name, drawing, pin) in enumerate(CONDUCTORS):
            pins = boxes_um(flat_region(layout, cell, pin), dbu)
            self.pin_boxes.append(pins)
            outlines = pins + (boxes_um(contacts, dbu) if level == 0 else [])
            outlines += (cut_boxes[level - 1] if level else []) + (cut_boxes[level] if level < len(CUTS) else [])
            sheet = Sheet(name, conductors[level], dbu, sheet_resistance[name], first, outlines)
            self.sheets.append(sheet)
            first = sheet.end
            if first > MAX_CELLS:
                raise LayoutError(f"cell {cell.name} needs more than {MAX_CELLS} mesh cells")

        links = [sheet.links() for sheet in self.sheets]
        self.first = [link[0] for link in links]
        self.second = [link[1] for link in links]
        self.conductance = [link[2] for link in links]
        self.half_first = [link[3] for link in links]
        self.half_second = [link[4] for link in links]
        self.tag = [np.full(len(link[2]), level) for level, link in enumerate(links)]

        # each cut is a node between the cells of both metals that it overlaps, and its two
        # halves in series make the kit's resistance for one cut, scaled by the drawn area
        node = first
        for level, (name, _) in enumerate(CUTS):
            resistance, area = cuts[name]
            for rect in cut_boxes[level]:
                for sheet in (self.sheets[level], self.sheets[level + 1]):
                    cells, areas, _ = sheet.under(*rect)
                    self.add(cells, np.full(len(cells), node), 2 * areas / (area * resistance), len(CONDUCTORS) + level)
                node += 1

        # the kit's resistor model holds the body, its heads and their contacts, so the Metal1
        # under every contact of one resistor is a single node
        self.heads = []
        self.resistor_nodes = []
        for polygon in bodies.each():
            for rect in boxes_um(contacts.interacting(db.Region(polygon)), dbu):
                cells, areas, whole = self.sheets[0].under(*rect)
                self.heads.append((covered(cells, areas, whole), node))
            self.resistor_nodes.append(node)
            node += 1
        self.nodes = node

    def reached(self, pins, conductors, cuts, bodies, contacts):
        """The conductors, cuts and resistor bodies that the pins reach, so that a large cell meshes only those."""
        reached = [db.Region() for _ in conductors]
        for name in pins:
            for level, x, y in self.labels.get(name, ()):
                reached[level] += conductors[level].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        count = -1
        while count != sum(region.count() for region in reached):
            count = sum(region.count() for region in reached)
            for level, cut in enumerate(cuts):
                touched = cut.interacting(reached[level]) + cut.interacting(reached[level + 1])
                reached[level] = (reached[level] + conductors[level].interacting(touched)).merged()
                reached[level + 1] = (reached[level + 1] + conductors[level + 1].interacting(touched)).merged()
            # a resistor joins the Metal1 of its heads
            heads = contacts.interacting(bodies.interacting(contacts.interacting(reached[0])))
            reached[0] = (reached[0] + conductors[0].interacting(heads)).merged()
        cuts = [cut.interacting(reached[level]).interacting(reached[level + 1]) for level, cut in enumerate(cuts)]
        return reached, cuts, bodies.interacting(contacts.interacting(reached[0]))

    def add(self, first, second, conductance, tag):
        self.first.append(first)
        self.second.append(second)
        self.conductance.append(conductance)
        self.half_first.append(np.zeros(len(first)))
        self.half_second.append(np.zeros(len(first)))
        self.tag.append(np.full(len(first), tag))

    def pin(self, name):
        """Cells under the pin shape that holds a label."""
        places = self.labels.get(name, set())
        if not places:
            raise LayoutError(f"cell {self.cell.name} has no pin label {name} on a metal")
        if len(places) > 1:
            raise LayoutError(f"pin {name} is labelled {len(places)} times in cell {self.cell.name}")
        level, x, y = next(iter(places))
        x, y = x * self.dbu, y * self.dbu
        shapes = [b for b in self.pin_boxes[level] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        cells = []
        for rect in shapes or [(x - 1e-3, y - 1e-3, x + 1e-3, y + 1e-3)]:
            cells.append(covered(*self.sheets[level].under(*rect)))
        cells = np.concatenate(cells)
        if not len(cells):
            raise LayoutError(f"pin label {name} at ({x:.3f}, {y:.3f}) um is on no {CONDUCTORS[level][0]} shape")
        return cells

    def measure(self, source, sink):
        """Resistance between two pins, with every resistor body at zero, and its parts."""
        ends = [self.pin(source), self.pin(sink)]
        groups = self.heads + [(ends[0], -1), (ends[1], -2)]
        first = np.concatenate([cells for cells, _ in groups])
        second = np.concatenate([np.full(len(cells), node if node >= 0 else cells[0]) for cells, node in groups])
        joins = sparse.coo_matrix((np.ones(len(first)), (first, second)), shape=(self.nodes, self.nodes))
        _, label = csgraph.connected_components(joins, directed=False)
        start, end = label[ends[0][0]], label[ends[1][0]]
        if start == end:
            raise LayoutError(f"pins {source} and {sink} are shorted by metal")

        # a link from a cell inside a pin or contact starts at that cell's face, not its centre
        fixed = np.zeros(self.nodes, bool)
        fixed[first] = True
        a, b = np.concatenate(self.first), np.concatenate(self.second)
        g = np.concatenate(self.conductance)
        half_a, half_b = np.concatenate(self.half_first), np.concatenate(self.half_second)
        tag = np.concatenate(self.tag)
        only_a = fixed[a] & ~fixed[b] & (half_b > 0)
        only_b = fixed[b] & ~fixed[a] & (half_a > 0)
        g = g.copy()
        g[only_a] *= (half_a[only_a] + half_b[only_a]) / half_b[only_a]
        g[only_b] *= (half_a[only_b] + half_b[only_b]) / half_a[only_b]

        a, b = label[a], label[b]
        keep = (a != b) & (g > 0)
        a, b, g, tag = a[keep], b[keep], g[keep], tag[keep]
        count = label.max() + 1
        graph = sparse.coo_matrix((g, (a, b)), shape=(count, count))
        _, part = csgraph.connected_components(graph, directed=False)
        if part[start] != part[end]:
            raise LayoutError(f"no path from pin {source} to pin {sink}")
        inside = np.flatnonzero(part == part[start])
        order = np.full(count, -1)
        order[inside] = np.arange(len(inside))
        used = part[a] == part[start]
        a, b, g, tag = order[a[used]], order[b[used]], g[used], tag[used]

        size = len(inside)
        matrix = sparse.coo_matrix(
            (np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
            shape=(size, size)).tocsr()
        free = np.flatnonzero(np.arange(size) != order[end])
        current = np.zeros(size)
        current[order[start]] = 1.0
        voltage = np.zeros(size)
        voltage[free] = spsolve(matrix[free][:, free].tocsc(), current[free])
        if not np.all(np.isfinite(voltage)):
            raise LayoutError(f"the mesh from {source} to {sink} could not be solved")

        # each part's share of the resistance is its dissipation at 1 A
        flow = g * (voltage[a] - voltage[b])
        parts = {self.tags[t]: float((flow * (voltage[a] - voltage[b]))[tag == t].sum()) for t in np.unique(tag)}

        # a unit is in series when the whole test current passes its node; the pins carry it in and out
        through = np.zeros(size)
        np.add.at(through, a, np.abs(flow))
        np.add.at(through, b, np.abs(flow))
        through[[order[start], order[end]]] += 1.0
        resistors = {order[label[node]] for node in self.resistor_nodes} - {-1}
        units = sum(1 for node in resistors if through[node] / 2 > SERIES_CURRENT)
        return float(voltage[order[start]]), units, parts


def covered(cells, areas, whole):
    # the cells wholly under a terminal, or those partly under it where none is whole
    full = areas >= whole * (1 - 1e-6)
    return cells[full] if full.any() else cells


def netlist_resistors(path, cell_name):
    """The poly resistors of one subcircuit of a SPICE file, as pairs of lower-case nets."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        stripped = raw.split("$", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    found, inside, resistors = False, False, []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell_name.lower():
            if found:
                raise LayoutError(f"{path}: two subcircuits named {cell_name}")
            found, inside = True, True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] in RESISTOR_MODELS:
                if len(nodes) != 4:
                    raise LayoutError(f"{path}: {words[0]} gives {len(nodes) - 1} nets to a resistor, which takes 3")
                if nodes[0] != nodes[1]:
                    resistors.append((nodes[0], nodes[1]))
    if not found:
        raise LayoutError(f"{path}: no subcircuit {cell_name}")
    if inside:
        raise LayoutError(f"{path}: subcircuit {cell_name} has no .ends")
    return resistors


def netlist_units(resistors, source, sink):
    """Resistors that carry the whole current from source to sink, each taken as 1 ohm."""
    source, sink = source.lower(), sink.lower()
    nets = sorted({net for pair in resistors for net in pair})
    index = {net: k for k, net in enumerate(nets)}
    for pin in (source, sink):
        if pin not in index:
            raise LayoutError(f"no resistor of the netlist reaches {pin.upper()}")
    a = np.array([index[first] for first, _ in resistors])
    b = np.array([index[second] for _, second in resistors])
    graph = sparse.coo_matrix((np.ones(len(a)), (a, b)), shape=(len(nets), len(nets)))
    _, part = csgraph.connected_components(graph, directed=False)
    if part[index[source]] != part[index[sink]]:
        raise LayoutError(f"no resistor path from {source.upper()} to {sink.upper()} in the netlist")

    keep = np.flatnonzero(part == part[index[source]])
    order = np.full(len(nets), -1)
    order[keep] = np.arange(len(keep))
    used = part[a] == part[index[source]]
    a, b = order[a[used]], order[b[used]]
    matrix = np.zeros((len(keep), len(keep)))
    np.add.at(matrix, (a, a), 1.0)
    np.add.at(matrix, (b, b), 1.0)
    np.add.at(matrix, (a, b), -1.0)
    np.add.at(matrix, (b, a), -1.0)
    free = np.flatnonzero(np.arange(len(keep)) != order[index[sink]])
    current = np.zeros(len(keep))
    current[order[index[source]]] = 1.0
    voltage = np.zeros(len(keep))
    voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)], current[free])
    return int(np.sum(np.abs(voltage[a] - voltage[b]) > SERIES_CURRENT))


def chains(layout, cell, requests, itf):
    sheet_resistance, cuts = read_itf(itf)
    network = Network(layout, cell, sheet_resistance, cuts, {pin for _, source, sink in requests for pin in (source, sink)})
    results = []
    for name, source, sink in requests:
        total, units, parts = network.measure(source, sink)
        detail = []
        for part, value in parts.items():
            if value < 5e-4:
                continue
            if part in cuts:
                detail.append(f"{part} {value:.3f} ohm ({value / cuts[part][0]:.2f} cuts)")
            else:
                detail.append(f"{part} {value:.3f} ohm ({value / sheet_resistance[part]:.1f} squares)")
        results.append((name, total, units, f"{name} {source} to {sink}: {units} units, " + ", ".join(detail)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and chain wiring of an IHP SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--chain", nargs=3, action="append", default=[], metavar=("NAME", "FROM", "TO"),
                        help="wiring resistance in series with the resistors from pin FROM to pin TO")
    parser.add_argument("--only", choices=("rules", "chains"), help="measure the two kit rules or the chains alone")
    parser.add_argument("--itf", help="interconnect technology file (default: the kit's typical one under PDK_ROOT)")
    parser.add_argument("--netlist", help="SPICE file whose subcircuit of the cell's name must have the chains' units")
    args = parser.parse_args(argv)

    names = [name for name, _, _ in args.chain]
    for name, source, sink in args.chain:
        if not re.fullmatch(r"[a-z]\w*", name, re.ASCII):
            parser.error(f"chain name {name!r} is not a lower-case identifier")
        if source == sink:
            parser.error(f"chain {name} starts and ends at pin {source}")
    if len(set(names)) != len(names):
        parser.error("two chains have one name")
    if args.only == "chains" and not args.chain:
        parser.error("--only chains needs at least one --chain")
    if args.only == "rules" and args.chain:
        parser.error("--only rules takes no --chain")
    if args.netlist and not args.chain:
        parser.error("--netlist needs at least one --chain")

    latchup, spacing, measured = [], [], []
    try:
        with stdout_to_stderr():
            layout, cell = load_cell(args.gds, args.cell)
            if args.only != "chains":
                latchup = lu_b(layout, cell)
                spacing = wide_space(layout, cell)
            if args.chain:
                measured = chains(layout, cell, args.chain, args.itf or default_itf())

            # the drawing measured must be the one whose netlist is simulated
            if args.netlist:
                resistors = netlist_resistors(args.netlist, cell.name)
                for (name, source, sink), (_, _, units, _) in zip(args.chain, measured):
                    listed = netlist_units(resistors, source, sink)
                    if listed != units:
                        raise LayoutError(f"chain {name} has {units} units in series on the drawing "
                                          f"and {listed} in {args.netlist}")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for line in latchup + spacing + [detail for *_, detail in measured]:
        print(line, file=sys.stderr)
    if args.only != "chains":
        print(f"lu_b_violations = {len(latchup)}")
        print(f"wide_space_violations = {len(spacing)}")
    for name, total, units, _ in measured:
        print(f"{name}_wiring_ohm = {total:.3f}")
        print(f"{name}_units = {units}")
    if len(measured) == 2:
        print(f"wiring_difference_ohm = {abs(measured[0][1] - measured[1][1]):.3f}")
    return 0 if not latchup and not spacing else 1


if __name__ == "__main__":
    sys.exit(main())
