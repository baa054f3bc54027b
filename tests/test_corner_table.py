import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import corner_table  # noqa: E402
from corner_table import BEGIN, END, TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def test_each_corner_in_its_column(tmp_path):
    corners = ["tt", "ss_cold", "ss_hot", "ss_cold_lowr", "ff_hot"]
    path = write(tmp_path, [f"bandwidth,{corner},{100 + index},MHz,schematic" for index, corner in enumerate(corners)])
    values, units = corner_table.read_values(path)
    rows = [{"name": "bandwidth", "min": 120}]
    corner_text, _ = corner_table.tables(rows, values, units)
    assert corner_text.splitlines()[2] == "| bandwidth | at least 120 MHz | 100 | 101 | 102 | 103 | 104 |"


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_follows_the_limit_in_either_order(order):
    assert corner_table.worst({"name": "noise", "max": 2}, list(order)) == 3.0
    assert corner_table.worst({"name": "bandwidth", "min": 2}, list(order)) == 1.0


def test_sample_spread(tmp_path):
    path = write(tmp_path, ["gain_mismatch,tt sample 1,0.1,%,schematic", "gain_mismatch,tt sample 2,0.3,%,schematic"])
    values, units = corner_table.read_values(path)
    _, sample_text = corner_table.tables([{"name": "gain_mismatch", "max": 1.5, "samples": 2}], values, units)
    assert sample_text.splitlines()[2] == "| gain_mismatch | at most 1.5 % | 2 | 0.2 | 0.141 | 0.3 |"


def test_a_statistic_row_gives_its_statistic(tmp_path):
    path = write(tmp_path, ['offset_sigma,"tt, sigma of 20 samples",0.00327,V,schematic'])
    values, units = corner_table.read_values(path)
    row = {"name": "offset_sigma", "max": 0.003, "samples": 20, "statistic": "sigma"}
    _, sample_text = corner_table.tables([row], values, units)
    assert sample_text.splitlines()[2] == "| offset_sigma | at most 0.003 V | 20 |  | 0.00327 (sigma) | |"
    with pytest.raises(TableError, match="single sigma of 30"):
        corner_table.tables([dict(row, samples=30)], values, units)


def test_a_missing_sample_fails(tmp_path):
    path = write(tmp_path, ["gain_mismatch,tt sample 1,0.1,%,schematic"])
    values, units = corner_table.read_values(path)
    with pytest.raises(TableError, match="1 samples, not 20"):
        corner_table.tables([{"name": "gain_mismatch", "max": 1.5, "samples": 20}], values, units)


def test_a_missing_corner_fails(tmp_path):
    path = write(tmp_path, ["bandwidth,tt,150,MHz,schematic"])
    values, units = corner_table.read_values(path)
    with pytest.raises(TableError, match="no value at ss_cold"):
        corner_table.tables([{"name": "bandwidth", "min": 120}], values, units)


@pytest.mark.parametrize("line", ["bandwidth,tt,fast,MHz,schematic", "bandwidth,tt,nan,MHz,schematic",
                                  "bandwidth,tt,150,MHz", "bandwidth,nokit_hot,150,MHz,schematic"])
def test_a_garbled_line_fails(tmp_path, line):
    with pytest.raises(TableError):
        corner_table.read_values(write(tmp_path, [line]))


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nbandwidth,150\n")
    with pytest.raises(TableError, match="header"):
        corner_table.read_values(path)


def test_only_the_marked_section_changes():
    document = f"before\n{BEGIN}\nold\n{END}\nafter\n"
    assert corner_table.update(document, "new") == "before\nnew\nafter\n"
    with pytest.raises(TableError):
        corner_table.update("no markers\n", "new")
