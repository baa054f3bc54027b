import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
# the interpreter of the tests and of the rules target, which has the pinned packages
PYTHON = sys.executable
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


# chain wiring, against the kit's typical sheet and cut resistances: Metal1 0.110, Metal2 0.088,
# TopMetal2 0.011 ohm per square, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm a cut
KIT_ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
FEEDBACK = ("--only", "chains", "--chain", "rf", "OUT", "X", "--chain", "rg", "X", "VREF")
CHAIN_FIGURE = re.compile(r"^(\w+) = (\d+(?:\.\d+)?)$")
LEAD_SQUARES = 10.0 / 0.19


def chain(path, *args, itf=KIT_ITF):
    return run(path, *args, "--itf", itf)


def chain_figures(result):
    assert result.returncode == 0, result.stderr
    parsed = [CHAIN_FIGURE.match(line) for line in result.stdout.splitlines()]
    assert parsed and all(parsed), result.stdout
    return {match.group(1): float(match.group(2)) for match in parsed}


@pytest.mark.parametrize("metal, sheet", [("metal1", 0.110), ("metal2", 0.088), ("topmetal2", 0.011)])
def test_chain_strip(layouts, metal, sheet):
    found = chain_figures(chain(layouts[f"chain_strip_{metal}"], "--only", "chains", "--chain", "s", "A", "B"))
    assert found == {"s_wiring_ohm": pytest.approx(98 * sheet, abs=0.002), "s_units": 0}


@pytest.mark.parametrize(
    "case, ohm, tolerance",
    [("chain_stack_single", 18.0, 0.002), ("chain_stack_double", 13.5, 0.02), ("chain_stack_top", 3.3, 0.005)],
)
def test_chain_cuts(layouts, case, ohm, tolerance):
    found = chain_figures(chain(layouts[case], "--only", "chains", "--chain", "s", "A", "B"))
    assert found["s_wiring_ohm"] == pytest.approx(ohm, abs=tolerance)


def test_chain_pair_known(layouts):
    # four single cuts, and 115.8 squares of straight Metal2 between cut and pin edges plus their spreading
    found = chain_figures(chain(layouts["chain_equal"], *FEEDBACK))
    for name in ("rf", "rg"):
        assert 36 + 0.088 * 115.8 < found[f"{name}_wiring_ohm"] < 36 + 0.088 * 118.0
        assert found[f"{name}_units"] == 2
    assert found["wiring_difference_ohm"] == pytest.approx(0, abs=0.001)


def test_chain_body_drawn_in_gatpoly(layouts):
    assert chain_figures(chain(layouts["chain_equal_poly_body"], *FEEDBACK)) == chain_figures(
        chain(layouts["chain_equal"], *FEEDBACK))


@pytest.mark.parametrize("case, longer", [("chain_rf_longer", "rf"), ("chain_rg_longer", "rg")])
def test_chain_unequal(layouts, case, longer):
    shorter = "rg" if longer == "rf" else "rf"
    equal = chain_figures(chain(layouts["chain_equal"], *FEEDBACK))
    found = chain_figures(chain(layouts[case], *FEEDBACK))
    difference = found[f"{longer}_wiring_ohm"] - found[f"{shorter}_wiring_ohm"]
    assert difference == pytest.approx(0.088 * LEAD_SQUARES, abs=0.005)
    assert found[f"{shorter}_wiring_ohm"] == pytest.approx(equal[f"{shorter}_wiring_ohm"], abs=0.001)
    assert found["wiring_difference_ohm"] == pytest.approx(0.088 * LEAD_SQUARES, abs=0.005)


def test_chain_order_on_the_command_line(layouts):
    forward = chain_figures(chain(layouts["chain_rf_longer"], *FEEDBACK))
    backward = chain_figures(chain(layouts["chain_rf_longer"], "--only", "chains", "--chain", "rg", "X", "VREF",
                                   "--chain", "rf", "OUT", "X"))
    assert backward == forward


def test_chain_double_cuts(layouts):
    single = chain_figures(chain(layouts["chain_equal"], *FEEDBACK))
    double = chain_figures(chain(layouts["chain_rf_double"], *FEEDBACK))
    assert single["rf_wiring_ohm"] - double["rf_wiring_ohm"] == pytest.approx(9.0, abs=0.05)
    assert double["wiring_difference_ohm"] == pytest.approx(9.0, abs=0.05)
    both = chain_figures(chain(layouts["chain_both_double"], *FEEDBACK))
    assert both["wiring_difference_ohm"] == pytest.approx(0, abs=0.001)


def test_chain_missing_cut(layouts):
    both = chain_figures(chain(layouts["chain_both_double"], *FEEDBACK))
    missing = chain_figures(chain(layouts["chain_rf_double_one_missing"], *FEEDBACK))
    assert missing["rf_wiring_ohm"] - both["rf_wiring_ohm"] == pytest.approx(4.5, abs=0.05)
    assert missing["rg_wiring_ohm"] == pytest.approx(both["rg_wiring_ohm"], abs=0.001)
    assert missing["wiring_difference_ohm"] == pytest.approx(4.5, abs=0.05)


