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


def crossings(time, value, level):
    """(time, rising) of every crossing of level, the time interpolated between samples."""
    side = np.sign(value - level)
    found = []
    for index in np.nonzero(side[1:] != side[:-1])[0]:
        if side[index] == 0:
            continue
        rising = bool(side[index] < 0)
        if side[index + 1] == 0:
            found.append((float(time[index + 1]), rising))
            continue
        t1, t2 = time[index], time[index + 1]
        v1, v2 = value[index], value[index + 1]
        found.append((float(t1 + (level - v1) / (v2 - v1) * (t2 - t1)), rising))
    return found


def input_edges(time, value, departure=0.01):
    """(start, departure) of each step of the input.

    A step starts where the input crosses the level halfway between its lowest and
    highest value, and departs where it last left its old level by the fraction
    departure of the swing before that.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    low, high = float(np.min(value)), float(np.max(value))
    if low == high:
        raise MeasureError("input has no step")
    middle = crossings(time, value, 0.5 * (low + high))
    if not middle:
        raise MeasureError("input never crosses its 50% level")
    swing = high - low
    rising_from = [t for t, rising in crossings(time, value, low + departure * swing) if rising]
    falling_from = [t for t, rising in crossings(time, value, high - departure * swing) if not rising]
    edges = []
    for start, rising in middle:
        left = [t for t in (rising_from if rising else falling_from) if t <= start]
        edges.append((start, left[-1] if left else float(time[0])))
    return edges


def final_value(time, value, start, end=None):
    """Time-weighted mean from start to the last sample at or before end."""
    end = time[-1] if end is None else end
    window = (time > start) & (time <= end)
    if end - start <= 0 or np.count_nonzero(window) < 1 or end > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, too short for a final window from {start:.6g} s "
                           f"to {end:.6g} s")
    # time-weighted, because ngspice steps are not uniform
    segment_time = np.concatenate(([start], time[window]))
    segment_value = np.concatenate(([value_at(time, value, start)], value[window]))
    if segment_time[-1] <= start:
        raise MeasureError(f"no sample in the final window from {start:.6g} s to {end:.6g} s")
    area = np.sum(0.5 * (segment_value[1:] + segment_value[:-1]) * np.diff(segment_time))
    return float(area / (segment_time[-1] - start))


def settling_time(time, value, t0, final_from, band=0.01, end=None):
    """Seconds from t0 until the signal last leaves band * step around its final value.

    The final value is the mean from final_from to end (the end of the run by default).
    Samples after end are not looked at, so that a later step does not count.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    end = float(time[-1]) if end is None else end
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"t0 = {t0:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    if final_from <= t0:
        raise MeasureError("the final window must start after t0")
    final = final_value(time, value, final_from, end)
    initial = value_at(time, value, t0)
    step = final - initial
    if step == 0:
        raise MeasureError("no step: initial and final values are equal")
    tolerance = abs(band * step)

    inside = (time > t0) & (time <= end)
    trace_time = np.concatenate(([t0], time[inside]))
    trace_value = np.concatenate(([initial], value[inside]))
    outside = np.nonzero(np.abs(trace_value - final) > tolerance)[0]
    last = outside[-1]
    unsettled = MeasureError(f"signal is still outside the {100 * band:g}% band in the final window "
                             f"from {final_from:.6g} s")
    if last == len(trace_time) - 1:
        raise unsettled

    t1, t2 = trace_time[last], trace_time[last + 1]
    v1, v2 = trace_value[last], trace_value[last + 1]
    edge = final + tolerance if v1 > final else final - tolerance
    crossing = t1 + (edge - v1) / (v2 - v1) * (t2 - t1)
    if crossing >= final_from:
        raise unsettled
    return float(crossing - t0)


