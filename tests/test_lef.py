import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lef.py"
PYTHON = sys.executable
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

METAL1, METAL1_PIN = (8, 0), (8, 2)
METAL2, METAL2_PIN = (10, 0), (10, 2)
VIA1 = (19, 0)
NWELL = (31, 0)


def add(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(x, y)))


def tiny(path, labels=("A", "VDD", "VSS"), name="tiny"):
    """A wire A on Metal1, rails VDD and VSS on Metal2, an inner Metal1 wire with a via, and a well past them."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    add(layout, cell, NWELL, -1.0, -0.5, 6.0, 4.0)
    add(layout, cell, METAL1, 0.0, 0.0, 0.3, 2.0)
    add(layout, cell, METAL1, 1.0, 0.0, 1.3, 2.0)
    add(layout, cell, VIA1, 1.055, 1.755, 1.245, 1.945)
    add(layout, cell, METAL2, 0.0, 3.0, 5.0, 3.3)
    add(layout, cell, METAL2, 0.0, 1.7, 5.0, 2.0)
    where = {"A": (METAL1_PIN, 0.15, 1.0), "VDD": (METAL2_PIN, 2.5, 3.15), "VSS": (METAL2_PIN, 2.5, 1.85),
             "NONE": (METAL1_PIN, 3.0, 0.5)}
    for text in labels:
        layer, x, y = where[text]
        label(layout, cell, layer, text, x, y)
    layout.write(str(path))
    return path


def schematic(tmp_path, ports="A VDD VSS"):
    path = tmp_path / "tiny.spice"
    path.write_text(f".subckt tiny {ports}\nXM VSS A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends tiny\n")
    return path


def run(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def written(tmp_path, *extra, labels=("A", "VDD", "VSS")):
    output = tmp_path / "tiny.lef"
    result = run(tiny(tmp_path / "tiny.gds", labels), "--cell", "tiny", "-o", output, *extra)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def pin(text, name):
    match = re.search(rf"^  PIN {name}\n(.*?)^  END {name}\n", text, re.M | re.S)
    assert match, text
    return match.group(1)


def assert_error(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("error: ") and message in result.stderr


# macro
def test_size_and_origin_from_the_outline(tmp_path):
    text = written(tmp_path)
    assert "  CLASS BLOCK ;\n" in text
    assert "  ORIGIN 1.000 0.500 ;\n" in text
    assert "  SIZE 7.000 BY 4.500 ;\n" in text
    assert "  FOREIGN tiny ;\n" in text
    assert text.rstrip().endswith("END LIBRARY")


# pins
def test_pin_found_on_its_wire(tmp_path):
    body = pin(written(tmp_path), "A")
    assert "DIRECTION INOUT ;" in body and "USE SIGNAL ;" in body
    assert re.search(r"LAYER Metal1 ;\n\s+RECT 0.000 0.000 0.300 2.000 ;\n\s+END", body), body


def test_supply_pins(tmp_path):
    text = written(tmp_path)
    assert "USE POWER ;" in pin(text, "VDD") and "RECT 0.000 3.000 5.000 3.300 ;" in pin(text, "VDD")
    assert "USE GROUND ;" in pin(text, "VSS") and "RECT 0.000 1.700 5.000 2.000 ;" in pin(text, "VSS")


def test_direction_given(tmp_path):
    assert "DIRECTION INPUT ;" in pin(written(tmp_path, "--direction", "A=input"), "A")


# obstructions
def test_obstruction_present(tmp_path):
    text = written(tmp_path)
    obstructions = text[text.index("  OBS\n"):text.index("END tiny")]
    assert re.search(r"LAYER Metal1 ;\n\s+RECT 1.000 0.000 1.300 2.000 ;", obstructions), obstructions
    assert re.search(r"LAYER Via1 ;\n\s+RECT 1.055 1.755 1.245 1.945 ;", obstructions), obstructions
    # pin wires are not obstructions too
    assert "0.000 0.000 0.300 2.000" not in obstructions
    assert "Metal2" not in obstructions


def test_layer_names_are_the_kits(tmp_path):
    names = set(re.findall(r"^LAYER (\S+)", TECH_LEF.read_text(), re.M))
    assert set(lef.METALS) | set(lef.CUTS) <= names


# inputs that must fail
def test_missing_label_fails(tmp_path):
    result = run(tiny(tmp_path / "tiny.gds", labels=("A", "VDD")), "--cell", "tiny", "-o", tmp_path / "tiny.lef",
                 "--schematic", schematic(tmp_path))
    assert_error(result, "ports with no label: VSS")
    assert not (tmp_path / "tiny.lef").exists()


def test_label_of_no_port_fails(tmp_path):
    result = run(tiny(tmp_path / "tiny.gds"), "--cell", "tiny", "-o", tmp_path / "tiny.lef",
                 "--schematic", schematic(tmp_path, "A VDD"))
    assert_error(result, "labels that name no port of tiny")


def test_no_label_at_all_fails(tmp_path):
    result = run(tiny(tmp_path / "tiny.gds", labels=()), "--cell", "tiny", "-o", tmp_path / "tiny.lef")
    assert_error(result, "cell tiny has no label")


def test_label_on_no_metal_fails(tmp_path):
    result = run(tiny(tmp_path / "tiny.gds", labels=("A", "NONE")), "--cell", "tiny", "-o", tmp_path / "tiny.lef")
    assert_error(result, "the label NONE at (3.000, 0.500) lies on no Metal1")


@pytest.mark.parametrize("args, message", [
    (("--cell", "other"), "no cell named other"),
    (("--cell", "tiny", "--direction", "B=input"), "--direction names B"),
])
def test_garbled(tmp_path, args, message):
    assert_error(run(tiny(tmp_path / "tiny.gds"), *args, "-o", tmp_path / "tiny.lef"), message)


def test_missing_file(tmp_path):
    assert_error(run(tmp_path / "none.gds", "--cell", "tiny", "-o", tmp_path / "tiny.lef"), "no such file")
