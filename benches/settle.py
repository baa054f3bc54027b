#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file as a float array of shape (rows, columns).

    An optional first line of vector names (set wr_vecnames) is returned as a
    list, otherwise None. Anything else that is not `columns` numbers a row fails.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = None
    first = lines[0].split()
    if first and not any(_is_number(token) for token in first):
        if len(first) != columns:
            raise MeasureError(f"{path}: header has {len(first)} names, expected {columns}")
        names = first
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: header but no data")

    rows = []
    for number, line in enumerate(lines, start=2 if names else 1):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside the data, so the file holds more than one run")
        if len(tokens) != columns:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    return np.array(rows), names


def read_waveform(path):
    data, names = read_wrdata(path, 2)
    if names is not None and names[0].lower() != "time":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not time")
    time, value = data[:, 0], data[:, 1]
    if len(time) < 3:
        raise MeasureError(f"{path}: only {len(time)} samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")
    return time, value


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


def midpoint_crossing(time, value):
    """Time of the first crossing of the level halfway between the first and last sample."""
    start, end = value[0], value[-1]
    if start == end:
        raise MeasureError("input has no step")
    level = 0.5 * (start + end)
    side = np.sign(value - level)
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if len(changes) == 0:
        raise MeasureError("input never crosses its 50% level")
    index = changes[0]
    if side[index + 1] == 0:
        return float(time[index + 1])
    t1, t2 = time[index], time[index + 1]
    v1, v2 = value[index], value[index + 1]
    return float(t1 + (level - v1) / (v2 - v1) * (t2 - t1))


def final_value(time, value, start):
    window = time >= start
    if np.count_nonzero(window) < 2 or time[-1] - start <= 0:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, too short for a final window from {start:.6g} s")
    # time-weighted, because ngspice steps are not uniform
    segment_time = np.concatenate(([start], time[window]))
    segment_value = np.concatenate(([value_at(time, value, start)], value[window]))
    area = np.sum(0.5 * (segment_value[1:] + segment_value[:-1]) * np.diff(segment_time))
    return float(area / (segment_time[-1] - segment_time[0]))


def settling_time(time, value, t0, final_from, band=0.01):
    """Seconds from t0 until the signal last leaves band * step around its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"t0 = {t0:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    if final_from <= t0:
        raise MeasureError("the final window must start after t0")
    final = final_value(time, value, final_from)
    initial = value_at(time, value, t0)
    step = final - initial
    if step == 0:
        raise MeasureError("no step: initial and final values are equal")
    tolerance = abs(band * step)

    after = time > t0
    trace_time = np.concatenate(([t0], time[after]))
    trace_value = np.concatenate(([initial], value[after]))
    outside = np.nonzero(np.abs(trace_value - final) > tolerance)[0]
    last = outside[-1]
    unsettled = MeasureError(f"signal is still outside the {100 * band:g}% band in the final window")
    if last == len(trace_time) - 1:
        raise unsettled

    t1, t2 = trace_time[last], trace_time[last + 1]
    v1, v2 = trace_value[last], trace_value[last + 1]
    edge = final + tolerance if v1 > final else final - tolerance
    crossing = t1 + (edge - v1) / (v2 - v1) * (t2 - t1)
    if crossing >= final_from:
        raise unsettled
    return float(crossing - t0)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling time of a step in an ngspice wrdata file. The file holds exactly "
        "one vector, as two columns (time in s, value), written by 'wrdata FILE v(out)'. "
        "A first line of names from 'set wr_vecnames' is accepted. The step starts at t0, its "
        "initial value is the signal at t0 and its final value the time-weighted mean from "
        "--final-from to the end of the run. The result is the time after t0 at which the "
        "signal last leaves the band of --band percent of the step around the final value, "
        "interpolated between samples. It prints 'settle_ns = VALUE' and exits non-zero when "
        "the input is missing or garbled, the run is too short or the signal never settles.")
    parser.add_argument("file", help="wrdata file of the settling signal")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, metavar="SECONDS", help="start of the step")
    start.add_argument("--input", metavar="FILE",
                       help="wrdata file of the input; t0 is its first crossing of the level "
                       "halfway between its first and last sample")
    parser.add_argument("--final-from", type=float, required=True, metavar="SECONDS",
                        help="start of the final window, which runs to the end of the file")
    parser.add_argument("--band", type=float, default=1.0, metavar="PERCENT",
                        help="band as a percentage of the step (default 1)")
    args = parser.parse_args(argv)

    try:
        if not 0 < args.band < 100:
            raise MeasureError("--band must lie between 0 and 100 percent")
        time, value = read_waveform(args.file)
        if args.input is not None:
            t0 = midpoint_crossing(*read_waveform(args.input))
        else:
            t0 = args.t0
        settle = settling_time(time, value, t0, args.final_from, args.band / 100)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
