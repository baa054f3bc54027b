import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

BENCH_LINE = "alap_ctrl_tb result checks 21272 mismatches 3 order 1"
RESET_LINE = "alap_ctrl_reset_tb result checks 20 unknown_outputs 7"


def test_known_lines():
    text = "12.3 ns after the edge: selector, got ...\nalap_ctrl_tb coverage ready_rises 200\n" + BENCH_LINE + "\n"
    assert logic.read_result(text, "alap_ctrl_tb", "mismatches") == 3
    assert logic.read_result(RESET_LINE, "alap_ctrl_reset_tb", "unknown_outputs") == 7


def test_missing_result_line_fails():
    for text in ("", "alap_ctrl_tb coverage ready_rises 200\n", RESET_LINE):
        with pytest.raises(BenchError, match="0 result lines"):
            logic.read_result(text, "alap_ctrl_tb", "mismatches")


@pytest.mark.parametrize("line", [
    "alap_ctrl_tb result checks 21272 mismatches three order 1",
    "alap_ctrl_tb result checks 21272 mismatches -1 order 1",
    "alap_ctrl_tb result checks 21272 mismatches 3.0 order 1",
    "alap_ctrl_tb result checks 21272 mismatches",
    "alap_ctrl_tb result checks 21272 mismatches 3 mismatches 0",
    "alap_ctrl_tb result checks 21272 order 1",
    "alap_ctrl_tb result mismatches 0",
    "alap_ctrl_tb result checks 0 mismatches 0",
    "alap_ctrl_tb result",
    BENCH_LINE + "\n" + BENCH_LINE.replace("mismatches 3", "mismatches 0"),
])
def test_garbled_result_fails(line):
    with pytest.raises(BenchError):
        logic.read_result(line, "alap_ctrl_tb", "mismatches")


def test_totals_sum_both_designs_in_either_order():
    found = {("alap_ctrl_tb", "rtl"): 5, ("alap_ctrl_tb", "gates"): 0,
             ("alap_ctrl_reset_tb", "rtl"): 0, ("alap_ctrl_reset_tb", "gates"): 2}
    printed = logic.figures(found)
    assert printed["mismatches"] == 5 and printed["unknown_outputs"] == 2
    assert printed["mismatches_rtl"] == 5 and printed["unknown_outputs_gates"] == 2
    swapped = {(bench, "gates" if design == "rtl" else "rtl"): count for (bench, design), count in found.items()}
    printed = logic.figures(swapped)
    assert printed["mismatches"] == 5 and printed["unknown_outputs"] == 2
    assert printed["mismatches_gates"] == 5 and printed["unknown_outputs_rtl"] == 2
    assert list(printed)[:2] == ["mismatches", "unknown_outputs"]


def test_icarus_version():
    assert logic.icarus_major("Icarus Verilog version 13.0 (stable) (v13_0)\n\nCopyright") == 13
    assert logic.icarus_major("Icarus Verilog version 12.0 (stable) ()\n") == 12
    for text in ("", "iverilog: unknown option\n", "Icarus Verilog version thirteen\n"):
        with pytest.raises(BenchError, match="version"):
            logic.icarus_major(text)


def own_bench(monkeypatch, folder, text):
    """Points the reset test at a bench of the given text, with an empty file as the RTL."""
    (folder / "own_tb.sv").write_text(text)
    (folder / "empty.sv").write_text("")
    monkeypatch.setattr(logic, "LOGIC", folder)
    monkeypatch.setattr(logic, "RTL", folder / "empty.sv")
    monkeypatch.setitem(logic.BENCHES, "alap_ctrl_reset_tb", (("own_tb.sv",), "unknown_outputs"))


def test_bench_result_is_read(tmp_path, monkeypatch):
    own_bench(monkeypatch, tmp_path, f'module own; initial begin $display("{RESET_LINE}"); $finish; end endmodule\n')
    assert logic.simulate(tmp_path, "alap_ctrl_reset_tb", "rtl", "/nowhere") == 7


@pytest.mark.parametrize("text, says", [
    ('module own; initial begin $display("x") end endmodule\n', "iverilog failed"),
    ("module own; initial $finish; endmodule\n", "0 result lines"),
    ('module own; initial $fatal(1, "stuck"); endmodule\n', "vvp failed"),
])
def test_broken_bench_fails(tmp_path, monkeypatch, text, says):
    own_bench(monkeypatch, tmp_path, text)
    with pytest.raises(BenchError, match=says):
        logic.simulate(tmp_path, "alap_ctrl_reset_tb", "rtl", "/nowhere")


def test_stale_or_missing_netlist_fails(tmp_path, monkeypatch):
    rtl, netlist = tmp_path / "alap_ctrl.sv", tmp_path / "alap_ctrl.v"
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "RTL", rtl)
    monkeypatch.setattr(logic, "NETLIST", netlist)
    rtl.write_text("")
    with pytest.raises(BenchError, match="missing"):
        logic.design_sources("gates", "/nowhere")
    netlist.write_text("")
    os.utime(netlist, (1000, 1000))
    with pytest.raises(BenchError, match="older"):
        logic.design_sources("gates", "/nowhere")
    os.utime(netlist, (2 * rtl.stat().st_mtime,) * 2)
    with pytest.raises(BenchError, match="cell models"):
        logic.design_sources("gates", "/nowhere")


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic.main(["--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not installed" in captured.err
