import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "isolbox.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import isolbox  # noqa: E402
import well_layouts  # noqa: E402

SMALL = dict(left=0.0, bottom=0.0, length=12.0, width=8.0, pwell="pw")
LARGE = dict(left=20.0, bottom=0.0, length=30.0, width=10.0, pwell="out")


def wells_of(path):
    return isolbox.find_wells(*isolbox.read_layout(path, "cell"))


def schematic(tmp_path, w1=8, l1=12, w2=10, l2=30):
    path = tmp_path / "cell.spice"
    path.write_text(well_layouts.SCHEMATIC.format(w1=w1, l1=l1, w2=w2, l2=l2))
    return path


def run(*args):
    command = [PYTHON, str(SCRIPT), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


# wells found in the drawing
def test_two_wells(tmp_path):
    found = wells_of(well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE]))
    assert [(well.pwell, well.nwell, well.bulk, well.width, well.length) for well in found] == [
        ("pw", "VDD", "VSS", 8.0, 12.0), ("out", "VDD", "VSS", 10.0, 30.0)]


def test_order_does_not_pair_wrongly(tmp_path):
    swapped = [dict(SMALL, pwell="out"), dict(LARGE, pwell="pw")]
    found = {well.pwell: well for well in wells_of(well_layouts.write(tmp_path / "swapped.gds", swapped))}
    assert (found["out"].width, found["out"].length) == (8.0, 12.0)
    assert (found["pw"].width, found["pw"].length) == (10.0, 30.0)
    with pytest.raises(isolbox.WellError, match="ISO1 has w=8u, the drawn well 10u"):
        isolbox.compare(list(found.values()), schematic(tmp_path), "cell")


def test_line():
    well = isolbox.Well(isolbox.db.DBox(0, 0, 41.46, 17.7), "OUT", "VDD", "VSS")
    assert well.line("Xisolbox1") == "Xisolbox1 OUT VDD VSS isolbox w=17.7u l=41.46u"


@pytest.mark.parametrize("change, message", [
    (dict(inner_tap=False), "has no p\\+ tap"),
    (dict(ring_tap=False), "has no n\\+ tap"),
    (dict(pwell=None), "net with no label"),
    (dict(nwell=None), "net with no label"),
])
def test_broken_well(tmp_path, change, message):
    path = well_layouts.write(tmp_path / "broken.gds", [dict(SMALL, **change)])
    with pytest.raises(isolbox.WellError, match=message):
        wells_of(path)


@pytest.mark.parametrize("change, message", [
    (dict(overlap=0.5), "overlaps its nBuLay by less than 0.62 um"),
    (dict(overlap=0.0), "overlap in no closed ring"),
    (dict(notch=True), "overlap in no closed ring"),
])
def test_ring_off_the_buried_layer(tmp_path, change, message):
    path = well_layouts.write(tmp_path / "loose.gds", [SMALL, dict(LARGE, **change)])
    with pytest.raises(isolbox.WellError, match=message):
        wells_of(path)


def test_ring_at_the_kit_overlap(tmp_path):
    found = wells_of(well_layouts.write(tmp_path / "tight.gds", [dict(SMALL, overlap=0.62)]))
    assert [(well.pwell, well.nwell) for well in found] == [("pw", "VDD")]


def test_no_substrate_label(tmp_path):
    with pytest.raises(isolbox.WellError, match="substrate tap .* no label"):
        wells_of(well_layouts.write(tmp_path / "bare.gds", [SMALL], substrate=None))


# wells against the schematic
def test_compare_passes(tmp_path):
    found = wells_of(well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE]))
    isolbox.compare(found, schematic(tmp_path), "cell")


@pytest.mark.parametrize("sizes, message", [
    (dict(l2=60), "ISO2 has l=60u, the drawn well 30u"),
    (dict(w1=4), "ISO1 has w=4u, the drawn well 8u"),
    (dict(l1=12.2), "ISO1 has l=12.2u"),
])
def test_compare_sizes(tmp_path, sizes, message):
    found = wells_of(well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE]))
    with pytest.raises(isolbox.WellError, match=message):
        isolbox.compare(found, schematic(tmp_path, **sizes), "cell")


def test_compare_missing_well(tmp_path):
    found = wells_of(well_layouts.write(tmp_path / "one.gds", [SMALL]))
    with pytest.raises(isolbox.WellError, match="ISO2 on out is drawn nowhere"):
        isolbox.compare(found, schematic(tmp_path), "cell")


def test_compare_nets(tmp_path):
    found = wells_of(well_layouts.write(tmp_path / "two.gds", [SMALL, dict(LARGE, nwell="VSS")]))
    with pytest.raises(isolbox.WellError, match="ISO2 ties its NWell and bulk to VDD and VSS, the drawing to VSS and VSS"):
        isolbox.compare(found, schematic(tmp_path), "cell")


