import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\d+)$")


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return rule_layouts.write_all(tmp_path_factory.mktemp("rule_layouts"))


def run(*args):
    command = [PYTHON, str(SCRIPT), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(result):
    lines = result.stdout.splitlines()
    parsed = [FIGURE.match(line) for line in lines]
    assert all(parsed), result.stdout
    return {match.group(1): int(match.group(2)) for match in parsed}


def check(result, lu_b, wide_space):
    assert figures(result) == {"lu_b_violations": lu_b, "wide_space_violations": wide_space}, result.stderr
    assert result.returncode == (0 if lu_b == 0 and wide_space == 0 else 1), result.stderr
    listed = [line for line in result.stderr.splitlines() if re.match(r"^(LU\.b|M\d\.[ef]|TM2\.bR) ", line)]
    assert len(listed) == lu_b + wide_space, result.stderr


def assert_error(result):
    assert result.returncode not in (0, 1), result.stdout + result.stderr
    assert result.stdout == ""
    assert "error:" in result.stderr


# latch-up
@pytest.mark.parametrize(
    "case, expected",
    [
        ("lu_b_far", 1),
        ("lu_b_near", 0),
        ("lu_b_inside_limit", 0),
        ("lu_b_outside_limit", 1),
        ("lu_b_diagonal_inside", 0),
        ("lu_b_diagonal_outside", 1),
        ("lu_b_long_strip", 1),
        ("lu_b_tie_in_nwell", 1),
        ("lu_b_n_plus_in_nwell", 0),
        ("lu_b_two_areas", 1),
        ("lu_b_two_areas_mirrored", 1),
    ],
)
def test_lu_b(layouts, case, expected):
    check(run(layouts[case]), expected, 0)


@pytest.mark.parametrize(
    "case, box",
    [
        ("lu_b_far", "(0.000, 0.000; 2.000, 1.000)"),
        ("lu_b_outside_limit", "(0.000, 0.000; 0.100, 1.000)"),
        ("lu_b_long_strip", "(19.000, 0.000; 40.000, 1.000)"),
        ("lu_b_two_areas", "(30.000, 0.000; 32.000, 1.000)"),
        ("lu_b_two_areas_mirrored", "(-32.000, 0.000; -30.000, 1.000)"),
    ],
)
def test_lu_b_place(layouts, case, box):
    result = run(layouts[case])
    assert f"LU.b Activ 1/0: N+ area farther than 20 um from a substrate tie, box {box} um" in result.stderr


# wide-line spacing
SPACING_FAMILIES = list(rule_layouts.SPACING_FAMILIES)


@pytest.mark.parametrize("family", SPACING_FAMILIES)
@pytest.mark.parametrize("variant, expected", [("under", 1), ("swapped", 1), ("over", 0), ("narrow", 0), ("short", 0)])
def test_wide_space(layouts, family, variant, expected):
    check(run(layouts[f"{family}_{variant}"]), 0, expected)


@pytest.mark.parametrize(
    "case, line",
    [
        ("metal1_under", "M1.e Metal1 8/0: space 0.210 um < 0.22 um"),
        ("metal3_under", "M3.e Metal3 30/0: space 0.230 um < 0.24 um"),
        ("metal1_10um_under", "M1.f Metal1 8/0: space 0.590 um < 0.6 um"),
        ("metal5_10um_under", "M5.f Metal5 67/0: space 0.590 um < 0.6 um"),
        ("topmetal2_under", "TM2.bR TopMetal2 134/0: space 4.900 um < 5 um"),
    ],
)
def test_wide_space_rule(layouts, case, line):
    assert line in run(layouts[case]).stderr


@pytest.mark.parametrize(
    "case, box",
    [
        ("metal1_under", "(0.500, 0.000; 0.710, 12.000)"),
        ("metal1_swapped", "(0.000, 0.200; 12.000, 0.410)"),
        ("metal2_10um_under", "(12.000, 0.000; 12.590, 30.000)"),
        ("topmetal2_under", "(6.000, 0.000; 10.900, 110.000)"),
    ],
)
def test_wide_space_place(layouts, case, box):
    assert f"box {box} um" in run(layouts[case]).stderr


def test_topmetal2_inside_inductor(layouts):
    check(run(layouts["topmetal2_in_inductor"]), 0, 0)


# cell choice
def test_two_top_cells_need_a_choice(layouts):
    assert_error(run(layouts["two_top_cells"]))
    check(run(layouts["two_top_cells"], "--cell", "TOP"), 0, 0)


def test_missing_cell(layouts):
    assert_error(run(layouts["metal1_over"], "--cell", "NOPE"))


def test_no_activ(layouts):
    assert_error(run(layouts["no_activ"]))


def test_no_metal(layouts):
    assert_error(run(layouts["no_metal"]))


# bad input
def test_missing_gds(tmp_path):
    assert_error(run(tmp_path / "absent.gds"))


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_error(run(path))


def test_random_bytes(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_error(run(path))


def test_random_bytes_after_header(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4096))
    assert_error(run(path))


def test_truncated_gds(layouts, tmp_path):
    whole = layouts["metal1_under"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_error(run(path))
