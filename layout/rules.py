import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of an IHP SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        with stdout_to_stderr():
            layout, cell = load_cell(args.gds, args.cell)
            latchup = lu_b(layout, cell)
            spacing = wide_space(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for line in latchup + spacing:
        print(line, file=sys.stderr)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    return 0 if not latchup and not spacing else 1


if __name__ == "__main__":
    sys.exit(main())
