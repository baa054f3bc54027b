import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import loopgain  # noqa: E402
import settle  # noqa: E402

TAU = 1e-9


def write_wrdata(path, columns, names=None):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        if names:
            handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return path


def write_waveform(path, time, value, names=None):
    return write_wrdata(path, [time, value], names)


def write_complex_pair(path, frequency, first, second):
    return write_wrdata(path, [frequency, first.real, first.imag, frequency, second.real, second.imag])


def run(script, *args):
    command = [sys.executable, str(BENCHES / script), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figure(result, name):
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} missing from {result.stdout!r}")


# settling

def first_order(time, t0, start, end, tau=TAU):
    value = np.full_like(time, start)
    after = time > t0
    value[after] = end + (start - end) * np.exp(-(time[after] - t0) / tau)
    return value


def uneven_time(stop):
    # ngspice steps are uneven, so mix fine and coarse spacing
    steps = np.tile([5e-12, 13e-12, 29e-12, 7e-12], int(stop / 54e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


@pytest.mark.parametrize("start, end", [(0.0, 1.0), (1.3, 1.0)])
def test_first_order_step(tmp_path, start, end):
    time = uneven_time(60e-9)
    path = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, start, end))
    result = run("settle.py", path, "--t0", 10e-9, "--final-window", 10e-9)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_ns") == pytest.approx(math.log(100), abs=0.005)
    assert figure(result, "settle_fine_ns") == pytest.approx(math.log(1000), abs=0.005)
    assert figure(result, "settle_rise_ns" if end > start else "settle_fall_ns") == figure(result, "settle_ns")


def test_band_option(tmp_path):
    time = uneven_time(60e-9)
    path = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, 0.0, 1.0))
    result = run("settle.py", path, "--t0", 10e-9, "--final-window", 10e-9, "--band", 2)
    assert figure(result, "settle_ns") == pytest.approx(math.log(50), abs=0.005)


def test_t0_from_input_midpoint(tmp_path):
    time = uneven_time(60e-9)
    stimulus = np.interp(time, [0, 9.75e-9, 10.25e-9, 60e-9], [1.0, 1.0, 1.3, 1.3])
    source = write_waveform(tmp_path / "in.txt", time, stimulus)
    output = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, 1.25, 1.85), ["time", "v(out)"])
    result = run("settle.py", output, "--input", source, "--final-window", 10e-9)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_ns") == pytest.approx(math.log(100), abs=0.005)


def up_and_down(time, first, second, low, high, rise_tau, fall_tau):
    """First-order steps at the times first and second, leaving low for high and back (or the reverse)."""
    value = first_order(time, first, low, high, rise_tau if high > low else fall_tau)
    later = time > second
    settled = high + (low - high) * math.exp(-(second - first) / (rise_tau if high > low else fall_tau))
    back_tau = fall_tau if high > low else rise_tau
    value[later] = low + (settled - low) * np.exp(-(time[later] - second) / back_tau)
    return value


@pytest.mark.parametrize("low, high", [(1.25, 1.85), (1.85, 1.25)], ids=["up_first", "down_first"])
@pytest.mark.parametrize("rise_tau, fall_tau", [(1e-9, 2e-9), (2e-9, 1e-9)], ids=["fall_slower", "rise_slower"])
def test_both_edges_and_the_slower(tmp_path, low, high, rise_tau, fall_tau):
    time = uneven_time(130e-9)
    stimulus = np.interp(time, [0, 9.75e-9, 10.25e-9, 69.75e-9, 70.25e-9, 130e-9],
                         [1.0, 1.0, 1.3, 1.3, 1.0, 1.0] if high > low else [1.3, 1.3, 1.0, 1.0, 1.3, 1.3])
    source = write_waveform(tmp_path / "in.txt", time, stimulus)
    output = write_waveform(tmp_path / "out.txt", time, up_and_down(time, 10e-9, 70e-9, low, high, rise_tau, fall_tau))
    result = run("settle.py", output, "--input", source, "--final-window", 15e-9)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_rise_ns") == pytest.approx(rise_tau * 1e9 * math.log(100), abs=0.005)
    assert figure(result, "settle_fall_ns") == pytest.approx(fall_tau * 1e9 * math.log(100), abs=0.005)
    assert figure(result, "settle_ns") == pytest.approx(2 * math.log(100), abs=0.005)
    assert figure(result, "settle_fine_rise_ns") == pytest.approx(rise_tau * 1e9 * math.log(1000), abs=0.005)
    assert figure(result, "settle_fine_fall_ns") == pytest.approx(fall_tau * 1e9 * math.log(1000), abs=0.005)
    assert figure(result, "settle_fine_ns") == pytest.approx(2 * math.log(1000), abs=0.005)


