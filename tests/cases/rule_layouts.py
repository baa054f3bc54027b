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
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
CUTS = {
    "via1": (19, 0),
    "via2": (29, 0),
    "via3": (49, 0),
    "via4": (66, 0),
    "topvia1": (125, 0),
    "topvia2": (133, 0),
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


def add_pin(layout, cell, metal, name, x, y, half):
    layer = METALS[metal]
    add(layout, cell, (layer[0], 2), x - half, y - half, x + half, y + half)
    cell.shapes(layout.layer(layer[0], 2)).insert(db.DText(name, db.DTrans(x, y)))


def add_cut(layout, cell, via, x, y, size=0.19):
    add(layout, cell, CUTS[via], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def add_resistor(layout, cell, x, y=0.0, length=10.0, poly_body=False):
    # 1 um wide body from y up to y + length on PolyRes alone, as the kit's PCells draw it, and
    # GatPoly heads 0.6 um tall with a contact bar over each
    for low, high in ((y - 0.7, y), (y + length, y + length + 0.7)):
        add(layout, cell, GATPOLY, x, low, x + 1.0, high)
    if poly_body:
        add(layout, cell, GATPOLY, x, y, x + 1.0, y + length)
    add(layout, cell, POLYRES, x, y, x + 1.0, y + length)
    for low in (y - 0.7, y + length + 0.1):
        add(layout, cell, CONT, x + 0.1, low, x + 0.9, low + 0.6)
        add(layout, cell, METALS["metal1"], x, low - 0.05, x + 1.0, low + 0.65)


# Metal2 is 0.19 um wide outside the joints, so its squares are lengths over 0.19 um
LEAD = 0.19
JOINT = 0.6


def feedback_layout(rf_lead=20.0, rg_lead=20.0, rf_cuts=1, rg_cuts=1, drop_cut=None, short=False, dummy=False,
                    poly_body=False):
    """Rf from OUT over units at x = 0 and 3 to X, Rg from X over units at 6 and 9 to VREF."""
    layout, cell = new_layout()
    for x in (0.0, 3.0, 6.0, 9.0):
        add_resistor(layout, cell, x, poly_body=poly_body)
    top, bottom = 10.4, -0.4
    offsets = {1: [0.0], 2: [-0.15, 0.15]}

    # top joints on Metal2, one per chain, over 1 or 2 stacked cuts at each end
    for chain, (left, cuts) in {"rf": (0.5, rf_cuts), "rg": (6.5, rg_cuts)}.items():
        add(layout, cell, METALS["metal2"], left - 0.1, top - JOINT / 2, left + 3.1, top + JOINT / 2)
        for x in (left, left + 3.0):
            for k, offset in enumerate(offsets[cuts]):
                if drop_cut != (chain, x, k):
                    add_cut(layout, cell, "via1", x, top + offset)

    # leads down to OUT and VREF, X in the middle of the bottom bar
    for x, length, name in ((0.5, rf_lead, "OUT"), (9.5, rg_lead, "VREF")):
        add_cut(layout, cell, "via1", x, bottom)
        add(layout, cell, METALS["metal2"], x - LEAD / 2, bottom - length - LEAD / 2, x + LEAD / 2, bottom + LEAD / 2)
        add_pin(layout, cell, "metal2", name, x, bottom - length, LEAD / 2)
    for x in (3.5, 6.5):
        add_cut(layout, cell, "via1", x, bottom)
    add(layout, cell, METALS["metal2"], 3.5 - LEAD / 2, bottom - LEAD / 2, 6.5 + LEAD / 2, bottom + LEAD / 2)
    add_pin(layout, cell, "metal2", "X", 5.0, bottom, LEAD / 2)

    if short:
        add(layout, cell, METALS["metal2"], 0.5 - LEAD / 2, bottom - rf_lead, 9.5 + LEAD / 2, bottom - rf_lead + LEAD)
    if dummy:
        # a unit hung from X by one head carries no current
        add_resistor(layout, cell, 4.5, y=-25.0)
        add_cut(layout, cell, "via1", 5.0, -14.6)
        add(layout, cell, METALS["metal2"], 5.0 - LEAD / 2, -14.6 - LEAD / 2, 5.0 + LEAD / 2, bottom)
    add_tie(layout, cell, -20.0, -20.0)
    return layout


def chain_layouts():
    cases = {}

    # plain strips with full-width pins at both ends: 49 um / 0.5 um is 98 squares
    for metal in ("metal1", "metal2", "topmetal2"):
        layout, cell = new_layout()
        add(layout, cell, METALS[metal], 0.0, 0.0, 50.0, 0.5)
        add_pin(layout, cell, metal, "A", 0.25, 0.25, 0.25)
        add_pin(layout, cell, metal, "B", 49.75, 0.25, 0.25)
        add_tie(layout, cell, -20.0, -20.0)
        cases[f"chain_strip_{metal}"] = layout

    # via stacks with the pins over whole pads, one or two cuts on Via1
    for name, via1_cuts in {"chain_stack_single": 1, "chain_stack_double": 2}.items():
        layout, cell = new_layout()
        for metal in ("metal1", "metal2", "metal3"):
            add(layout, cell, METALS[metal], 0.0, 0.0, 0.6, 0.6)
        for k in range(via1_cuts):
            add_cut(layout, cell, "via1", 0.3, 0.15 + 0.3 * k if via1_cuts == 2 else 0.3)
        add_cut(layout, cell, "via2", 0.3, 0.3)
        add_pin(layout, cell, "metal1", "A", 0.3, 0.3, 0.3)
        add_pin(layout, cell, "metal3", "B", 0.3, 0.3, 0.3)
        add_tie(layout, cell, -20.0, -20.0)
        cases[name] = layout

    layout, cell = new_layout()
    for metal in ("metal5", "topmetal1", "topmetal2"):
        add(layout, cell, METALS[metal], 0.0, 0.0, 2.0, 2.0)
    add_cut(layout, cell, "topvia1", 1.0, 1.0, size=0.42)
    add_cut(layout, cell, "topvia2", 1.0, 1.0, size=0.9)
    add_pin(layout, cell, "metal5", "A", 1.0, 1.0, 1.0)
    add_pin(layout, cell, "topmetal2", "B", 1.0, 1.0, 1.0)
    add_tie(layout, cell, -20.0, -20.0)
    cases["chain_stack_top"] = layout

    # feedback pairs
    cases["chain_equal"] = feedback_layout()
    cases["chain_equal_poly_body"] = feedback_layout(poly_body=True)
    cases["chain_rf_longer"] = feedback_layout(rf_lead=30.0)
    cases["chain_rg_longer"] = feedback_layout(rg_lead=30.0)
    cases["chain_rf_double"] = feedback_layout(rf_cuts=2)
    cases["chain_both_double"] = feedback_layout(rf_cuts=2, rg_cuts=2)
    cases["chain_rf_double_one_missing"] = feedback_layout(rf_cuts=2, rg_cuts=2, drop_cut=("rf", 3.5, 1))
    cases["chain_rf_open"] = feedback_layout(drop_cut=("rf", 3.5, 0))
    cases["chain_shorted"] = feedback_layout(short=True)
    cases["chain_dummy"] = feedback_layout(dummy=True)

    # labels missing or given twice
    layout = feedback_layout()
    add_pin(layout, layout.top_cell(), "metal2", "X", 3.5, -0.4, LEAD / 2)
    cases["chain_x_twice"] = layout
    layout = feedback_layout()
    add(layout, layout.top_cell(), METALS["metal4"], 30.0, 30.0, 31.0, 31.0)
    layout.top_cell().shapes(layout.layer(50, 2)).insert(db.DText("Y", db.DTrans(40.0, 40.0)))
    cases["chain_label_off_metal"] = layout
    return cases


def chain_netlists():
    """Netlists of the feedback pairs' cell TOP, two units a chain as drawn, and wrong ones."""
    def deck(rf, rg, name="TOP", extra=""):
        lines = [f".subckt {name} OUT X VREF VSS"]
        nets = ["OUT"] + [f"f{k}" for k in range(1, rf)] + ["X"] + [f"g{k}" for k in range(1, rg)] + ["VREF"]
        for k in range(rf + rg):
            lines.append(f"XR{k + 1} {nets[k]} {nets[k + 1]} VSS rsil w=1u l=10u $ unit {k + 1}")
        lines.append("XD1 VSS VSS VSS rsil w=1u l=10u")
        return "\n".join(["* chain netlist", *lines, extra, f".ends {name}", ""])

    return {
        "chain_netlist_equal": deck(2, 2),
        "chain_netlist_rf_three": deck(3, 2),
        "chain_netlist_other_cell": deck(2, 2, name="OTHER"),
        "chain_netlist_short_line": deck(2, 2, extra="XR9 X VSS rsil w=1u l=10u"),
        "chain_netlist_no_ends": deck(2, 2).replace(".ends TOP", ""),
    }


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, layout in {**latchup_layouts(), **spacing_layouts(), **chain_layouts()}.items():
        path = folder / f"{name}.gds"
        layout.write(str(path))
        paths[name] = path
    for name, text in chain_netlists().items():
        path = folder / f"{name}.spice"
        path.write_text(text)
        paths[name] = path
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
