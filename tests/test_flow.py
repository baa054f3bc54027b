import json
import shutil
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace("slow", "other").replace("fast", "slow").replace("other", "fast")


def test_known_corner_slacks():
    slacks = flow.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks == {("slow", "setup"): 9.1752, ("slow", "hold"): 0.2810,
                      ("fast", "setup"): 9.6618, ("fast", "hold"): 0.1174}
    assert flow.worst(slacks, "setup") == (9.1752, "slow")
    assert flow.worst(slacks, "hold") == (0.1174, "fast")


def test_worst_follows_the_smaller_slack_in_both_orders():
    text = case("flow_corner_slack.rpt")
    for lines in (text.splitlines(), text.splitlines()[::-1]):
        swapped = flow.corner_slacks(swap_corners("\n".join(lines)))
        assert flow.worst(swapped, "setup") == (9.1752, "fast")
        assert flow.worst(swapped, "hold") == (0.1174, "slow")
        kept = flow.corner_slacks("\n".join(lines))
        assert flow.worst(kept, "setup") == (9.1752, "slow")
        assert flow.worst(kept, "hold") == (0.1174, "fast")


def test_negative_slack_is_the_worst():
    text = case("flow_corner_slack.rpt").replace("fast hold 0.1174", "fast hold -0.0312")
    assert flow.worst(flow.corner_slacks(text), "hold") == (-0.0312, "fast")


@pytest.mark.parametrize("name, message", [("flow_corner_slack_missing.rpt", "no slack for slow hold"),
                                           ("flow_corner_slack_garbled.rpt", "not finite"),
                                           ("flow_corner_slack_untimed.rpt", "no hold path is timed")])
def test_bad_corner_reports_fail(name, message):
    with pytest.raises(FlowError, match=message):
        flow.corner_slacks(case(name))


def test_unreadable_corner_lines_fail():
    text = case("flow_corner_slack.rpt")
    for bad in (text + "fast hold 0.1174\n", text.replace("fast setup", "fast recovery"),
                text.replace("9.6618", "9.66 ns"), text.replace("0.2810", "MET"), ""):
        with pytest.raises(FlowError):
            flow.corner_slacks(bad)


def test_figures_agree_with_the_flow_metrics():
    found = flow.figures(flow.corner_slacks(case("flow_corner_slack.rpt")),
                         flow.read_metrics(case("flow_6_report.json")),
                         {"detailedroute__route__drc_errors": 0}, "")
    assert found == {"setup_slack_ns": (9.1752, "slow"), "hold_slack_ns": (0.1174, "fast"),
                     "route_violations": (0, None)}


def test_a_corner_missing_from_the_metrics_fails():
    # the flow's worst over all corners is the fast corner's hold, so a report without it disagrees
    text = case("flow_corner_slack.rpt").replace("fast hold 0.1174", "fast hold 0.3000")
    with pytest.raises(FlowError, match="differs"):
        flow.figures(flow.corner_slacks(text), flow.read_metrics(case("flow_6_report.json")),
                     {"detailedroute__route__drc_errors": 0}, "")


def test_bad_metrics_fail():
    with pytest.raises(FlowError, match="6_report"):
        flow.read_metrics(case("flow_6_report_garbled.json"), "6_report")
    with pytest.raises(FlowError, match="finish__timing__hold__ws is missing"):
        flow.figures(flow.corner_slacks(case("flow_corner_slack.rpt")),
                     {"finish__timing__setup__ws": 9.17518}, {"detailedroute__route__drc_errors": 0}, "")
    with pytest.raises(FlowError, match="not a number"):
        flow.metric({"finish__timing__setup__ws": "N/A"}, "finish__timing__setup__ws")
    with pytest.raises(FlowError, match="not a table"):
        flow.read_metrics("[1, 2]")


def test_route_violations_counted_and_checked():
    metrics = flow.read_metrics(case("flow_5_2_route.json"))
    report = case("flow_5_route_drc.rpt")
    assert flow.route_violations(metrics, report) == 2
    with pytest.raises(FlowError, match="report lists 0"):
        flow.route_violations(metrics, "")
    with pytest.raises(FlowError, match="drc_errors is missing"):
        flow.route_violations({"detailedroute__route__drc_errors__iter:0": 14}, report)
    for value in (-1, 2.5):
        with pytest.raises(FlowError, match="not a count"):
            flow.route_violations({"detailedroute__route__drc_errors": value}, report)


def stage_cases(work):
    logs, reports = work / "logs" / flow.STAGE, work / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_6_report.json", logs / "6_report.json")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    return reports


def fake_flow(monkeypatch, tmp_path, body):
    script = tmp_path / "run.sh"
    script.write_text(body)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    return stage_cases(tmp_path / "work")


def test_main_prints_the_figures(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "exit 0\n")
    monkeypatch.setattr(flow, "proven_equal", lambda *args: True)
    assert flow.main(["--log", str(tmp_path / "flow.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["setup_slack_ns = 9.1752", "hold_slack_ns = 0.1174", "route_violations = 0",
                         "unproven_netlists = 0"]
    assert "worst at fast" in lines[5]


def test_main_counts_an_unproven_netlist(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "exit 0\n")
    monkeypatch.setattr(flow, "proven_equal", lambda candidate, *args: candidate.name != "6_final.v")
    assert flow.main(["--log", str(tmp_path / "flow.log")]) == 0
    out = capsys.readouterr().out
    assert "unproven_netlists = 1" in out
    assert "not proven equal to build/logic/alap_ctrl.v: 6_final.v" in out


@pytest.mark.parametrize("name, equal", [("flow_netlist_same.v", True), ("flow_netlist_different.v", False)])
def test_equivalence_of_two_netlists(tmp_path, name, equal):
    assert flow.proven_equal(CASES / name, tmp_path, flow.os.environ.get("PDK_ROOT", "/opt/pdk"),
                             reference=CASES / "flow_netlist_reference.v") is equal


def test_a_netlist_without_the_module_fails():
    with pytest.raises(FlowError, match="no single module"):
        flow.renamed("module other (a);\nendmodule\n", "candidate", "case")


def test_main_fails_on_a_missing_report(monkeypatch, tmp_path, capsys):
    reports = fake_flow(monkeypatch, tmp_path, "exit 0\n")
    (reports / "6_corner_slack.rpt").unlink()
    assert flow.main(["--log", str(tmp_path / "flow.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_corner_slack.rpt" in captured.err


def test_failed_flow_fails(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "echo 'setup_slack_ns = 5'\nexit 3\n")
    assert flow.main(["--log", str(tmp_path / "flow.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "status 3" in captured.err


def test_flow_time_out_fails(monkeypatch, tmp_path, capsys):
    fake_flow(monkeypatch, tmp_path, "sleep 30\n")
    start = time.monotonic()
    assert flow.main(["--log", str(tmp_path / "flow.log"), "--minutes", "0.01"]) == 1
    assert time.monotonic() - start < 10
    assert "did not finish within 0.01 minutes" in capsys.readouterr().err