def test_check_command(tmp_path):
    gds = well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE])
    result = run("check", gds, "--cell", "cell", "--schematic", schematic(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["well0 pw VDD VSS isolbox w=8u l=12u", "well1 out VDD VSS isolbox w=10u l=30u"]
    result = run("check", gds, "--cell", "cell", "--schematic", schematic(tmp_path, l1=24))
    assert result.returncode == 1
    assert "ISO1 has l=24u, the drawn well 12u" in result.stderr
    loose = well_layouts.write(tmp_path / "loose.gds", [SMALL, dict(LARGE, overlap=0.3)])
    result = run("check", loose, "--cell", "cell", "--schematic", schematic(tmp_path))
    assert result.returncode == 1
    assert "less than 0.62 um" in result.stderr


# netlist for the kit's deck
def test_kit_netlist(tmp_path):
    output = tmp_path / "cell.cdl"
    assert isolbox.kit_netlist(schematic(tmp_path), "cell", output) == ["ISO1_nbulay", "ISO2_nbulay"]
    assert output.read_text().splitlines()[1:] == [
        ".subckt cell A B VDD VSS",
        "MM1 VDD A pw pw sg13_hv_nmos w=10u l=0.45u",
        "DISO1 pw ISO1_nbulay VSS isolbox w=8u l=12u",
        "MM2 VDD B out out sg13_hv_nmos w=10u l=0.45u",
        "DISO2 out ISO2_nbulay VSS isolbox w=10u l=30u",
        ".ends cell"]


def test_kit_netlist_keeps_nwell(tmp_path):
    output = tmp_path / "cell.cdl"
    assert isolbox.kit_netlist(schematic(tmp_path), "cell", output, keep_nwell=True) == []
    lines = output.read_text().splitlines()
    assert "DISO1 pw VDD VSS isolbox w=8u l=12u" in lines
    assert "DISO2 out VDD VSS isolbox w=10u l=30u" in lines


@pytest.mark.parametrize("text, message", [
    (".subckt cell A ISO1_nbulay\nXM1 A A pw pw sg13_hv_nmos w=1u l=1u\nXISO1 pw A A isolbox w=5u l=5u\n.ends\n",
     "already has a net ISO1_nbulay"),
    (".subckt cell A\nXM1 A A A A sg13_hv_nmos w=1u l=1u\n.ends\n", "holds no isolbox"),
    (".subckt cell A\nXM1 A A A A sg13_hv_nmos w=1u l=1u\n", "has no .ends"),
])
def test_kit_netlist_refuses(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(isolbox.WellError, match=message):
        isolbox.kit_netlist(path, "cell", tmp_path / "cell.cdl")
    assert not (tmp_path / "cell.cdl").exists()


def test_kit_netlist_passives_and_levels(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf A B VSS\nXR1 A B VSS rsil w=0.5u l=3u\n"
                                         "XC1 B VSS cap_cmim w=10u l=10u\nXISO1 B A VSS isolbox w=5u l=6u\n.ends leaf\n")
    (tmp_path / "mid.spice").write_text(".include leaf.spice\n.subckt mid A VSS\nxleaf A inner VSS leaf\n.ends mid\n")
    top = tmp_path / "top.spice"
    top.write_text(".include mid.spice\n.subckt top A VSS\nxmid A VSS mid\n.ends top\n")
    output = tmp_path / "top.cdl"
    assert isolbox.kit_netlist(top, "top", output) == ["mid.leaf.ISO1_nbulay"]
    assert output.read_text().splitlines()[2:-1] == [
        "Rmid.leaf.R1 A mid.inner VSS rsil w=0.5u l=3u",
        "Cmid.leaf.C1 mid.inner VSS cap_cmim w=10u l=10u",
        "Dmid.leaf.ISO1 mid.inner mid.leaf.ISO1_nbulay VSS isolbox w=5u l=6u"]
    stripped = tmp_path / "stripped.spice"
    assert isolbox.strip(top, stripped) == 1
    text = stripped.read_text()
    assert ".include" not in text and "isolbox" not in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == ["leaf", "mid", "top"]
    assert isolbox.instance_paths(top, "top") == {"mid": "mid", "leaf": "mid.leaf"}
    assert isolbox.magic_name("mid.leaf.pgate") == "xmid_xleaf_pgate"
    assert isolbox.magic_name("OUT") == "OUT"


def test_netlist_command(tmp_path):
    output = tmp_path / "cell.cdl"
    result = run("netlist", schematic(tmp_path), "--cell", "cell", "-o", output)
    assert result.returncode == 0, result.stderr
    assert "ISO1_nbulay, ISO2_nbulay" in result.stdout
    result = run("netlist", tmp_path / "gone.spice", "--cell", "cell", "-o", output)
    assert result.returncode == 1
    assert "gone.spice: no such file" in result.stderr


# the deck's verdict
@pytest.mark.parametrize("log, passed", [
    (well_layouts.LOG_MATCH, True),
    (well_layouts.LOG_NO_MATCH, False),
    (well_layouts.LOG_NO_MATCH + well_layouts.LOG_MATCH, False),
    (well_layouts.LOG_MATCH + well_layouts.LOG_NO_MATCH, False),
    (well_layouts.LOG_CUT_SHORT, False),
    ("", False),
])
def test_verdict(tmp_path, log, passed):
    path = tmp_path / "cell.log"
    path.write_text(log)
    result = run("verdict", path)
    assert result.returncode == (0 if passed else 1)
    if passed:
        assert "Netlists match" in result.stdout
    else:
        assert "don't match" in result.stderr or "no verdict" in result.stderr


def test_verdict_missing_log(tmp_path):
    with pytest.raises(isolbox.WellError, match="cell.log: no such file"):
        isolbox.verdict(tmp_path / "cell.log")


# schematic without wells
def test_strip(tmp_path):
    output = tmp_path / "stripped.spice"
    assert isolbox.strip(schematic(tmp_path), output) == 2
    text = output.read_text()
    assert "isolbox" not in text
    assert "+ l=" not in text
    assert "XM1 VDD A pw pw" in text and "XM2 VDD B out out" in text


def test_strip_needs_a_well(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt cell A\nXM1 A A A A sg13_hv_nmos w=1u l=1u $ isolbox in a comment\n.ends cell\n")
    with pytest.raises(isolbox.WellError, match="holds no isolbox"):
        isolbox.strip(path, tmp_path / "out.spice")


# the command
def test_add(tmp_path):
    gds = well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE])
    netlist = tmp_path / "magic.spice"
    netlist.write_text(well_layouts.NETLIST)
    output = tmp_path / "extracted.spice"
    result = run("add", gds, netlist, "--cell", "cell", "--schematic", schematic(tmp_path), "-o", output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[-3:] == ["Xisolbox0 pw VDD VSS isolbox w=8u l=12u", "Xisolbox1 out VDD VSS isolbox w=10u l=30u",
                          ".ends cell"]
    assert "C0 A VSS 1e-15" in lines


def test_add_refuses_a_mismatch(tmp_path):
    gds = well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE])
    netlist = tmp_path / "magic.spice"
    netlist.write_text(well_layouts.NETLIST)
    output = tmp_path / "extracted.spice"
    result = run("add", gds, netlist, "--cell", "cell", "--schematic", schematic(tmp_path, w2=5), "-o", output)
    assert result.returncode == 1
    assert "ISO2 has w=5u" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist_text, message", [
    (well_layouts.NETLIST.replace(".ends cell\n", ""), "has no .ends"),
    (well_layouts.NETLIST.replace(".subckt cell", ".subckt other"), "has no .subckt cell"),
    (well_layouts.NETLIST.replace(" out out ", " o2 o2 "), "net out of a drawn well is not in"),
])
def test_add_garbled_netlist(tmp_path, netlist_text, message):
    gds = well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE])
    netlist = tmp_path / "magic.spice"
    netlist.write_text(netlist_text)
    result = run("add", gds, netlist, "--cell", "cell", "--schematic", schematic(tmp_path), "-o", tmp_path / "x.spice")
    assert result.returncode == 1
    assert message in result.stderr


def test_add_missing_inputs(tmp_path):
    netlist = tmp_path / "magic.spice"
    netlist.write_text(well_layouts.NETLIST)
    result = run("add", tmp_path / "none.gds", netlist, "--cell", "cell", "--schematic", schematic(tmp_path),
                 "-o", tmp_path / "x.spice")
    assert result.returncode == 1
    assert "none.gds: no such file" in result.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream\n")
    result = run("add", garbled, netlist, "--cell", "cell", "--schematic", schematic(tmp_path), "-o", tmp_path / "x.spice")
    assert result.returncode == 1
    assert "garbled.gds" in result.stderr
    gds = well_layouts.write(tmp_path / "two.gds", [SMALL, LARGE])
    result = run("add", gds, tmp_path / "gone.spice", "--cell", "cell", "--schematic", schematic(tmp_path),
                 "-o", tmp_path / "x.spice")
    assert result.returncode == 1
    assert "gone.spice: no such file" in result.stderr