def test_edges_from_t0_list(tmp_path):
    time = uneven_time(130e-9)
    output = write_waveform(tmp_path / "out.txt", time, up_and_down(time, 10e-9, 70e-9, 0.0, 1.0, 1e-9, 3e-9))
    result = run("settle.py", output, "--t0", 70e-9, 10e-9, "--final-window", 15e-9)
    assert result.returncode == 0, result.stderr
    assert figure(result, "settle_ns") == pytest.approx(3 * math.log(100), abs=0.005)
    assert figure(result, "settle_rise_ns") == pytest.approx(math.log(100), abs=0.005)


def test_input_edges_are_midpoint_crossings():
    time = np.linspace(0, 130e-9, 13001)
    stimulus = np.interp(time, [0, 10e-9, 10.5e-9, 70e-9, 70.5e-9, 130e-9], [1.0, 1.0, 1.3, 1.3, 1.0, 1.0])
    edges = settle.input_edges(time, stimulus)
    assert [start for start, _ in edges] == pytest.approx([10.25e-9, 70.25e-9], abs=1e-13)
    assert [departure for _, departure in edges] == pytest.approx([10.005e-9, 70.005e-9], abs=1e-13)


def test_two_edges_of_one_direction_fail(tmp_path):
    time = uneven_time(130e-9)
    value = first_order(time, 10e-9, 0.0, 1.0) + first_order(time, 70e-9, 0.0, 1.0)
    output = write_waveform(tmp_path / "out.txt", time, value)
    result = run("settle.py", output, "--t0", 10e-9, 70e-9, "--final-window", 15e-9)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
    assert "two edges rise" in result.stderr


def test_fine_band_unsettled_fails(tmp_path):
    # the 1% band is reached at 4.6 tau and the 0.1% band at 6.9 tau, after the final window starts
    time = uneven_time(60e-9)
    path = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, 0.0, 1.0, tau=6e-9))
    result = run("settle.py", path, "--t0", 10e-9, "--final-window", 14e-9)
    assert result.returncode != 0
    assert "0.1% band" in result.stderr
    assert "settle_ns" not in result.stdout


def test_ringing_uses_last_exit():
    decay, period = 2e-9, 1e-9

    def ringing(t):
        return 1 - np.exp(-t / decay) * np.cos(2 * np.pi * t / period)

    dense = np.linspace(0, 30e-9, 3_000_001)
    expected = dense[np.nonzero(np.abs(ringing(dense) - 1) > 0.01)[0][-1]]
    first_entry = dense[np.nonzero(np.abs(ringing(dense) - 1) <= 0.01)[0][0]]
    assert expected - first_entry > 1e-9

    time = uneven_time(60e-9)
    measured = settle.settling_time(time, ringing(time), 0.0, 50e-9)
    assert measured == pytest.approx(expected, abs=5e-12)


def test_function_returns_seconds():
    time = uneven_time(60e-9)
    value = first_order(time, 10e-9, 0.0, 1.0)
    assert settle.settling_time(time, value, 10e-9, 50e-9) == pytest.approx(TAU * math.log(100), rel=1e-3)


def bad_waveform_cases(tmp_path):
    time = uneven_time(60e-9)
    good = first_order(time, 10e-9, 0.0, 1.0)
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "text.txt").write_text(" 0.0 0.0\n 1e-9 volts\n 2e-9 1.0\n")
    write_wrdata(tmp_path / "two_vectors.txt", [time, good, time, good])
    write_wrdata(tmp_path / "three_columns.txt", [time, good, good])
    write_waveform(tmp_path / "sweep.txt", time, good, ["v-sweep", "v(out)"])
    write_waveform(tmp_path / "backwards.txt", time[::-1], good)
    (tmp_path / "two_runs.txt").write_text(" 0.0 0.0\n 1e-9 1.0\n\n 0.0 0.0\n 1e-9 1.0\n")
    (tmp_path / "nan.txt").write_text(" 0.0 0.0\n 1e-9 nan\n 2e-9 1.0\n")
    return ["missing.txt", "empty.txt", "text.txt", "two_vectors.txt", "three_columns.txt",
            "sweep.txt", "backwards.txt", "two_runs.txt", "nan.txt"]


