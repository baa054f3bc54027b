import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# family: metal, rule space, wide line width, width at the limit, other line width, run limit (um)
SPACING_FAMILIES = {
    "metal1": ("metal1", 0.22, 0.5, 0.3, 0.2, 1.0),
    **{f"metal{n}": (f"metal{n}", 0.24, 0.5, 0.39, 0.2, 1.0) for n in range(2, 6)},
    **{f"metal{n}_10um": (f"metal{n}", 0.6, 12.0, 10.0, 1.0, 10.0) for n in range(1, 6)},
    "topmetal2": ("topmetal2", 5.0, 6.0, 5.0, 2.0, 50.0),
}

SPACING_VARIANTS = ("under", "over", "narrow", "short", "swapped")


def new_layout(name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def add(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def add_n_plus(layout, cell, left, bottom, right=None, top=None):
    add(layout, cell, ACTIV, left, bottom, left + 2.0 if right is None else right, bottom + 1.0 if top is None else top)


def add_tie(layout, cell, left, bottom):
    add(layout, cell, ACTIV, left, bottom, left + 1.0, bottom + 1.0)
    add(layout, cell, PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)


def add_metal_stub(layout, cell):
    add(layout, cell, METALS["metal1"], -10.0, -10.0, -9.5, -9.5)


def latchup_layouts():
    cases = {}

    # n+ area at (0, 0; 2, 1), ties to its right at the given distance from its far edge
    for name, distances in {
        "lu_b_far": [30.0],
        "lu_b_near": [30.0, 12.0],
        "lu_b_inside_limit": [19.9],
        "lu_b_outside_limit": [20.1],
    }.items():
        layout, cell = new_layout()
        add_n_plus(layout, cell, 0.0, 0.0)
        for distance in distances:
            add_tie(layout, cell, distance, 0.0)
        add_metal_stub(layout, cell)
        cases[name] = layout

    # tie corners 19.8 and 21.2 um from the n+ corner on a diagonal, which a square reach would both pass
    for name, offset in {"lu_b_diagonal_inside": 14.0, "lu_b_diagonal_outside": 15.0}.items():
        layout, cell = new_layout()
        add_n_plus(layout, cell, 0.0, 0.0)
        add_tie(layout, cell, offset, offset)
        add_metal_stub(layout, cell)
        cases[name] = layout

    layout, cell = new_layout()
    add_n_plus(layout, cell, 0.0, 0.0, right=40.0)
    add_tie(layout, cell, -2.0, 0.0)
    add_metal_stub(layout, cell)
    cases["lu_b_long_strip"] = layout

    layout, cell = new_layout()
    add_n_plus(layout, cell, 0.0, 0.0)
    add_tie(layout, cell, 12.0, 0.0)
    add(layout, cell, NWELL, 10.0, -2.0, 16.0, 3.0)
    add_metal_stub(layout, cell)
    cases["lu_b_tie_in_nwell"] = layout

    layout, cell = new_layout()
    add_n_plus(layout, cell, 0.0, 0.0)
    add(layout, cell, NWELL, -1.0, -1.0, 3.0, 2.0)
    add_tie(layout, cell, 40.0, 0.0)
    add_metal_stub(layout, cell)
    cases["lu_b_n_plus_in_nwell"] = layout

    # one n+ area near the tie and one far, then mirrored
    for name, sign in {"lu_b_two_areas": 1.0, "lu_b_two_areas_mirrored": -1.0}.items():
        layout, cell = new_layout()
        add_tie(layout, cell, 0.0, 0.0)
        near = sorted((sign * 6.0, sign * 8.0))
        far = sorted((sign * 30.0, sign * 32.0))
        add_n_plus(layout, cell, near[0], 0.0, right=near[1])
        add_n_plus(layout, cell, far[0], 0.0, right=far[1])
        add_metal_stub(layout, cell)
        cases[name] = layout

    layout, cell = new_layout()
    add(layout, cell, METALS["metal1"], 0.0, 0.0, 0.5, 5.0)
    cases["no_activ"] = layout

    layout, cell = new_layout()
    add_tie(layout, cell, 0.0, 0.0)
    cases["no_metal"] = layout

    layout, cell = new_layout()
    add_tie(layout, cell, 0.0, 0.0)
    add_metal_stub(layout, cell)
    other = layout.create_cell("OTHER")
    add(layout, other, ACTIV, 0.0, 0.0, 1.0, 1.0)
    cases["two_top_cells"] = layout

    return cases


def spacing_layout(family, variant):
    metal, space, wide, limit, other, run = SPACING_FAMILIES[family]
    step = 0.1 if metal == "topmetal2" else 0.01
    gap = space + step if variant == "over" else space - step
    first = limit if variant == "narrow" else wide
    length = 2.0 * run + 10.0
    other_length = run if variant == "short" else length
    layer = METALS[metal]

    layout, cell = new_layout()
    add_tie(layout, cell, -20.0, -20.0)

    # vertical lines side by side, wide one on the left, or horizontal with the wide one on top
    if variant == "swapped":
        add(layout, cell, layer, 0.0, 0.0, other_length, other)
        add(layout, cell, layer, 0.0, other + gap, length, other + gap + first)
    else:
        add(layout, cell, layer, 0.0, 0.0, first, length)
        add(layout, cell, layer, first + gap, 0.0, first + gap + other, other_length)
    return layout


def spacing_layouts():
    cases = {}
    for family in SPACING_FAMILIES:
        for variant in SPACING_VARIANTS:
            cases[f"{family}_{variant}"] = spacing_layout(family, variant)

    # TopMetal2 inside IND is exempt
    layout = spacing_layout("topmetal2", "under")
    cell = layout.top_cell()
    lines = cell.dbbox_per_layer(layout.layer(*METALS["topmetal2"])).enlarged(1.0, 1.0)
    cell.shapes(layout.layer(*IND)).insert(lines)
    cases["topmetal2_in_inductor"] = layout
    return cases


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, layout in {**latchup_layouts(), **spacing_layouts()}.items():
        path = folder / f"{name}.gds"
        layout.write(str(path))
        paths[name] = path
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
