#!/usr/bin/env python3
import argparse
import sys
from collections import namedtuple

import numpy as np

from settle import MeasureError, final_value, read_waveform, value_at

Ringdown = namedtuple("Ringdown", "final peaks residue")


def window_peaks(time, value, centre, edges):
    """Largest distance from centre within each window between successive edges."""
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        samples = np.concatenate(([value_at(time, value, start), value_at(time, value, stop)], value[inside]))
        peaks.append(float(np.max(np.abs(samples - centre))))
    return peaks


def ringdown(time, value, t_kick, windows=4):
    """The response after a kick at t_kick, cut into equal windows up to the end of the run.

    final is the mean over the last window, peaks the largest distance from it in
    each window, and residue the largest distance in the last one.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if windows < 2:
        raise MeasureError("at least two windows are needed")
    if not time[0] <= t_kick < time[-1]:
        raise MeasureError(f"the kick at {t_kick:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    edges = t_kick + (time[-1] - t_kick) * np.arange(windows + 1) / windows
    if np.count_nonzero(time > edges[-2]) < 3:
        raise MeasureError("too few samples in the last window")
    final = final_value(time, value, edges[-2], edges[-1])
    peaks = window_peaks(time, value, final, edges)
    return Ringdown(final, peaks, peaks[-1])


def decays(found, band):
    """True when the peaks fall from window to window until they are within band, and the last one is."""
    falling = all(later < earlier or later <= band for earlier, later in zip(found.peaks, found.peaks[1:]))
    return falling and found.residue <= band


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Decides from an ngspice wrdata file (two columns, time and value, as 'wrdata FILE v(out)' "
        "writes them) whether a closed loop rings down after a small kick at --t0. The time from the kick "
        "to the end of the run is cut into --windows equal windows. The final value is the mean over the "
        "last window, and each window's peak is its largest distance from that value. The loop decays when "
        "every peak is below the one before or within --band, and the last peak is within --band. It "
        "prints residue_mv, the last peak, and exits 0 when the loop decays, 2 when it rings on or grows, "
        "and 1 on a missing or garbled file.")
    parser.add_argument("file", help="wrdata file of the response")
    parser.add_argument("--t0", type=float, required=True, metavar="SECONDS", help="time of the kick")
    parser.add_argument("--band", type=float, required=True, metavar="VOLTS", help="band of the settled response")
    parser.add_argument("--windows", type=int, default=4, help="number of windows (default 4)")
    args = parser.parse_args(argv)
    try:
        if args.band <= 0:
            raise MeasureError("--band must be positive")
        found = ringdown(*read_waveform(args.file), args.t0, args.windows)
    except MeasureError as error:
        print(f"ringdown.py: {error}", file=sys.stderr)
        return 1
    print(f"residue_mv = {found.residue * 1e3:.6f}")
    if not decays(found, args.band):
        peaks = ", ".join(f"{peak * 1e3:.4g}" for peak in found.peaks)
        print(f"ringdown.py: the response does not decay; window peaks {peaks} mV against a band of "
              f"{args.band * 1e3:g} mV", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