def test_bad_waveforms_fail(tmp_path):
    for name in bad_waveform_cases(tmp_path):
        result = run("settle.py", tmp_path / name, "--t0", 10e-9, "--final-window", 10e-9)
        assert result.returncode != 0, name
        assert "settle_ns" not in result.stdout, name
        assert result.stderr.strip(), name


def test_bad_input_file_fails(tmp_path):
    time = uneven_time(60e-9)
    output = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, 0.0, 1.0))
    flat = write_waveform(tmp_path / "flat.txt", time, np.ones_like(time))
    stimulus = np.interp(time, [0, 9.75e-9, 10.25e-9, 60e-9], [1.0, 1.0, 1.3, 1.3])
    garbled = write_waveform(tmp_path / "garbled.txt", time, stimulus)
    garbled.write_text(garbled.read_text().replace("e-09", "e-O9", 1))
    for source in (tmp_path / "missing.txt", flat, garbled):
        result = run("settle.py", output, "--input", source, "--final-window", 10e-9)
        assert result.returncode != 0, source
        assert "settle_ns" not in result.stdout
        assert result.stderr.strip()


def test_short_run_fails(tmp_path):
    time = uneven_time(30e-9)
    path = write_waveform(tmp_path / "out.txt", time, first_order(time, 10e-9, 0.0, 1.0))
    result = run("settle.py", path, "--t0", 10e-9, "--final-window", 25e-9)
    assert result.returncode != 0
    assert "too short" in result.stderr


@pytest.mark.parametrize("shape", ["slow", "oscillating"])
def test_unsettled_signal_fails(tmp_path, shape):
    time = uneven_time(100e-9)
    if shape == "slow":
        value = first_order(time, 10e-9, 0.0, 1.0, tau=40e-9)
    else:
        value = 1 - (time > 10e-9) * (1 - 0.05 * np.sin(2 * np.pi * time / 5e-9))
    path = write_waveform(tmp_path / "out.txt", time, value)
    result = run("settle.py", path, "--t0", 10e-9, "--final-window", 20e-9)
    assert result.returncode != 0
    assert "final window" in result.stderr


# loop gain

def tian_runs(loop_gain, frequency):
    """Both probe runs of a bilateral two-port whose Tian loop gain is exactly loop_gain."""
    s = 2j * np.pi * frequency
    y11 = 1 / 10e3 + s * 1e-12
    y22 = 1 / 20e3 + s * 0.3e-12
    y21 = -1 / 50e3 + 0 * s
    y12 = loop_gain * (y11 + y22 + 2 * y21) + y21
    total = y11 + y12 + y21 + y22

    v_before = -(y11 + y21) / total
    v_after = v_before + 1
    node = 1 / total
    i_after = -(y11 + y12) * node
    i_before = (y21 + y22) * node
    return v_after, v_before, i_after, i_before


def write_runs(tmp_path, frequency, loop_gain, swap=False):
    v_after, v_before, i_after, i_before = tian_runs(loop_gain, frequency)
    if swap:
        v_after, v_before, i_after, i_before = v_before, v_after, i_before, i_after
    voltage = write_complex_pair(tmp_path / "voltage.txt", frequency, v_after, v_before)
    current = write_complex_pair(tmp_path / "current.txt", frequency, i_after, i_before)
    return voltage, current


def two_pole_loop(frequency, crossing=100e6, second_pole=200e6):
    # T = A / ((s/w1) (1 + s/w2)), scaled so that |T| = 1 at the crossing
    s = 2j * np.pi * frequency
    w2 = 2 * np.pi * second_pole
    gain = 2 * np.pi * crossing * math.hypot(1, crossing / second_pole)
    return gain / (s * (1 + s / w2))


SWEEP = np.logspace(3, 10, 351)


def test_two_pole_margin(tmp_path):
    loop_gain = two_pole_loop(SWEEP)
    voltage, current = write_runs(tmp_path, SWEEP, loop_gain)
    result = run("loopgain.py", voltage, current)
    assert result.returncode == 0, result.stderr
    assert figure(result, "ugf_mhz") == pytest.approx(100, rel=2e-3)
    assert figure(result, "pm_deg") == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.1)


def test_probe_loading_matters():
    loop_gain = two_pole_loop(SWEEP)
    v_after, v_before, i_after, i_before = tian_runs(loop_gain, SWEEP)
    combined = loopgain.unity_crossings(SWEEP, loopgain.tian_loop_gain(v_after, v_before, i_after, i_before))
    voltage_only = loopgain.unity_crossings(SWEEP, -v_after / v_before)
    assert combined[0].phase_margin == pytest.approx(63.43, abs=0.1)
    assert abs(voltage_only[0].phase_margin - combined[0].phase_margin) > 1


