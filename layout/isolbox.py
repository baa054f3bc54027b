import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rows import NetlistError, read_block, read_subcircuits  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

# conductors from diffusion to TopMetal2, each with its label layers
STACK = [
    ("diff", None, []),
    ("cont", (6, 0), []),
    ("metal1", (8, 0), [(8, 25), (8, 2)]),
    ("via1", (19, 0), []),
    ("metal2", (10, 0), [(10, 25), (10, 2)]),
    ("via2", (29, 0), []),
    ("metal3", (30, 0), [(30, 25), (30, 2)]),
    ("via3", (49, 0), []),
    ("metal4", (50, 0), [(50, 25), (50, 2)]),
    ("via4", (66, 0), []),
    ("metal5", (67, 0), [(67, 25), (67, 2)]),
    ("topvia1", (125, 0), []),
    ("topmetal1", (126, 0), [(126, 25), (126, 2)]),
    ("topvia2", (133, 0), []),
    ("topmetal2", (134, 0), [(134, 25), (134, 2)]),
]

# the macro's isolbox devices sit two levels down, in alap_diamond within alap_macro within alap_ana
LEVELS = 4

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
TOLERANCE = 0.01

# the kit's nmosi.d: NWell over nBuLay in an unbroken ring at least this wide (um)
JOINT_WIDTH = 0.62

# the kit's LVS deck ends its log with one of these
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"


class WellError(Exception):
    pass


class Well:
    def __init__(self, box, pwell, nwell, bulk):
        self.box = box
        self.pwell = pwell
        self.nwell = nwell
        self.bulk = bulk

    @property
    def width(self):
        return round(self.box.height(), 3)

    @property
    def length(self):
        return round(self.box.width(), 3)

    def line(self, name):
        return f"{name} {self.pwell} {self.nwell} {self.bulk} isolbox w={self.width:g}u l={self.length:g}u"


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"{path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, number):
    return db.Region(cell.begin_shapes_rec(layout.layer(*number)))


def instance_paths(schematic, cell_name):
    """{subcircuit: its instance path below cell_name, as read_block names it}, for subcircuits placed once."""
    try:
        subcircuits = read_subcircuits(schematic)
    except NetlistError as error:
        raise WellError(str(error)) from None
    paths = {}

    def walk(name, path, depth):
        if depth > 8:
            raise WellError(f"{name} nests too deep")
        for words in subcircuits[name][2]:
            nodes = [word for word in words[1:] if "=" not in word]
            if words[0][:1].lower() != "x" or not nodes or nodes[-1].lower() not in subcircuits:
                continue
            child = nodes[-1].lower()
            paths.setdefault(child, []).append(path + [words[0][1:].lower()])
            walk(child, path + [words[0][1:].lower()], depth + 1)

    if cell_name.lower() not in subcircuits:
        raise WellError(f"{schematic} has no subcircuit {cell_name}")
    walk(cell_name.lower(), [], 0)
    return {name: ".".join(found[0]) for name, found in paths.items() if len(found) == 1}


