#!/usr/bin/env python3
import argparse
import sys
from collections import namedtuple

import numpy as np

from settle import MeasureError, crossings, final_value, read_wrdata, value_at

VECTORS = ("pad", "en", "test", "wake")
Wakeup = namedtuple("Wakeup", "enable release test settled error exit kick")


def read_run(path):
    """{name: (time, value)} of the four vectors of the wake run, which share one time scale."""
    data, names = read_wrdata(path, 2 * len(VECTORS))
    time = data[:, 0]
    for k in range(1, len(VECTORS)):
        if not np.array_equal(time, data[:, 2 * k]):
            raise MeasureError(f"{path}: vector {k + 1} has a time scale of its own")
    if names is not None and names[0].lower() != "time":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not time")
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time must advance over at least three samples")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(VECTORS)}


def edge(time, value, rising, after=None, name="signal"):
    """First crossing of the midpoint of a logic signal's swing in one direction, after a time."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low <= 0:
        raise MeasureError(f"{name} never switches")
    found = [t for t, up in crossings(time, value, 0.5 * (low + high)) if up == rising and (after is None or t > after)]
    if not found:
        raise MeasureError(f"{name} does not {'rise' if rising else 'fall'}"
                           + (f" after {after:.6g} s" if after is not None else ""))
    return found[0]


def last_exit(time, value, centre, band, start, stop):
    """Last time in [start, stop] at which the signal leaves centre +- band, or start if it never is outside."""
    inside = (time > start) & (time < stop)
    trace_time = np.concatenate(([start], time[inside], [stop]))
    trace_value = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    outside = np.nonzero(np.abs(trace_value - centre) > band)[0]
    if len(outside) == 0:
        return start
    last = outside[-1]
    if last == len(trace_time) - 1:
        raise MeasureError(f"the pad is still outside the {band * 1e3:g} mV band when TEST rises")
    t1, t2 = trace_time[last], trace_time[last + 1]
    v1, v2 = trace_value[last], trace_value[last + 1]
    level = centre + band if v1 > centre else centre - band
    return float(t1 + (level - v1) / (v2 - v1) * (t2 - t1))


def largest_distance(time, value, centre, start, stop):
    inside = (time > start) & (time < stop)
    ends = [value_at(time, value, start), value_at(time, value, stop)]
    return float(np.max(np.abs(np.concatenate((ends, value[inside])) - centre)))


def wakeup(time, signals, after=250e-9, band=15e-3, final_window=40e-9, lead=5e-9):
    """Figures of the pad after EN rises, up to TEST rising; times in s, voltages in V.

    The settled value is the pad's mean over final_window before TEST rises. error is
    the largest distance from it from EN + after until TEST, exit the last time
    (after EN) at which the pad leaves the band around it, and kick the largest move
    of the pad from its value lead before the clamp release (wake falling) until EN + after.
    """
    pad = signals["pad"]
    enable = edge(time, signals["en"], True, name="EN")
    release = edge(time, signals["wake"], False, enable, name="the wake line")
    test = edge(time, signals["test"], True, enable, name="TEST")
    if not (enable < release - lead and release < enable + after < test - final_window):
        raise MeasureError(f"EN at {enable:.6g} s, release at {release:.6g} s and TEST at {test:.6g} s leave no "
                           f"window from EN + {after:.6g} s with a final window of {final_window:.6g} s")
    settled = final_value(time, pad, test - final_window, test)
    error = largest_distance(time, pad, settled, enable + after, test)
    exit_time = last_exit(time, pad, settled, band, enable, test)
    # the pad starts to move with the clock edge that drops the wake line, before the line is halfway down
    kick = largest_distance(time, pad, value_at(time, pad, release - lead), release - lead, enable + after)
    return Wakeup(enable, release, test, settled, error, exit_time - enable, kick)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wake-up figures of the pad from an ngspice wrdata file of the wake run, written by "
        "'wrdata FILE v(out) v(en) v(test) v(WAKE)' with WAKE the wake line that opens the bias clamps. "
        "EN and TEST are taken where they rise through the middle of their swing, and the release where "
        "the wake line falls after EN. It prints wake_error_mv, the largest distance of the pad from its "
        "settled value (its mean over the final window before TEST rises) from EN + --after until TEST "
        "rises; wake_exit_ns, when the pad last left the band of --band around that value, after EN; "
        "release_ns, the release after EN; and release_kick_mv, the largest move of the pad from its value "
        "--lead before the release until EN + --after. It exits non-zero on a missing or garbled file, a signal "
        "that does not switch or a pad still outside the band when TEST rises.")
    parser.add_argument("file", help="wrdata file of the pad, EN, TEST and the wake line")
    parser.add_argument("--after", type=float, default=250e-9, metavar="SECONDS",
                        help="start of the error window after EN (default 250 ns)")
    parser.add_argument("--band", type=float, default=15e-3, metavar="VOLTS", help="band around the settled pad")
    parser.add_argument("--final-window", type=float, default=40e-9, metavar="SECONDS",
                        help="window before TEST rises that gives the settled value (default 40 ns)")
    parser.add_argument("--lead", type=float, default=5e-9, metavar="SECONDS",
                        help="time before the release at which the pad's value is taken (default 5 ns)")
    args = parser.parse_args(argv)
    try:
        if min(args.band, args.after, args.final_window, args.lead) <= 0:
            raise MeasureError("--after, --band, --final-window and --lead must be positive")
        time, signals = read_run(args.file)
        found = wakeup(time, signals, args.after, args.band, args.final_window, args.lead)
    except MeasureError as error:
        print(f"wakeup.py: {error}", file=sys.stderr)
        return 1
    print(f"wake_error_mv = {found.error * 1e3:.4f}")
    print(f"wake_exit_ns = {found.exit * 1e9:.3f}")
    print(f"release_ns = {(found.release - found.enable) * 1e9:.3f}")
    print(f"release_kick_mv = {found.kick * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
