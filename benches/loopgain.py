#!/usr/bin/env python3
import argparse
import sys
from collections import namedtuple

import numpy as np

from settle import MeasureError, read_wrdata

PROBE = """\
The probe sits at the loop break. AFTER is the node driven by the loop, where the
signal arrives after one turn, and BEFORE is the node that feeds the loop input.

  Vinj   AFTER probe_mid dc 0 ac {vac}
  Iinj   0 probe_mid dc 0 ac {iac}
  Vsense probe_mid BEFORE dc 0

voltage run (vac=1, iac=0):  wrdata VOLTAGE_FILE v(AFTER) v(BEFORE)
current run (vac=0, iac=1):  wrdata CURRENT_FILE i(Vinj) i(Vsense)

Both currents are counted from AFTER toward BEFORE, as ngspice gives them for this
orientation. Tv = -v(AFTER)/v(BEFORE), Ti = -i(Vinj)/i(Vsense), and the loop gain is
T = (Tv*Ti - 1)/(Tv + Ti + 2). Each file holds exactly two complex vectors in that
order, as wrdata writes them (frequency, real, imaginary for each vector), over one
sweep shared by both runs.
"""

Crossing = namedtuple("Crossing", "frequency phase_margin")


def read_run(path):
    data, names = read_wrdata(path, 6)
    if names is not None and names[0].lower() != "frequency":
        raise MeasureError(f"{path}: scale is {names[0]!r}, not frequency")
    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 3]):
        raise MeasureError(f"{path}: the two vectors have different frequencies")
    if len(frequency) < 2:
        raise MeasureError(f"{path}: only {len(frequency)} points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def tian_loop_gain(v_after, v_before, i_after, i_before):
    v_after, v_before, i_after, i_before = (np.asarray(x, dtype=complex)
                                            for x in (v_after, v_before, i_after, i_before))
    if np.any(v_before == 0) or np.any(i_before == 0):
        raise MeasureError("v(BEFORE) or i(Vsense) is zero, so the probe is not in the loop")
    voltage_ratio = -v_after / v_before
    current_ratio = -i_after / i_before
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return (voltage_ratio * current_ratio - 1) / denominator


def unity_crossings(frequency, loop_gain):
    """Every crossing of |T| = 1, with the phase unwrapped from the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # a sign slip in the probe shows up as a low-frequency phase near 180 or +90 degrees
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.4g} Hz; the sweep must start where the loop "
                           "gain is large, and a reversed probe also gives this")
    if not -135 < phase[0] < 45:
        raise MeasureError(f"T has a phase of {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not that of a positive "
                           "gain; check the probe orientation or start the sweep lower")

    level = np.log(magnitude)
    above = level > 0
    crossings = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = level[k] / (level[k] - level[k + 1])
        log_frequency = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append(Crossing(float(np.exp(log_frequency)), float(180 + phase_at)))
    if not crossings:
        raise MeasureError(f"|T| does not cross 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    return crossings


def worst_crossing(crossings):
    return min(crossings, key=lambda crossing: crossing.phase_margin)


def measure(voltage_file, current_file):
    frequency, v_after, v_before = read_run(voltage_file)
    current_frequency, i_after, i_before = read_run(current_file)
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError(f"{voltage_file} and {current_file} do not share one frequency sweep")
    return unity_crossings(frequency, tian_loop_gain(v_after, v_before, i_after, i_before))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Loop gain from the two AC runs of a Tian probe. It prints the unity-gain "
        "frequency (ugf_mhz) and the phase margin (pm_deg = 180 + phase of T at |T| = 1) of a "
        "negative-feedback loop whose T is a large positive gain at the start of the sweep. "
        "It exits 1 on a missing or garbled input or when |T| never crosses 1. When |T| crosses "
        "1 more than once, it lists every crossing, prints the one with the smallest margin "
        "and exits 3.",
        epilog=PROBE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("voltage_file", help="wrdata file of the voltage run: v(AFTER) v(BEFORE)")
    parser.add_argument("current_file", help="wrdata file of the current run: i(Vinj) i(Vsense)")
    args = parser.parse_args(argv)

    try:
        crossings = measure(args.voltage_file, args.current_file)
    except MeasureError as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        return 1

    worst = worst_crossing(crossings)
    if len(crossings) > 1:
        print(f"loopgain.py: |T| crosses 1 {len(crossings)} times:", file=sys.stderr)
        for crossing in crossings:
            print(f"  {crossing.frequency / 1e6:.4f} MHz, margin {crossing.phase_margin:.2f} deg", file=sys.stderr)
        print("loopgain.py: the smallest margin is reported, since the loop is only as stable as "
              "its worst crossing", file=sys.stderr)
    print(f"ugf_mhz = {worst.frequency / 1e6:.4f}")
    print(f"pm_deg = {worst.phase_margin:.2f}")
    return 3 if len(crossings) > 1 else 0


if __name__ == "__main__":
    sys.exit(main())