def flattened(layout, cell, paths):
    """A flat copy of the cell whose labels below the top carry the instance path of their cell.

    A label of a cell that is placed more than once, or that paths does not know, is dropped.
    """
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(cell.name)
    top.copy_tree(cell)
    for index in top.called_cells():
        child = copy.cell(index)
        prefix = paths.get(child.name.lower())
        for layer in copy.layer_indexes():
            texts = [shape for shape in child.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                if prefix:
                    shape.text = db.Text(f"{prefix}.{shape.text.string}", shape.text.trans)
                else:
                    shape.delete()
    top.flatten(-1, True)
    return copy, top


def net_of(l2n, labels, layer, shapes, what):
    # probe inside each piece, since the middle of a ring is its hole
    names = set()
    for piece in shapes.decompose_convex_to_region().each():
        net = l2n.probe_net(layer, piece.bbox().center())
        if net is None:
            raise WellError(f"{what} at {piece.bbox()} is on no net")
        if not labels.get(net.cluster_id):
            raise WellError(f"{what} at {piece.bbox()} is on a net with no label")
        names.add(name_of(labels[net.cluster_id], what))
    if len(names) != 1:
        listed = ", ".join(sorted(names)) or "no net"
        raise WellError(f"{what} is on {listed}, not one net")
    return names.pop()


def name_of(labels, what):
    # a label of the top names the net; below it, the one nearest the top
    top = {label for label in labels if "." not in label}
    if len(top) > 1:
        raise WellError(f"{what} is on a net labelled {', '.join(sorted(top))}")
    return top.pop() if top else min(labels, key=lambda label: (label.count("."), label))


def find_wells(layout, cell, paths=None):
    """Each isolated p-well with its drawn outline and the nets of its three terminals.

    The outline is the NWell ring around the nBuLay, the p-well net that of the p+ taps inside
    the ring, the NWell net that of the ring's n+ tap, and the bulk that of the substrate's p+ taps.
    The ring must overlap the nBuLay all the way round, since that overlap is the only path from
    the ring's tap to the buried layer. A cell that places others is flattened first, its labels
    below the top named by paths (instance_paths).
    """
    if cell.child_cells():
        layout, cell = flattened(layout, cell, paths or {})
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
    poly = l2n.make_layer(layout.layer(*GATPOLY), "poly")
    # a channel would join source and drain, so diffusion is taken without the gates
    diff = activ - poly
    l2n.register(diff, "diff")
    layers["diff"] = diff
    for name, number, labels in STACK[1:]:
        layers[name] = l2n.make_layer(layout.layer(*number), name)
        for index, label in enumerate(labels):
            text = l2n.make_layer(layout.layer(*label), f"{name}_text{index}")
            l2n.connect(layers[name], text)
    names = [name for name, _, _ in STACK]
    for name in names:
        l2n.connect(layers[name])
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    # every label of each net, since the extractor keeps one name where a net has several
    labels = {}
    for name, _, texts in STACK[1:]:
        for text_layer in texts:
            for text in db.Texts(cell.begin_shapes_rec(layout.layer(*text_layer))).each():
                net = l2n.probe_net(layers[name], text.trans.disp)
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(text.string)

    nwell = region(layout, cell, NWELL).merged()
    nbulay = region(layout, cell, NBULAY).merged()
    diffusion = region(layout, cell, ACTIV) - region(layout, cell, GATPOLY)
    ptap = diffusion & region(layout, cell, PSD)
    ntap = diffusion - region(layout, cell, PSD)

    substrate_taps = ptap.outside(nwell).not_interacting(nbulay)
    if substrate_taps.is_empty():
        raise WellError("no p+ tap on the substrate")
    bulk = net_of(l2n, labels, diff, substrate_taps, "substrate tap")

    wells = []
    for buried in nbulay.each():
        rings = nwell.interacting(db.Region(buried))
        if rings.count() != 1:
            raise WellError(f"nBuLay at {buried.bbox()} meets {rings.count()} NWell shapes, not one ring")
        ring = next(rings.each())
        if ring.holes() != 1:
            raise WellError(f"NWell at {ring.bbox()} is no closed ring around an isolated p-well")
        outline = ring.bbox()
        joint = (db.Region(ring) & db.Region(buried)).merged()
        if joint.count() != 1 or next(joint.each()).holes() != 1:
            raise WellError(f"the NWell ring at {outline} and its nBuLay overlap in no closed ring")
        narrow = joint.width_check(int(round(JOINT_WIDTH / layout.dbu)))
        if not narrow.is_empty():
            raise WellError(f"the NWell ring at {outline} overlaps its nBuLay by less than {JOINT_WIDTH:g} um "
                            f"at {narrow.bbox()}")
        inside = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        taps = (ptap & inside).merged()
        if taps.is_empty():
            raise WellError(f"the isolated p-well at {outline} has no p+ tap")
        ring_taps = (ntap & db.Region(ring)).merged()
        if ring_taps.is_empty():
            raise WellError(f"the NWell ring at {outline} has no n+ tap")
        wells.append(Well(
            db.DBox(outline.left * layout.dbu, outline.bottom * layout.dbu,
                    outline.right * layout.dbu, outline.top * layout.dbu),
            net_of(l2n, labels, diff, taps, f"p-well tap of the well at {outline}"),
            net_of(l2n, labels, diff, ring_taps, f"n+ ring of the well at {outline}"),
            bulk))
    wells.sort(key=lambda well: (well.box.bottom, well.box.left))
    return wells


def inlined(path, seen=None):
    """The lines of a SPICE file with each file that it includes written in its place, once."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += inlined(path.parent / words[1].strip("'\""), seen)
        else:
            lines.append(line)
    return lines


def strip(schematic, output):
    """The schematic without its isolbox devices, its included files written in, for Magic's extraction and match."""
    kept, dropping, dropped = [], False, 0
    for line in inlined(schematic):
        if line.startswith("+") and dropping:
            continue
        words = line.split("$")[0].split()
        dropping = bool(words) and words[0][:1].lower() == "x" and "isolbox" in [word.lower() for word in words]
        if dropping:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise WellError(f"{schematic} holds no isolbox")
    Path(output).write_text("\n".join(kept) + "\n")
    return dropped


def magic_configuration(cell, schematic, layout, output):
    """A configuration that has the sign-off command extract and match the cell against schematic."""
    Path(output).write_text(
        f'name = "{cell}_magic"\nkind = "analog"\nkit = "ihp-sg13g2"\n\n'
        f'[library]\ncells = ["{cell}"]\nschematic = "{schematic}"\nlayout = "{layout}"\n')


def flat_block(schematic, cell_name):
    try:
        return read_block(schematic, cell_name, levels=LEVELS)
    except NetlistError as error:
        raise WellError(str(error)) from None


def magic_name(net):
    """A net of the flattened schematic as Magic's netlist names it: mac.dia.pgate is xmac_xdia_pgate."""
    *path, name = net.split(".")
    return "_".join([f"x{part}" for part in path] + [name])


def compare(wells, schematic, cell_name):
    """Pairs each drawn well with the schematic's isolbox on the same p-well: nets and size within 1%."""
    block = flat_block(schematic, cell_name)
    wanted = {device.nets[0]: device for device in block.devices.values() if device.model == "isolbox"}
    drawn = {}
    for well in wells:
        if well.pwell in drawn:
            raise WellError(f"two drawn wells are on {well.pwell}")
        drawn[well.pwell] = well
    problems = [f"the schematic has no isolbox on {net}, which a drawn well holds" for net in drawn if net not in wanted]
    for net, device in wanted.items():
        well = drawn.get(net)
        if well is None:
            problems.append(f"{device.name} on {net} is drawn nowhere")
            continue
        if (well.nwell, well.bulk) != device.nets[1:]:
            problems.append(f"{device.name} ties its NWell and bulk to {' and '.join(device.nets[1:])}, "
                            f"the drawing to {well.nwell} and {well.bulk}")
        for key, size in (("w", well.width), ("l", well.length)):
            given = getattr(device, key)
            if abs(size - given) > TOLERANCE * given:
                problems.append(f"{device.name} has {key}={given:g}u, the drawn well {size:g}u")
    if problems:
        raise WellError("; ".join(problems))


def add_wells(netlist, cell_name, wells, output):
    """Magic's netlist with one isolbox per drawn well, placed before the cell's .ends."""
    path = Path(netlist)
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if SUBCKT.match(line) and SUBCKT.match(line).group(1).lower() == cell_name.lower()), None)
    if start is None:
        raise WellError(f"{path} has no .subckt {cell_name}")
    end = next((i for i in range(start + 1, len(lines)) if ENDS.match(lines[i])), None)
    if end is None:
        raise WellError(f"{path}: .subckt {cell_name} has no .ends")
    nets = set()
    for line in lines[start:end]:
        nets.update(word for word in line.split()[1:] if "=" not in word)
    named = []
    for well in wells:
        well = Well(well.box, *map(magic_name, (well.pwell, well.nwell, well.bulk)))
        for net in (well.pwell, well.nwell, well.bulk):
            if net not in nets:
                raise WellError(f"net {net} of a drawn well is not in {path}")
        named.append(well)
    added = [well.line(f"Xisolbox{index}") for index, well in enumerate(named)]
    Path(output).write_text("\n".join(lines[:end] + added + lines[end:]) + "\n")
    return added


