import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rows  # noqa: E402

METAL3, METAL5 = (30, 0), (67, 0)
PINS = {3: (30, 2), 5: (67, 2)}

# a block 40 um wide and 30 um tall with Metal5 trunks from 2 to 28 um, and a Metal3 riser
BLOCK = ".subckt blk A B VDD VSS\n.ends blk\n"
RISER = ".subckt rsr P VSS\n.ends rsr\n"


def write_block(folder, name, trunks, risers=(), height=30.0, width=40.0):
    """trunks: {port: x}; risers: {port: (x, y)} for a Metal3 pin 2 um wide."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    for port, x in trunks.items():
        cell.shapes(layout.layer(*METAL5)).insert(db.DBox(x - 0.15, 2.0, x + 0.15, height - 2.0))
        cell.shapes(layout.layer(*PINS[5])).insert(db.DBox(x - 0.15, 14.85, x + 0.15, 15.15))
        cell.shapes(layout.layer(*PINS[5])).insert(db.DText(port, x, 15.0))
    for port, (x, y) in dict(risers).items():
        cell.shapes(layout.layer(*METAL3)).insert(db.DBox(x - 1.0, y - 3.0, x + 1.0, y + 0.25))
        cell.shapes(layout.layer(*PINS[3])).insert(db.DBox(x - 1.0, y - 0.25, x + 1.0, y + 0.25))
        cell.shapes(layout.layer(*PINS[3])).insert(db.DText(port, x, y))
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def folder(tmp_path):
    write_block(tmp_path, "blk", {"A": 5.0, "B": 15.0, "VDD": 25.0, "VSS": 35.0})
    write_block(tmp_path, "rsr", {"VSS": 30.0}, {"P": (10.0, 1.0)}, height=20.0)
    (tmp_path / "top.spice").write_text(
        BLOCK + RISER + ".subckt top IN OUT TAP VDD VSS\n"
        "xone IN mid VDD VSS blk\nxtwo mid OUT VDD VSS blk\nxtap TAP VSS rsr\n.ends top\n")
    (tmp_path / "closed.spice").write_text(
        ".include top.spice\n.subckt closed IN VDD VSS\nxtop IN IN IN VDD VSS top\n.ends closed\n")
    return tmp_path


def routed(folder, edges=None, straps=None, joined=(), tap=0.0):
    macro = rows.Macro(str(folder / "top.spice"), "top", folder=str(folder))
    right = macro.row(["xone", "xtwo"], 0.0, 0.0, 6.0)
    macro.place("xtap", right + 6.0, tap)
    macro.route(edges or {"IN": "left", "OUT": "right", "TAP": "right"},
                straps or [("VDD", ["xone", "xtwo"]), ("VSS", ["xone", "xtwo", "xtap"])], joined)
    macro.draw()
    return macro


def shapes(macro, layer, cell=None):
    cell = cell or macro.top
    return [shape.dbbox() for shape in cell.shapes(macro.layout.layer(*layer)).each() if not shape.is_text()]


def test_tracks_land_on_their_trunks(folder):
    macro = routed(folder)
    assert set(macro.tracks) == {"IN", "OUT", "TAP", "mid"}
    y, left, right, _ = macro.tracks["mid"]
    assert 2.0 < y < 28.0 and left < 15.0 and right > 51.0
    assert macro.tracks["IN"][1] == -rows.FAR and macro.tracks["OUT"][2] == rows.FAR
    # a TopVia1 for each pin of each track and each supply trunk
    assert len(shapes(macro, (125, 0))) == 1 + 2 + 1 + 1 + 2 + 3


def test_a_riser_fixes_its_track(folder):
    macro = routed(folder, tap=5.0)
    # the riser ends 3 um below its pin, at the bottom of the block
    assert macro.tracks["TAP"][0] == pytest.approx(5.0 + 3.0)
    assert len(shapes(macro, (49, 0))) == 4


def test_tracks_keep_their_space(folder):
    macro = routed(folder)
    for metal, space in (("TopMetal2", rows.TRACK_SPACE), ("TopMetal1", rows.LANDING_SPACE)):
        drawn = macro.drawn[metal]
        assert all(rows.distance(a, b) >= space or rows.distance(a, b) == 0 and a[4] == b[4]
                   for k, a in enumerate(drawn) for b in drawn[k + 1:])


def test_pins_at_the_edges(folder):
    macro = routed(folder)
    x1, _, x2, _ = macro.edge
    assert macro.pins["IN"][1][0] == pytest.approx(x1)
    assert macro.pins["OUT"][1][2] == pytest.approx(x2)
    texts = {shape.text.string for shape in macro.top.shapes(macro.layout.layer(134, 25)).each() if shape.is_text()}
    assert texts == {"IN", "OUT", "TAP", "VDD", "VSS"}


def test_close_joins_the_pairs(folder):
    macro = rows.Macro(str(folder / "top.spice"), "top", folder=str(folder))
    groups, pins = macro.joins(str(folder / "closed.spice"), "closed")
    assert groups == [["IN", "OUT", "TAP"]] and pins == {"IN": "IN", "VDD": "VDD", "VSS": "VSS"}
    right = macro.row(["xone", "xtwo"], 0.0, 0.0, 6.0)
    macro.place("xtap", right + 6.0, 0.0)
    macro.route({"IN": "right", "OUT": "right", "TAP": "right"},
                [("VDD", ["xone", "xtwo"]), ("VSS", ["xone", "xtwo", "xtap"])], groups)
    macro.draw()
    closed = macro.close("closed", pins)
    bars = shapes(macro, (126, 0), closed)
    assert len(bars) == 1 and len(shapes(macro, (133, 0), closed)) == 3
    heights = [macro.tracks[net][0] for net in groups[0]]
    assert bars[0].bottom < min(heights) and bars[0].top > max(heights)


@pytest.mark.parametrize("edges, straps, message", [
    ({"IN": "left", "OUT": "right"}, None, "pin TAP has no edge"),
    ({"IN": "left", "OUT": "right", "TAP": "up"}, None, "no pin of top at edge up"),
    (None, [("VDD", ["xone", "xtap"]), ("VSS", ["xone"])], "xtap, which has no VDD trunk"),
    (None, [("VDD", ["xone", "xtwo"]), ("VSS", ["xone"])], "xtap.VSS meets no strap of VSS"),
    (None, [("VDD", ["xone", "xtwo"]), ("VSS", ["xone", "xtwo", "xtap"]), ("IN", ["xone"])], "not IN"),
])
def test_refuses(folder, edges, straps, message):
    with pytest.raises(rows.NetlistError, match=message):
        routed(folder, edges, straps, tap=40.0)


def test_unplaced_instance(folder):
    macro = rows.Macro(str(folder / "top.spice"), "top", folder=str(folder))
    macro.place("xone", 0.0, 0.0)
    with pytest.raises(rows.NetlistError, match="xtap, xtwo placed nowhere"):
        macro.route({"IN": "left", "OUT": "right", "TAP": "right"}, [("VDD", ["xone"]), ("VSS", ["xone"])])


def test_missing_block(folder):
    (folder / "blk.gds").unlink()
    macro = rows.Macro(str(folder / "top.spice"), "top", folder=str(folder))
    with pytest.raises(rows.NetlistError, match="blk.gds: no such file"):
        macro.place("xone", 0.0, 0.0)


def test_stack_clears_block_metal(folder):
    # a Metal5 strip of the block beside the trunk of A takes every height from A's track
    layout = db.Layout()
    layout.read(str(folder / "blk.gds"))
    layout.top_cell().shapes(layout.layer(*METAL5)).insert(db.DBox(5.3, 2.0, 5.6, 28.0))
    layout.write(str(folder / "blk.gds"))
    with pytest.raises(rows.NetlistError, match="clears the track of IN: the Metal5 of a block beside xone.A"):
        routed(folder)


def test_pins_rise_to_a_track_above(folder):
    macro = rows.Macro(str(folder / "top.spice"), "top", folder=str(folder))
    right = macro.place("xone", 0.0, 0.0)[2]
    macro.place("xtwo", right + 6.0, 40.0)
    macro.place("xtap", right + 60.0, 0.0)
    edges = {"IN": "left", "OUT": "right", "TAP": "right"}
    straps = [("VDD", ["xone"]), ("VDD", ["xtwo"]), ("VSS", ["xone", "xtap"]), ("VSS", ["xtwo"])]
    with pytest.raises(rows.NetlistError, match="mid: its trunks share no height"):
        macro.route(edges, straps)
    macro.route(edges, straps, rise=["xone"])
    macro.draw()
    y = macro.tracks["mid"][0]
    assert 42.0 < y < 68.0
    # B of xone at x = 15 takes a bar from a TopVia1 at its trunk's top end up to the track
    bars = [box for box in shapes(macro, (126, 0)) if abs(box.center().x - 15.0) < 1e-3]
    assert len(bars) == 1 and bars[0].bottom < 28.0 < y < bars[0].top
    cuts = [box.center().y for box in shapes(macro, (125, 0)) if abs(box.center().x - 15.0) < 1e-3]
    assert cuts == [pytest.approx(28.0 - rows.CUT_LANDING / 2)]
