import klayout.db as db

from rule_layouts import ACTIV, CONT, METALS, NWELL, PSD, add, new_layout

METAL1 = METALS["metal1"]
METAL1_TEXT = (8, 25)
NBULAY = (32, 0)

RING = 1.05


def add_ring(layout, cell, layer, left, bottom, right, top, width):
    outer = db.DPolygon(db.DBox(left, bottom, right, top))
    outer.insert_hole(db.DBox(left + width, bottom + width, right - width, top - width))
    cell.shapes(layout.layer(*layer)).insert(outer)


def add_tap(layout, cell, left, bottom, net, p_plus=True):
    """A 1 um tap with a contact, its Metal1 and a label; net None leaves it unlabelled."""
    add(layout, cell, ACTIV, left, bottom, left + 1.0, bottom + 1.0)
    if p_plus:
        add(layout, cell, PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)
    add(layout, cell, CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)
    add(layout, cell, METAL1, left + 0.2, bottom + 0.2, left + 0.8, bottom + 0.8)
    if net:
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(net, left + 0.5, bottom + 0.5))


def add_well(layout, cell, left, bottom, length, width, pwell="pw", nwell="VDD",
             inner_tap=True, ring_tap=True, overlap=0.65, notch=False):
    """An isolated p-well as the kit's isolbox draws it: nBuLay under an NWell ring, n+ on the ring.

    overlap is how far the nBuLay reaches under the ring, and notch cuts it back to the ring's
    inner edge over 1 um of the right side.
    """
    right, top = left + length, bottom + width
    add_ring(layout, cell, NWELL, left, bottom, right, top, RING)
    inset = RING - overlap
    buried = db.Region(db.DBox(left + inset, bottom + inset, right - inset, top - inset).to_itype(layout.dbu))
    if notch:
        buried -= db.Region(db.DBox(right - RING, bottom + 3.0, right, bottom + 4.0).to_itype(layout.dbu))
    cell.shapes(layout.layer(*NBULAY)).insert(buried)
    if ring_tap:
        add(layout, cell, ACTIV, left + 0.25, bottom + 2.0, left + 0.8, bottom + 3.0)
        add(layout, cell, CONT, left + 0.45, bottom + 2.42, left + 0.61, bottom + 2.58)
        add(layout, cell, METAL1, left + 0.23, bottom + 2.2, left + 0.83, bottom + 2.8)
        if nwell:
            cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(nwell, left + 0.53, bottom + 2.5))
    if inner_tap:
        add_tap(layout, cell, left + 3.0, bottom + 3.0, pwell)


def write(path, wells, substrate="VSS"):
    """wells: dicts of add_well's keywords with left, bottom, length and width."""
    layout, cell = new_layout("cell")
    add_tap(layout, cell, -5.0, 0.0, substrate)
    for well in wells:
        add_well(layout, cell, **well)
    layout.write(str(path))
    return path


NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 VDD A pw pw sg13_hv_nmos w=10u l=0.45u
X1 VDD B out out sg13_hv_nmos w=10u l=0.45u
C0 A VSS 1e-15
.ends cell
"""

LOG_MATCH = """\
2026-12-25 15:29:25 +0000: Memory Usage (416128K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-25 15:29:25 +0000: Memory Usage (416256K) : ==========================================
2026-12-25 15:29:25 +0000: Memory Usage (416256K) : INFO : Congratulations! Netlists match.
2026-12-25 15:29:25 +0000: Memory Usage (416256K) : ==========================================
2026-12-25 15:29:25 +0000: Memory Usage (416256K) : LVS Total Run time 0.874000 seconds
"""

LOG_NO_MATCH = """\
2026-12-25 15:23:27 +0000: Memory Usage (415872K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-25 15:23:27 +0000: Memory Usage (416000K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
2026-12-25 15:23:27 +0000: Memory Usage (416000K) : ERROR : Netlists don't match
2026-12-25 15:23:27 +0000: Memory Usage (416000K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
2026-12-25 15:23:27 +0000: Memory Usage (416000K) : LVS Total Run time 0.869000 seconds
"""

LOG_CUT_SHORT = """\
2026-12-25 15:23:27 +0000: Memory Usage (415744K) : Extracting ntap1 device
2026-12-25 15:23:27 +0000: Memory Usage (415744K) : Extracting ptap1 device
"""

SCHEMATIC = """.subckt cell A B VDD VSS
XM1 VDD A pw pw sg13_hv_nmos w=10u l=0.45u
XISO1 pw VDD VSS isolbox w={w1}u l={l1}u $ around xm1
XM2 VDD B out out sg13_hv_nmos w=10u l=0.45u
XISO2 out VDD VSS isolbox w={w2}u
+ l={l2}u
.ends cell
"""