def test_chain_open(layouts):
    assert_error(chain(layouts["chain_rf_open"], *FEEDBACK))


def test_chain_parallel_path(layouts):
    found = chain_figures(chain(layouts["chain_shorted"], *FEEDBACK))
    assert found["rf_units"] == 0 and found["rg_units"] == 0


def test_chain_dead_end(layouts):
    dummy = chain_figures(chain(layouts["chain_dummy"], *FEEDBACK))
    assert dummy == chain_figures(chain(layouts["chain_equal"], *FEEDBACK))


def test_chain_with_the_rules(layouts):
    found = chain_figures(chain(layouts["chain_equal"], "--chain", "rf", "OUT", "X"))
    assert set(found) == {"lu_b_violations", "wide_space_violations", "rf_wiring_ohm", "rf_units"}


# chain input
@pytest.mark.parametrize(
    "case, args",
    [
        ("chain_x_twice", FEEDBACK),
        ("chain_equal", ("--only", "chains", "--chain", "rf", "OUT", "NOPE")),
        ("chain_label_off_metal", ("--only", "chains", "--chain", "rf", "OUT", "Y")),
        ("chain_equal", ("--only", "chains", "--chain", "rf", "OUT", "OUT")),
        ("chain_equal", ("--only", "chains", "--chain", "rf", "OUT", "X", "--chain", "rf", "X", "VREF")),
        ("chain_equal", ("--only", "chains")),
        ("chain_equal", ("--only", "rules", "--chain", "rf", "OUT", "X")),
    ],
)
def test_chain_bad_request(layouts, case, args):
    assert_error(chain(layouts[case], *args))


def itf_copy(tmp_path, pattern, replacement):
    text = KIT_ITF.read_text()
    changed = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "changed.itf"
    path.write_text(changed)
    return path


def test_chain_sheet_from_the_file(layouts, tmp_path):
    doubled = itf_copy(tmp_path, r"RPSQ=([\d.]+)", lambda match: f"RPSQ={2 * float(match.group(1))}")
    strip = layouts["chain_strip_metal2"]
    found = chain_figures(chain(strip, "--only", "chains", "--chain", "s", "A", "B", itf=doubled))
    assert found["s_wiring_ohm"] == pytest.approx(2 * 98 * 0.088, abs=0.004)


def test_chain_default_file(layouts):
    environment = {**os.environ, "PDK_ROOT": str(KIT_ITF.parents[4])}
    command = [PYTHON, str(SCRIPT), str(layouts["chain_strip_metal2"]), "--only", "chains", "--chain", "s", "A", "B"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)
    assert chain_figures(result)["s_wiring_ohm"] == pytest.approx(98 * 0.088, abs=0.002)
    del environment["PDK_ROOT"]
    assert_error(subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment))


@pytest.mark.parametrize(
    "pattern, replacement",
    [
        (r"(CONDUCTOR Metal2 .*)RPSQ=[\d.]+", r"\1RPSQ=abc"),
        (r"(CONDUCTOR Metal2 .*)RPSQ=[\d.]+", r"\1RPSQ=-0.088"),
        (r"^CONDUCTOR Metal4 .*$", ""),
        (r"^VIA Via2 .*$", ""),
        (r"(VIA Via1 .*)FROM=Metal1", r"\1FROM=Metal3"),
        (r"(VIA TopVia1 .*)RPV=[\d.]+", r"\1"),
    ],
)
def test_chain_garbled_file(layouts, tmp_path, pattern, replacement):
    garbled = itf_copy(tmp_path, pattern, replacement)
    assert_error(chain(layouts["chain_equal"], *FEEDBACK, itf=garbled))


def test_chain_missing_file(layouts, tmp_path):
    assert_error(chain(layouts["chain_equal"], *FEEDBACK, itf=tmp_path / "absent.itf"))


# the drawing against the netlist that is simulated
def test_chain_netlist_agrees(layouts):
    found = chain_figures(chain(layouts["chain_equal"], *FEEDBACK, "--netlist", layouts["chain_netlist_equal"]))
    assert found["rf_units"] == 2 and found["rg_units"] == 2


@pytest.mark.parametrize(
    "netlist",
    ["chain_netlist_rf_three", "chain_netlist_other_cell", "chain_netlist_short_line", "chain_netlist_no_ends"],
)
def test_chain_netlist_disagrees(layouts, netlist):
    assert_error(chain(layouts["chain_equal"], *FEEDBACK, "--netlist", layouts[netlist]))


def test_chain_netlist_missing(layouts, tmp_path):
    assert_error(chain(layouts["chain_equal"], *FEEDBACK, "--netlist", tmp_path / "absent.spice"))
    assert_error(chain(layouts["chain_equal"], "--netlist", layouts["chain_netlist_equal"]))
