import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import NetlistError, read_subcircuits  # noqa: E402

# layers by their names in the kit's technology LEF, with their GDS layer numbers
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
CUTS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
DRAWING = 0
PIN = 2
BOUNDARIES = [(189, 4), (189, 0)]

POWER = ("VDD", "VDD_CORE")
GROUND = ("VSS",)
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")


class AbstractError(Exception):
    pass


class Pin:
    def __init__(self, name):
        self.name = name
        self.shapes = {}
        self.use = "POWER" if name in POWER else "GROUND" if name in GROUND else "SIGNAL"
        self.direction = "INOUT"


def load(path, name):
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AbstractError(f"{path}: unreadable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise AbstractError(f"{path}: no cell named {name}")
    return layout, cell


def region(layout, cell, number, datatype=DRAWING):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def outline(layout, cell):
    for number, datatype in BOUNDARIES:
        drawn = region(layout, cell, number, datatype)
        if not drawn.is_empty():
            return drawn.bbox()
    if cell.bbox().empty():
        raise AbstractError(f"cell {cell.name} is empty")
    return cell.bbox()


def labelled_pins(layout, cell):
    """Each label on a metal's pin purpose in the top cell, with the drawn metal under it on that metal.

    A macro's blocks keep the labels of their own ports, which are no pins of the macro.
    """
    pins = {}
    for metal, number in METALS.items():
        index = layout.find_layer(number, PIN)
        if index is None:
            continue
        drawn = None
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            if drawn is None:
                drawn = region(layout, cell, number)
            point = db.Point(text.x, text.y)
            under = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if under.is_empty():
                raise AbstractError(f"the label {text.string} at ({point.x / 1000:.3f}, {point.y / 1000:.3f}) "
                                    f"lies on no {metal}")
            pin = pins.setdefault(text.string, Pin(text.string))
            pin.shapes[metal] = (pin.shapes.get(metal, db.Region()) + under).merged()
    return pins


def obstructions(layout, cell, pins):
    """Every metal and cut shape that no pin covers, merged, by layer."""
    found = {}
    for name, number in [*METALS.items(), *CUTS.items()]:
        drawn = region(layout, cell, number)
        for pin in pins.values():
            drawn -= pin.shapes.get(name, db.Region())
        if not drawn.is_empty():
            found[name] = drawn
    return found


def number(value):
    return f"{value / 1000:.3f}"


def geometry(layer, shapes, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    pieces = shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in sorted(pieces.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}  RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
        else:
            points = " ".join(f"{number(point.x)} {number(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def abstract(name, box, pins, blocked):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  FOREIGN {name} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;"]

    # no SYMMETRY statement, which LEF reads as none
    for pin in sorted(pins.values(), key=lambda pin: pin.name):
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for metal in METALS:
            if metal in pin.shapes:
                lines += geometry(metal, pin.shapes[metal], "      ")
        lines += ["    END", f"  END {pin.name}"]
    if blocked:
        lines.append("  OBS")
        for layer, shapes in blocked.items():
            lines += geometry(layer, shapes, "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def schematic_ports(path, name):
    try:
        found = read_subcircuits(path).get(name.lower())
    except NetlistError as error:
        raise AbstractError(str(error)) from None
    if not found:
        raise AbstractError(f"{path} has no subcircuit {name}")
    return found[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a drawn analog block from its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, help="top cell, which names the macro")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--schematic", help="SPICE file whose subcircuit of the cell's name lists every port")
    parser.add_argument("--direction", action="append", default=[], metavar="PIN=DIRECTION",
                        help=f"one of {', '.join(DIRECTIONS)} for a pin (default INOUT)")
    args = parser.parse_args(argv)

    directions = {}
    for entry in args.direction:
        pin, _, direction = entry.partition("=")
        if direction.upper() not in DIRECTIONS:
            parser.error(f"--direction {entry}: give PIN=one of {', '.join(DIRECTIONS)}")
        directions[pin] = direction.upper()

    try:
        layout, cell = load(args.gds, args.cell)
        if layout.dbu != 0.001:
            raise AbstractError(f"{args.gds}: database unit {layout.dbu:g} um, not 0.001")
        pins = labelled_pins(layout, cell)
        if not pins:
            raise AbstractError(f"cell {args.cell} has no label on the pin purpose of any metal")
        if args.schematic:
            ports = schematic_ports(args.schematic, args.cell)
            missing = [port for port in ports if port not in pins]
            extra = [pin for pin in pins if pin not in ports]
            if missing:
                raise AbstractError(f"ports with no label: {', '.join(missing)}")
            if extra:
                raise AbstractError(f"labels that name no port of {args.cell} in {args.schematic}: {', '.join(extra)}")
        for pin, direction in directions.items():
            if pin not in pins:
                raise AbstractError(f"--direction names {pin}, which no label names")
            pins[pin].direction = direction
        blocked = obstructions(layout, cell, pins)
        text = abstract(args.cell, outline(layout, cell), pins, blocked)
    except AbstractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.output}: {args.cell}, {len(pins)} pins, obstructions on {len(blocked)} layers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