def kit_netlist(schematic, cell_name, output, keep_nwell=False):
    """The cell as the kit's LVS deck reads it: M lines for transistors and D lines for isolbox devices.

    The deck takes an isolbox's NWell terminal from the nBuLay alone and joins that to nothing drawn,
    so each one is given a net of its own unless keep_nwell is set; find_wells traces the ring instead.
    """
    block = flat_block(schematic, cell_name)
    nets = {net for device in block.devices.values() for net in device.nets} | set(block.ports)
    lines = [f"* {block.name} for the kit's LVS deck", f".subckt {block.name} {' '.join(block.ports)}"]
    freed = []
    for name, device in block.devices.items():
        size = f"w={device.w:g}u l={device.l:g}u"
        if device.kind in ("n", "p"):
            lines.append(f"M{name} {' '.join(device.nets)} {device.model} {size}")
        elif device.kind == "r":
            lines.append(f"R{name} {' '.join(device.nets)} {device.model} {size}")
        elif device.kind == "c":
            lines.append(f"C{name} {' '.join(device.nets)} {device.model} {size}")
        elif device.model == "isolbox":
            pwell, nwell, bulk = device.nets
            if not keep_nwell:
                nwell = f"{name}_nbulay"
                if nwell in nets:
                    raise WellError(f"{block.name} already has a net {nwell}")
                freed.append(nwell)
            lines.append(f"D{name} {pwell} {nwell} {bulk} isolbox {size}")
        else:
            raise WellError(f"{name} is a {device.model}, which this netlist does not carry")
    if not any(device.model == "isolbox" for device in block.devices.values()):
        raise WellError(f"{block.name} holds no isolbox")
    lines.append(f".ends {block.name}")
    Path(output).write_text("\n".join(lines) + "\n")
    return freed


