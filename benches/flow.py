#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "alap_ctrl" / "base"
EQUIVALENCE = ROOT / "flow" / "equivalence.ys"
REFERENCE = ROOT / "build" / "logic" / "alap_ctrl.v"
CANDIDATES = (Path("results") / STAGE / "1_2_yosys.v", Path("results") / STAGE / "6_final.v")
MODULE = re.compile(r"^module\s+alap_ctrl\b", re.M)
CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")

# the metrics file rounds nothing, the corner report writes four decimals
AGREEMENT_NS = 1e-3

# OpenSTA gives about 1e30 when nothing is timed
UNTIMED_NS = 1e20


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def corner_slacks(text, where="corner report"):
    """Each corner's worst setup and hold slack in ns, from lines 'CORNER setup|hold SLACK'."""
    found = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in KINDS:
            raise FlowError(f"{where}, line {count}: cannot read {line!r}")
        corner, kind, value = fields
        key = (corner, kind)
        if key in found:
            raise FlowError(f"{where}: {kind} slack of corner {corner} is given twice")
        found[key] = number(value, f"{where}, line {count}")
        if abs(found[key]) >= UNTIMED_NS:
            raise FlowError(f"{where}: no {kind} path is timed at corner {corner}")
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in found]
    if missing:
        raise FlowError(f"{where}: no slack for {', '.join(missing)}")
    return found


def worst(slacks, kind):
    """The smallest slack of one kind over the corners, with its corner."""
    value, corner = min((slacks[(corner, kind)], corner) for corner in CORNERS)
    return value, corner


def metric(metrics, key, where="metrics"):
    if key not in metrics:
        raise FlowError(f"{where}: {key} is missing")
    return number(metrics[key], f"{where}: {key}")


def read_metrics(text, where="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{where}: not a table of metrics")
    return metrics


def route_violations(metrics, report, where="route"):
    """The detailed router's last violation count, which must agree with its violation report."""
    value = metric(metrics, "detailedroute__route__drc_errors", where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: violation count {value} is not a count")
    listed = sum(1 for line in report.splitlines() if line.lstrip().startswith("violation type:"))
    if listed != value:
        raise FlowError(f"{where}: the metric gives {int(value)} violations, the report lists {listed}")
    return int(value)


def figures(slacks, final_metrics, route_metrics, route_report):
    """The printed figures, each corner's worst checked against the flow's worst over all corners."""
    found = {}
    for kind in KINDS:
        value, corner = worst(slacks, kind)
        overall = metric(final_metrics, f"finish__timing__{kind}__ws", "final metrics")
        if abs(value - overall) > AGREEMENT_NS:
            raise FlowError(f"{kind} slack: the corners' worst {value:.4f} ns at {corner} differs from the flow's "
                            f"{overall:.4f} ns over all corners")
        found[f"{kind}_slack_ns"] = (value, corner)
    found["route_violations"] = (route_violations(route_metrics, route_report), None)
    return found


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def run_flow(log, minutes):
    with open(log, "w") as handle:
        process = subprocess.Popen(["bash", str(SCRIPT)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow did not finish within {minutes} minutes; its log is {log}") from None
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; its log is {log}")


def renamed(text, name, where):
    """A netlist with its one alap_ctrl module renamed, so that two of them can be read together."""
    if len(MODULE.findall(text)) != 1:
        raise FlowError(f"{where}: no single module alap_ctrl")
    return MODULE.sub(f"module {name}", text)


def proven_equal(candidate, folder, pdk_root, reference=REFERENCE):
    """Whether Yosys proves the candidate netlist equal to the wake bench's netlist from the reset state."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.v").write_text(renamed(read(reference), "reference", reference.name))
    (folder / "candidate.v").write_text(renamed(read(candidate), "candidate", candidate.name))
    liberty = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not liberty.is_file():
        raise FlowError(f"{liberty}: no such file")
    link = folder / "cells.lib"
    link.unlink(missing_ok=True)
    link.symlink_to(liberty)
    try:
        done = subprocess.run(["yosys", "-q", "-l", "equivalence.log", "-s", str(EQUIVALENCE)], cwd=folder,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise FlowError("yosys is not installed") from None
    except subprocess.TimeoutExpired:
        return False
    return done.returncode == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the stock flow on the controller through routing and its "
                                     "final report (flow/run.sh, work folder build/flow), then prints setup_slack_ns "
                                     "and hold_slack_ns, the worst over the slow and fast corners with the 5% derate, "
                                     "and route_violations, the detailed router's last count.")
    parser.add_argument("--minutes", type=float, default=20, help="bound on the whole flow (default 20)")
    parser.add_argument("--log", type=Path, help="the flow's log (default flow.log in SIGNOFF_DIR, else build)")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow.log"
    logs, reports = WORK / "logs" / STAGE, WORK / "reports" / STAGE
    try:
        run_flow(log, args.minutes)
        found = figures(corner_slacks(read(reports / "6_corner_slack.rpt"), "6_corner_slack.rpt"),
                        read_metrics(read(logs / "6_report.json"), "6_report.json"),
                        read_metrics(read(logs / "5_2_route.json"), "5_2_route.json"),
                        read(reports / "5_route_drc.rpt"))
        # the wake bench simulates the Makefile's synthesis, not the flow's, so both of the flow's netlists are
        # held against it
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        unproven = [candidate.name for candidate in CANDIDATES
                    if not proven_equal(WORK / candidate, log.parent / "equivalence" / candidate.stem, pdk_root)]
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    found["unproven_netlists"] = (len(unproven), None)
    for name, (value, corner) in found.items():
        if corner is None:
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    if unproven:
        print(f"not proven equal to {REFERENCE.relative_to(ROOT)}: {', '.join(unproven)}")
    for kind in KINDS:
        print(f"{kind} slack covers corners {' and '.join(CORNERS)}, worst at {found[f'{kind}_slack_ns'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