def shaped_loop(frequency, magnitude_db, phase_deg):
    decade = np.log10(frequency)
    magnitude = 10 ** (np.interp(decade, *zip(*magnitude_db)) / 20)
    return magnitude * np.exp(1j * np.radians(np.interp(decade, *zip(*phase_deg))))


def exact_crossings(magnitude_db, phase_deg):
    crossings = []
    for (x1, y1), (x2, y2) in zip(magnitude_db, magnitude_db[1:]):
        if (y1 > 0) != (y2 > 0):
            decade = x1 + y1 / (y1 - y2) * (x2 - x1)
            crossings.append((10 ** decade, 180 + np.interp(decade, *zip(*phase_deg))))
    return crossings


# breakpoints lie on the sweep's grid, so interpolation between samples is exact
DIP = [(3, 40), (7, -10), (7.5, 10), (10, 10)]
DIP_AND_FALL = [(3, 40), (7, -10), (7.5, 10), (8.5, 10), (9, -20), (10, -20)]


@pytest.mark.parametrize("magnitude_db, phase_deg", [
    (DIP, [(3, -90), (7, -150), (7.5, -110), (10, -110)]),
    (DIP, [(3, -90), (7, -110), (7.5, -150), (10, -150)]),
    (DIP_AND_FALL, [(3, -90), (7, -120), (7.5, -160), (8.5, -120), (9, -130), (10, -130)]),
], ids=["worst_first", "worst_last", "worst_middle"])
def test_several_crossings_report_the_worst(tmp_path, magnitude_db, phase_deg):
    loop_gain = shaped_loop(SWEEP, magnitude_db, phase_deg)
    expected = exact_crossings(magnitude_db, phase_deg)
    worst_frequency, worst_margin = min(expected, key=lambda crossing: crossing[1])
    assert len({round(margin, 3) for _, margin in expected}) == len(expected)

    voltage, current = write_runs(tmp_path, SWEEP, loop_gain)
    result = run("loopgain.py", voltage, current)
    assert result.returncode == 3
    assert figure(result, "pm_deg") == pytest.approx(worst_margin, abs=1e-3)
    assert figure(result, "ugf_mhz") == pytest.approx(worst_frequency / 1e6, rel=1e-4)
    assert f"crosses 1 {len(expected)} times" in result.stderr

    crossings = loopgain.measure(voltage, current)
    assert [c.phase_margin for c in crossings] == pytest.approx([m for _, m in expected], abs=1e-3)


def test_no_crossing_fails(tmp_path):
    sweep = np.logspace(3, 7, 201)
    voltage, current = write_runs(tmp_path, sweep, two_pole_loop(sweep))
    result = run("loopgain.py", voltage, current)
    assert result.returncode == 1
    assert "does not cross 1" in result.stderr


def test_reversed_probe_fails(tmp_path):
    voltage, current = write_runs(tmp_path, SWEEP, two_pole_loop(SWEEP), swap=True)
    result = run("loopgain.py", voltage, current)
    assert result.returncode == 1
    assert "pm_deg" not in result.stdout


def test_inverted_loop_fails():
    with pytest.raises(settle.MeasureError, match="phase"):
        loopgain.unity_crossings(SWEEP, -two_pole_loop(SWEEP))


def test_bad_loop_inputs_fail(tmp_path):
    voltage, current = write_runs(tmp_path, SWEEP, two_pole_loop(SWEEP))
    (tmp_path / "other").mkdir()
    _, other_sweep = write_runs(tmp_path / "other", SWEEP * 1.01, two_pole_loop(SWEEP))
    (tmp_path / "text.txt").write_text(voltage.read_text().replace("e+03", "e+O3", 1))
    write_wrdata(tmp_path / "real.txt", [SWEEP, SWEEP, SWEEP, SWEEP])
    (tmp_path / "empty.txt").write_text("")
    cases = [
        (tmp_path / "missing.txt", current),
        (voltage, tmp_path / "empty.txt"),
        (tmp_path / "text.txt", current),
        (tmp_path / "real.txt", current),
        (voltage, other_sweep),
    ]
    for voltage_file, current_file in cases:
        result = run("loopgain.py", voltage_file, current_file)
        assert result.returncode == 1, (voltage_file, current_file)
        assert "pm_deg" not in result.stdout
        assert result.stderr.strip()
