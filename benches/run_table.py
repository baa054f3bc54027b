#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# bench, figure, unit, the blocks it shows working
CROSSING_FIGURES = [
    ("dc", "out_lo", "V", "signal path"),
    ("dc", "out_mid", "V", "signal path"),
    ("dc", "out_hi", "V", "signal path"),
    ("dc", "gain_error_pct", "%", "signal path"),
    ("dc", "transfer_error_pct", "%", "signal path"),
    ("testmode", "test_error_pct", "%", "input selector, divider"),
    ("supply", "active_ma", "mA", "bias block"),
    ("supply", "pd_ua", "uA", "bias block, power-down"),
    ("coreloss", "supply_before_ma", "mA", "level shifters"),
    ("coreloss", "coreloss_ua", "uA", "level shifters"),
    ("zres", "zres_mohm", "Mohm", "regulated cascodes"),
    ("zres", "zres_ratio", "", "regulated cascodes"),
    ("ac", "bw_mhz", "MHz", "whole buffer"),
    ("ac", "bw_flat_mhz", "MHz", "whole buffer"),
    ("ac", "peaking_db", "dB", "whole buffer"),
    ("psrr", "psrr_db", "dB", "whole buffer"),
    ("psrr", "psrr_10mhz_db", "dB", "whole buffer"),
    ("psrr", "psrr_100mhz_db", "dB", "whole buffer"),
    ("stability", "cfa_pm_deg", "deg", "current-feedback loop"),
    ("stability", "follower_pm_deg", "deg", "Y-to-X follower loop"),
    ("stability", "rgc_pm_deg", "deg", "booster loops"),
]

SAMPLE_FIGURES = [
    ("dc", "out_lo", "V", "pad at Vin 1.0 V"),
    ("dc", "out_mid", "V", "pad at Vin 1.15 V"),
    ("dc", "out_hi", "V", "pad at Vin 1.3 V"),
    ("dc", "transfer_error_pct", "%", "transfer error"),
    ("dc", "gain_error_pct", "%", "gain error"),
    ("testmode", "test_error_pct", "%", "test-mode error"),
]


class RunError(Exception):
    pass


def read_log(path):
    """{name: [values]} of every "name = number" line of a run's log."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error})")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise RunError(f"{folder}: no run.log or command.log")


def figure(logged, name, where):
    values = logged.get(name, [])
    if len(values) != 1:
        raise RunError(f"{where}: {name} printed {len(values)} times")
    return values[0]


class ConfigError(Exception):
    pass


def spec_rows(config):
    """[spec row] of a configuration, the rows of the files it includes first."""
    path = Path(config)
    try:
        with open(path if path.is_absolute() else ROOT / path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}")
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += spec_rows(name)
    return found + data.get("spec", [])


def rows(config):
    """{bench.figure: [spec rows]} of a configuration and the files it includes, without stretch or mismatch rows."""
    found = {}
    for row in spec_rows(config):
        if not row.get("stretch") and not row.get("samples"):
            found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = f"{row['name']}, {' and '.join(parts)}"
    if "corners" in row:
        text += f" (at {', '.join(row['corners'])} only)"
    return text


def missed(row, corner, value):
    if "corners" in row and corner not in row["corners"]:
        return False
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def corners_table(out, corners, config):
    """Markdown table of the crossing figures, and the list of misses and failed runs."""
    held = rows(config)
    lines = ["| Blocks | Figure | Row and limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    notes = []
    for bench, name, unit, blocks in CROSSING_FIGURES:
        against = held.get(f"{bench}.{name}", [])
        cells = []
        for corner in corners:
            try:
                value = figure(read_log(run_log(out / "spec" / bench / corner)), name, f"{bench} at {corner}")
            except RunError as error:
                cells.append("no figure")
                notes.append(f"no figure: {error}")
                continue
            text = f"{value:.4g}"
            for row in against:
                if missed(row, corner, value):
                    text += " (missed)"
                    notes.append(f"missed: {bench}.{name} = {value:.4g} at {corner}, row {limit_text(row)}")
            cells.append(text)
        label = f"{bench}.{name}" + (f" ({unit})" if unit else "")
        limit = "; ".join(limit_text(row) for row in against) or "none"
        lines.append(f"| {blocks} | {label} | {limit} | " + " | ".join(cells) + " |")
    return lines, notes


def samples_table(out, corner, count):
    """Markdown table of mean and sigma of each figure over the mismatch samples."""
    lines = ["| Figure | Nominal | Mean | Sigma | Least | Greatest | Samples |", "|---|---|---|---|---|---|---|"]
    for bench, name, unit, label in SAMPLE_FIGURES:
        folders = sorted((out / "spec" / bench).glob(f"{corner}_sample_*"))
        if len(folders) != count:
            raise RunError(f"{bench}: {len(folders)} sample runs at {corner}, expected {count}")
        values = [figure(read_log(run_log(folder)), name, f"{bench} {folder.name}") for folder in folders]
        nominal = figure(read_log(run_log(out / "spec" / bench / corner)), name, f"{bench} at {corner}")
        lines.append(f"| {label}, {bench}.{name} ({unit}) | {nominal:.5g} | {statistics.fmean(values):.5g} | "
                     f"{statistics.stdev(values):.3g} | {min(values):.5g} | {max(values):.5g} | {count} |")
    return lines


def bench_table(out, bench, corners):
    """Markdown table of every figure that a bench printed, by corner, in the order of the first corner's log."""
    logged = {corner: read_log(run_log(out / "spec" / bench / corner)) for corner in corners}
    names = list(logged[corners[0]])
    if not names:
        raise RunError(f"{bench} at {corners[0]} printed no figure")
    lines = [f"| {bench} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{figure(logged[corner], name, f'{bench} at {corner}'):.4g}"
                                                for corner in corners) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the figures that signoff sim printed into a run folder: "
                                     "'corners' puts the crossing figures beside the rows that hold them, "
                                     "'samples' gives mean and sigma over the mismatch samples, and 'bench' "
                                     "lists every figure of the benches named by --bench.")
    parser.add_argument("kind", choices=["corners", "samples", "bench"])
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--bench", nargs="+", default=[], help="benches for 'bench'")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--samples", type=int, default=100, help="sample runs expected at the corner")
    parser.add_argument("--config", default="signoff/alap.toml", help="configuration whose rows hold the figures")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        if args.kind == "corners":
            lines, notes = corners_table(args.out, corners, args.config)
        elif args.kind == "samples":
            lines, notes = samples_table(args.out, corners[0], args.samples), []
        else:
            lines, notes = [], []
            for bench in args.bench:
                lines += [*bench_table(args.out, bench, corners), ""]
    except (RunError, ConfigError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"run_table.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if notes:
        print()
        print("\n".join(f"- {note}" for note in notes))
    return 1 if any(note.startswith("no figure") for note in notes) else 0


if __name__ == "__main__":
    sys.exit(main())
