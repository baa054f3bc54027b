#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from run_table import ConfigError, spec_rows  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_cold_lowr", "ff_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
# a row judged on a statistic of its samples gives that statistic alone
STATISTIC = re.compile(r"^(\w+), (\S+) of (\d+) samples$")
BEGIN = "<!-- corner table begins -->"
END = "<!-- corner table ends -->"


class TableError(Exception):
    pass


def read_values(path):
    """{row: {where: value}} and {row: unit} of a sign-off run's values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the header is not {','.join(HEADER)}")
    values, units = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {row} at {where} is {text}")
        match = SAMPLE.match(where) or STATISTIC.match(where)
        if where not in CORNERS and not (match and match.group(1) in CORNERS):
            raise TableError(f"{path}:{number}: {where!r} is neither a corner nor a sample")
        if where in values.setdefault(row, {}):
            raise TableError(f"{path}:{number}: {row} at {where} appears twice")
        values[row][where] = value
        units[row] = unit
    return values, units


def worst(row, values):
    """The worst of several values against a row's limit: the least for a minimum, else the greatest."""
    if not values:
        raise TableError(f"{row['name']}: no values")
    return min(values) if "min" in row and "max" not in row else max(values)


def limit(row, unit):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def tables(rows, values, units):
    """Markdown of the corner table and the mismatch table."""
    corner_lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    sample_lines = ["| Row | Limit | Samples | Mean | Sigma | Worst |", "|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], {})
        unit = units.get(row["name"], row.get("unit", ""))
        if row.get("statistic"):
            found = [(STATISTIC.match(where), value) for where, value in measured.items() if STATISTIC.match(where)]
            if not found:
                continue
            if len(found) != 1 or found[0][0].group(2) != row["statistic"] or int(found[0][0].group(3)) != row["samples"]:
                raise TableError(f"{row['name']}: no single {row['statistic']} of {row['samples']} samples")
            value = number(found[0][1])
            mean, sigma = (value, "") if row["statistic"] == "mean" else ("", f"{value} ({row['statistic']})")
            sample_lines.append(f"| {row['name']} | {limit(row, unit)} | {row['samples']} | {mean} | {sigma} | |")
            continue
        if row.get("samples"):
            drawn = [value for where, value in measured.items() if SAMPLE.match(where)]
            if not drawn:
                continue
            if len(drawn) != row["samples"]:
                raise TableError(f"{row['name']}: {len(drawn)} samples, not {row['samples']}")
            sample_lines.append(f"| {row['name']} | {limit(row, unit)} | {len(drawn)} | "
                                f"{number(statistics.fmean(drawn))} | {number(statistics.stdev(drawn))} | "
                                f"{number(worst(row, drawn))} |")
            continue
        expected = row.get("corners", CORNERS)
        if not measured:
            continue
        missing = [corner for corner in expected if corner not in measured]
        if missing:
            raise TableError(f"{row['name']}: no value at {', '.join(missing)}")
        cells = [number(measured[corner]) if corner in measured else "" for corner in CORNERS]
        corner_lines.append(f"| {row['name']} | {limit(row, unit)} | " + " | ".join(cells) + " |")
    return "\n".join(corner_lines), "\n".join(sample_lines)


def section(run, corner_table, sample_table):
    return "\n".join([BEGIN, "", f"Generated by doc/corner_table.py from {run}.", "", corner_table, "",
                      sample_table, "", END])


def update(document, text):
    """The document with the text between the corner table's markers replaced."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError("the document must hold each corner table marker exactly once, in order")
    head, rest = document.split(BEGIN)
    return head + text + rest.split(END, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables every row's figure at each corner, and the mismatch rows' "
                                     "spread, from the values.csv of a sign-off run, and writes them between the "
                                     "corner table markers of a document.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/alap.toml")
    parser.add_argument("--run", required=True, help="the run, as the document names it")
    parser.add_argument("--update", help="document to rewrite; without it the tables are printed")
    args = parser.parse_args(argv)
    try:
        values, units = read_values(args.values)
        text = section(args.run, *tables(spec_rows(args.config), values, units))
        if args.update:
            path = Path(args.update)
            path.write_text(update(path.read_text(), text))
            print(f"updated {path}")
        else:
            print(text)
    except (TableError, ConfigError) as error:
        print(f"corner_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
