#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
RTL = LOGIC / "alap_ctrl.sv"
NETLIST = ROOT / "build" / "logic" / "alap_ctrl.v"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# bench: its own sources and the count that its result line carries
BENCHES = {
    "alap_ctrl_tb": (("alap_ctrl_tb.sv", "alap_ctrl_model.sv"), "mismatches"),
    "alap_ctrl_reset_tb": (("alap_ctrl_reset_tb.sv",), "unknown_outputs"),
}
DESIGNS = ("rtl", "gates")

# Icarus 12 leaves the delayed nets of the kit's $setuphold and $recrem checks undriven, so every flip-flop
# of the netlist stays unknown; 13 connects them as copies of the checked signals
ICARUS_MAJOR = 13

# a guard against a hung simulator only; each bench ends itself after a fixed stimulus
HANG_SECONDS = 600


class BenchError(Exception):
    pass


def read_result(text, bench, figure):
    """The count named figure on the one result line that bench printed, checked against at least one check."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{bench} result")]
    if len(lines) != 1:
        raise BenchError(f"{bench} printed {len(lines)} result lines, not one")
    words = lines[0].split()[2:]
    if not words or len(words) % 2:
        raise BenchError(f"{bench}: unreadable result line {lines[0]!r}")
    counts = {}
    for name, value in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[a-z_]+", name) or not re.fullmatch(r"\d+", value) or name in counts:
            raise BenchError(f"{bench}: unreadable result line {lines[0]!r}")
        counts[name] = int(value)
    if "checks" not in counts or figure not in counts:
        raise BenchError(f"{bench}: the result line {lines[0]!r} lacks checks or {figure}")
    if counts["checks"] == 0:
        raise BenchError(f"{bench} made no check")
    return counts[figure]


def icarus_major(text):
    """The major version from the first line of iverilog -V."""
    match = re.match(r"Icarus Verilog version (\d+)\.", text)
    if not match:
        raise BenchError(f"unreadable iverilog version {text.splitlines()[0] if text.strip() else text!r}")
    return int(match.group(1))


def figures(found):
    """The printed figures from {(bench, design): count}, each total summed over the RTL and the gate netlist."""
    printed = {}
    for bench, (_, figure) in BENCHES.items():
        printed[figure] = sum(found[bench, design] for design in DESIGNS)
    for bench, (_, figure) in BENCHES.items():
        for design in DESIGNS:
            printed[f"{figure}_{design}"] = found[bench, design]
    return printed


def run(command, folder, log):
    """Runs one tool in folder, keeps its output in log, and returns its standard output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=HANG_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish {log.stem} within {HANG_SECONDS} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise BenchError(f"{command[0]} failed on {log.stem} (exit {done.returncode}): {last}")
    return done.stdout


def design_sources(design, pdk_root):
    if design == "rtl":
        return [RTL]
    if not NETLIST.exists():
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is missing; make logic builds it")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)}; make logic rebuilds it")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    missing = [name for name in CELL_MODELS if not (models / name).exists()]
    if missing:
        raise BenchError(f"the kit's cell models {', '.join(missing)} are missing from {models}")
    return [NETLIST, *(models / name for name in CELL_MODELS)]


def simulate(folder, bench, design, pdk_root):
    """Builds and runs one bench on the RTL or the gate netlist, and returns its count."""
    own, figure = BENCHES[bench]
    sources = [LOGIC / name for name in own] + design_sources(design, pdk_root)
    name = f"{bench}.{design}"
    # the kit's models carry conditional edge paths that Icarus drops with a "sorry" note; every delay in them
    # is zero, so the netlist runs as zero-delay logic either way
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], folder, folder / f"{name}.build.log")
    output = run(["vvp", "-n", f"{name}.vvp"], folder, folder / f"{name}.log")
    return read_result(output, bench, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the self-checking bench of alap_ctrl and its reset test in "
                                     "Icarus, runs each on the RTL and on the gate netlist that make logic writes, "
                                     "and prints mismatches and unknown_outputs, each summed over both.")
    parser.add_argument("--out", type=Path, help="work folder (default: SIGNOFF_DIR)")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic.py: give --out or run under the sign-off tool, which sets SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    found = {}
    try:
        version = run(["iverilog", "-V"], folder, folder / "iverilog.version.log")
        if icarus_major(version) < ICARUS_MAJOR:
            raise BenchError(f"{version.splitlines()[0]} can't run the kit's flip-flop models; {ICARUS_MAJOR} or later can")
        for bench in BENCHES:
            for design in DESIGNS:
                found[bench, design] = simulate(folder, bench, design, args.pdk_root)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures(found).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