def verdict(log):
    """Passes only on the deck's own line for a match."""
    path = Path(log)
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if NO_MATCH in text:
        raise WellError(f"{path}: the kit's deck reports that the netlists don't match")
    if MATCH not in text:
        raise WellError(f"{path} holds no verdict of the kit's deck")
    return MATCH


def main(argv=None):
    parser = argparse.ArgumentParser(description="isolated p-wells for a drawn cell's extracted netlist")
    commands = parser.add_subparsers(dest="command", required=True)
    stripping = commands.add_parser("strip", help="the schematic without isolbox devices, and a configuration "
                                                  "that matches the layout against it")
    stripping.add_argument("schematic")
    stripping.add_argument("--cell", required=True)
    stripping.add_argument("--layout", required=True)
    stripping.add_argument("-o", "--output", required=True, help="schematic written")
    stripping.add_argument("--config", required=True, help="configuration written")
    adding = commands.add_parser("add", help="Magic's netlist with one isolbox per drawn well")
    adding.add_argument("gds")
    adding.add_argument("netlist")
    adding.add_argument("--cell", required=True)
    adding.add_argument("--schematic", required=True, help="the cell's schematic, whose isolbox devices the wells must match")
    adding.add_argument("-o", "--output", required=True)
    checking = commands.add_parser("check", help="each drawn well against the schematic's isolbox devices")
    checking.add_argument("gds")
    checking.add_argument("--cell", required=True)
    checking.add_argument("--schematic", required=True)
    writing = commands.add_parser("netlist", help="the cell's schematic as the kit's LVS deck reads it")
    writing.add_argument("schematic")
    writing.add_argument("--cell", required=True)
    writing.add_argument("--keep-nwell", action="store_true",
                         help="leave each isolbox's NWell terminal on the schematic's net")
    writing.add_argument("-o", "--output", required=True)
    judging = commands.add_parser("verdict", help="fails unless the kit's deck logged a match")
    judging.add_argument("log")
    args = parser.parse_args(argv)
    try:
        if args.command == "strip":
            count = strip(args.schematic, args.output)
            magic_configuration(args.cell, args.output, args.layout, args.config)
            print(f"{args.output}: {count} isolbox devices left out")
            return 0
        if args.command == "netlist":
            freed = kit_netlist(args.schematic, args.cell, args.output, args.keep_nwell)
            print(f"{args.output}: NWell terminals on {', '.join(freed) or 'their schematic nets'}")
            return 0
        if args.command == "verdict":
            print(f"{args.log}: {verdict(args.log)}")
            return 0
        layout, cell = read_layout(args.gds, args.cell)
        wells = find_wells(layout, cell, instance_paths(args.schematic, args.cell))
        compare(wells, args.schematic, args.cell)
        if args.command == "check":
            for index, well in enumerate(wells):
                print(well.line(f"well{index}"))
            return 0
        for line in add_wells(args.netlist, args.cell, wells, args.output):
            print(line)
    except WellError as error:
        print(f"isolbox: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