def edge_settling(time, value, starts, final_window, bands, ends=None):
    """({direction: [seconds for each band]}, [worst seconds for each band]) of the steps at starts.

    A step lasts until ends[k], by default the next start or the end of the run, and
    its final value is the mean over the last final_window seconds of that span. A step
    is named rise or fall by the direction of the signal, and two of one direction fail.
    """
    order = np.argsort(starts)
    starts = [float(starts[k]) for k in order]
    if ends is None:
        ends = starts[1:] + [float(time[-1])]
    else:
        ends = [float(ends[k]) for k in order]
    if final_window <= 0:
        raise MeasureError("the final window must be longer than zero")
    found = {}
    for t0, end in zip(starts, ends):
        final_from = end - final_window
        if final_from <= t0:
            raise MeasureError(f"the step at {t0:.6g} s is too short for a final window of {final_window:.6g} s")
        step = final_value(time, value, final_from, end) - value_at(time, value, t0)
        direction = "rise" if step > 0 else "fall"
        if direction in found:
            raise MeasureError(f"two edges {direction}, at {found[direction][0]:.6g} s and {t0:.6g} s")
        found[direction] = (t0, [settling_time(time, value, t0, final_from, band, end) for band in bands])
    per_edge = {direction: times for direction, (_, times) in found.items()}
    worst = [max(times[i] for times in per_edge.values()) for i in range(len(bands))]
    return per_edge, worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling times of the steps in an ngspice wrdata file. The file holds exactly one vector, as two "
        "columns (time in s, value), written by 'wrdata FILE v(out)'. A first line of names from 'set "
        "wr_vecnames' is accepted. Each step starts at its t0 and lasts until the input leaves its level "
        "for the next step (with --t0, until the next t0) or the run ends. Its initial value is the "
        "signal at t0 and its final value the time-weighted mean over the last --final-window seconds of "
        "its span. The settling time is the time after t0 at which the signal last leaves the band of "
        "--band percent of the step around the final value, interpolated between samples, and likewise "
        "for --fine-band. A step is named rise or fall by the direction of the signal, with at most one "
        "of each. It prints settle_rise_ns, settle_fall_ns and their largest as settle_ns, and "
        "settle_fine_rise_ns, settle_fine_fall_ns and settle_fine_ns for the fine band, for the steps "
        "there are. It exits non-zero when an input is missing or garbled, a step is too short or the "
        "signal never settles.")
    parser.add_argument("file", help="wrdata file of the settling signal")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--t0", type=float, nargs="+", metavar="SECONDS", help="start of each step")
    start.add_argument("--input", metavar="FILE",
                       help="wrdata file of the input; each step starts where it crosses the level "
                       "halfway between its lowest and highest value")
    parser.add_argument("--final-window", type=float, required=True, metavar="SECONDS",
                        help="length of the final window at the end of each step")
    parser.add_argument("--band", type=float, default=1.0, metavar="PERCENT",
                        help="band as a percentage of the step (default 1)")
    parser.add_argument("--fine-band", type=float, default=0.1, metavar="PERCENT",
                        help="the fine band, as a percentage of the step (default 0.1)")
    args = parser.parse_args(argv)

    try:
        for band in (args.band, args.fine_band):
            if not 0 < band < 100:
                raise MeasureError("bands must lie between 0 and 100 percent")
        time, value = read_waveform(args.file)
        if args.input is not None:
            input_time, input_value = read_waveform(args.input)
            edges = input_edges(input_time, input_value)
            starts = [start for start, _ in edges]
            # a step's span ends where the input leaves its level for the next one
            ends = [departure for _, departure in edges[1:]] + [float(time[-1])]
        else:
            starts, ends = args.t0, None
        per_edge, worst = edge_settling(time, value, starts, args.final_window,
                                        (args.band / 100, args.fine_band / 100), ends)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1
    for direction in ("rise", "fall"):
        if direction in per_edge:
            print(f"settle_{direction}_ns = {per_edge[direction][0] * 1e9:.4f}")
    print(f"settle_ns = {worst[0] * 1e9:.4f}")
    for direction in ("rise", "fall"):
        if direction in per_edge:
            print(f"settle_fine_{direction}_ns = {per_edge[direction][1] * 1e9:.4f}")
    print(f"settle_fine_ns = {worst[1] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
