import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import rows  # noqa: E402


@pytest.fixture(scope="module")
def top():
    return rows.read_block(str(CASES / "rows_top.spice"), "rows_top", {"xsecond": "two"})


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# flattening
def test_ports_and_device_names(top):
    assert top.ports == ["A", "B", "Y", "VDD", "VSS", "NBIAS"]
    assert sorted(top.devices) == sorted([
        "first.MT", "first.M1", "first.MS", "two.MT", "two.M1", "two.MS", "R1", "C1", "ISO1", "MSW"])


def test_sizes(top):
    tail = top["first.MT"]
    assert (tail.kind, tail.w, tail.l, tail.fingers) == ("p", 40.0, 1.0, 4)
    sink = top["two.MS"]
    assert (sink.kind, sink.w, sink.l, sink.fingers) == ("n", 6.0, 2.0, 3)
    assert (top["first.M1"].w, top["first.M1"].l, top["first.M1"].fingers) == (25.0, 0.5, 1)
    assert (top["R1"].kind, top["R1"].model, top["R1"].w, top["R1"].l) == ("r", "rppd", 2.0, 6.2)
    assert (top["C1"].kind, top["C1"].w, top["C1"].l) == ("c", 23.0, 23.0)
    assert (top["ISO1"].kind, top["ISO1"].w, top["ISO1"].l) == ("well", 14.0, 42.0)


def test_nets(top):
    assert top["first.M1"].nets == ("mid", "A", "first.tail", "first.tail")
    assert top["two.M1"].nets == ("Y", "mid", "two.tail", "two.tail")
    assert top["two.MS"].nets == ("Y", "NBIAS", "VSS", "VSS")
    assert top["R1"].nets == ("Y", "b_end", "VSS")
    assert top["C1"].nets == ("b_end", "VSS")
    assert top["ISO1"].nets == ("mid", "VDD", "VSS")
    # SPICE nets are case-blind, and a port keeps its own spelling
    assert top["MSW"].nets == ("B", "NBIAS", "VSS", "VSS")


def test_terminals(top):
    device = top["first.M1"]
    assert (device.drain, device.gate, device.source, device.bulk) == ("mid", "A", "first.tail", "first.tail")
    assert top["R1"].bulk == "VSS"
    assert top["C1"].bulk is None


def test_gate_oxide(tmp_path):
    path = write(tmp_path, ".subckt mixed A B VDD VSS\n"
                 "XMI B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nXMP B A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                 "XMH A B VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends mixed\n")
    block = rows.read_block(path, "mixed")
    assert [(block[name].kind, block[name].oxide) for name in ("MI", "MP", "MH")] == [
        ("n", "thin"), ("p", "thin"), ("n", "thick")]


def test_group_of_both_oxides_is_refused(tmp_path):
    path = write(tmp_path, ".subckt mixed A B VSS\n"
                 "XMI B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nXMH A B VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends mixed\n")
    drawing = rows.Drawing(rows.read_block(path, "mixed"))
    with pytest.raises(rows.NetlistError, match="mixes thick- and thin-oxide devices"):
        drawing.place([[("n", "VSS", "MI MH")]])


def test_wire_loads_are_left_out(top):
    assert not [name for name in top.devices if "CW" in name]


def test_of_kind(top):
    assert sorted(top.of_kind("r", "c")) == ["C1", "R1"]


# drawn fingers
@pytest.mark.parametrize("w, ng, finger, fingers", [
    (160, 16, 10.0, 16),
    (160, 4, 10.0, 16),
    (25, 1, 25 / 3, 3),
    (6, 3, 2.0, 3),
    (300, 30, 10.0, 30),
])
def test_drawn(tmp_path, w, ng, finger, fingers):
    path = write(tmp_path, f".subckt one D G S B\nXM D G S B sg13_hv_nmos w={w}u l=0.5u ng={ng}\n.ends one\n")
    device = rows.read_block(path, "one")["M"]
    width, length, count = rows.drawn(device)
    assert count == fingers
    assert width == pytest.approx(finger)
    assert width * count == pytest.approx(w)
    assert length == 0.5


def test_drawn_with_a_wider_limit(tmp_path):
    path = write(tmp_path, ".subckt one D G S B\nXM D G S B sg13_hv_pmos w=160u l=1u ng=4\n.ends one\n")
    assert rows.drawn(rows.read_block(path, "one")["M"], max_finger=20.0)[2] == 8


# common centroid
def test_centroid_order(tmp_path):
    path = write(tmp_path, ".subckt two D G S B\n"
                 "XMA D G S B sg13_hv_nmos w=160u l=1u ng=16\nXMB G D S B sg13_hv_nmos w=160u l=1u ng=16\n.ends two\n")
    block = rows.read_block(path, "two")
    forward = rows.centroid(block, "MA", "MB").split()
    backward = rows.centroid(block, "MB", "MA").split()
    assert forward[0] == forward[-1] == "dmy"
    assert forward[1:5] == ["MA", "MB", "MB", "MA"]
    assert backward[1:5] == ["MB", "MA", "MA", "MB"]
    assert forward[1:-1].count("MA") == forward[1:-1].count("MB") == 8
    # units of two fingers: each device lands on the same mean position
    middle = [i for i, name in enumerate(forward) if name == "MA"]
    other = [i for i, name in enumerate(forward) if name == "MB"]
    assert sum(middle) == sum(other)


def test_centroid_refuses_unequal_devices(tmp_path):
    path = write(tmp_path, ".subckt two D G S B\n"
                 "XMA D G S B sg13_hv_nmos w=160u l=1u ng=16\nXMB G D S B sg13_hv_nmos w=80u l=1u ng=8\n.ends two\n")
    with pytest.raises(rows.NetlistError, match="different finger counts"):
        rows.centroid(rows.read_block(path, "two"), "MA", "MB")


def test_centroid_refuses_odd_fingers(tmp_path):
    path = write(tmp_path, ".subckt two D G S B\n"
                 "XMA D G S B sg13_hv_nmos w=3u l=1u ng=3\nXMB G D S B sg13_hv_nmos w=3u l=1u ng=3\n.ends two\n")
    with pytest.raises(rows.NetlistError, match="no abba pattern"):
        rows.centroid(rows.read_block(path, "two"), "MA", "MB")


# inputs that must fail
def test_missing_file(tmp_path):
    with pytest.raises(rows.NetlistError, match="no such file"):
        rows.read_block(str(tmp_path / "none.spice"), "none")


def test_missing_include(tmp_path):
    path = write(tmp_path, ".include gone.spice\n.subckt one A\nXM A A A A sg13_hv_nmos w=1u l=1u\n.ends one\n")
    with pytest.raises(rows.NetlistError, match="gone.spice: no such file"):
        rows.read_block(path, "one")


def test_missing_subcircuit(tmp_path):
    path = write(tmp_path, ".subckt one A\nXM A A A A sg13_hv_nmos w=1u l=1u\n.ends one\n")
    with pytest.raises(rows.NetlistError, match="no subcircuit two"):
        rows.read_block(path, "two")


@pytest.mark.parametrize("body, message", [
    ("XM A A A A sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    ("XM A A A A sg13_hv_nmos w=1u l=1u\n.ends one\n.ends\n", ".ends with no .subckt"),
    ("XM A A A A sg13_lv_nmos_rf w=1u l=1u\n.ends one\n", "neither a kit device nor read"),
    ("XM A A A A sg13_hv_nmos w=1u l=1u m=2\n.ends one\n", "repeat the instance"),
    ("XM A A A sg13_hv_nmos w=1u l=1u\n.ends one\n", "has 3 nets, sg13_hv_nmos takes 4"),
    ("XM A A A A sg13_hv_nmos l=1u\n.ends one\n", "has no w"),
    ("XM A A A A sg13_hv_nmos w=wide l=1u\n.ends one\n", "is not a number"),
    ("MX A A A A nmos w=1u l=1u\n.ends one\n", "no subcircuit instance"),
    ("XR A B rsil w=1u l=1u\n.ends one\n", "has 2 nets, rsil takes 3"),
])
def test_garbled(tmp_path, body, message):
    path = write(tmp_path, ".subckt one A B\n" + body)
    with pytest.raises(rows.NetlistError, match=message):
        rows.read_block(path, "one")


def test_empty_block(tmp_path):
    path = write(tmp_path, ".subckt one A\nXCW A 0 cparasitic c=1f\n.ends one\n")
    with pytest.raises(rows.NetlistError, match="holds no device"):
        rows.read_block(path, "one")


def test_unknown_device_name(top):
    with pytest.raises(rows.NetlistError, match="has no device first.MX"):
        top["first.MX"]


@pytest.mark.parametrize("text, number", [("160u", 160e-6), ("0.45u", 0.45e-6), ("2.4p", 2.4e-12), ("1meg", 1e6),
                                          ("5f", 5e-15), ("3", 3.0), ("1e-6", 1e-6)])
def test_value(text, number):
    assert rows.value(text) == pytest.approx(number)
