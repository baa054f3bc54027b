import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import ringdown  # noqa: E402
from settle import MeasureError  # noqa: E402

# 1 ps grid over 60 ns, so every peak of a 1 GHz sine is a sample
TIME = np.round(np.arange(0, 60.0005e-9, 1e-12), 15)
FINAL = 1.6


def windowed_sine(amplitudes_mv):
    """FINAL plus a 1 GHz sine whose amplitude is constant within each 15 ns window."""
    window = np.minimum((TIME / 15e-9).astype(int), len(amplitudes_mv) - 1)
    return FINAL + np.asarray(amplitudes_mv)[window] / 1e3 * np.sin(2 * np.pi * 1e9 * TIME)


def second_order(zeta, frequency=100e6, step=10e-3, t0=5e-9):
    """Step response of a second-order loop with damping zeta, which grows for zeta < 0."""
    omega = 2 * np.pi * frequency
    t = np.clip(TIME - t0, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return FINAL + step * response


def write(path, value):
    with open(path, "w") as handle:
        for row in np.column_stack([TIME, value]):
            handle.write(" " + " ".join(f"{x: .12e}" for x in row) + " \n")
    return path


def run(path, *args):
    command = [sys.executable, str(BENCHES / "ringdown.py"), str(path), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_window_peaks_and_final():
    found = ringdown.ringdown(TIME, windowed_sine([4, 3, 2, 0.1]), 0.0)
    assert found.final == pytest.approx(FINAL, abs=1e-9)
    assert found.peaks == pytest.approx([4e-3, 3e-3, 2e-3, 0.1e-3], abs=1e-9)
    assert found.residue == pytest.approx(0.1e-3, abs=1e-9)


@pytest.mark.parametrize("amplitudes, expected", [
    ([4, 3, 2, 0.1], True),
    ([4, 0.1, 0.15, 0.1], True),
    ([1, 1, 1, 1], False),
    ([1, 2, 3, 4], False),
    ([4, 3, 2, 1], False),
    ([4, 2, 3, 0.1], False),
], ids=["decaying", "settled_early", "sustained", "growing", "still_ringing", "envelope_rises"])
def test_decays(amplitudes, expected):
    assert ringdown.decays(ringdown.ringdown(TIME, windowed_sine(amplitudes), 0.0), 0.2e-3) is expected


def test_damped_loop_passes(tmp_path):
    result = run(write(tmp_path / "kick.txt", second_order(0.3)), "--t0", 5e-9, "--band", 0.2e-3)
    assert result.returncode == 0, result.stderr
    # the last window starts 41.25 ns after the step, where the envelope is 10 mV exp(-zeta omega t) / sqrt(1 - zeta^2)
    envelope = 10 * math.exp(-0.3 * 2 * math.pi * 100e6 * 41.25e-9) / math.sqrt(1 - 0.3 ** 2)
    assert 0.5 * envelope < float(result.stdout.split("=")[1]) <= envelope


@pytest.mark.parametrize("zeta", [0.0, -0.02], ids=["sustained", "growing"])
def test_undamped_loop_fails(tmp_path, zeta):
    result = run(write(tmp_path / "kick.txt", second_order(zeta)), "--t0", 5e-9, "--band", 0.2e-3)
    assert result.returncode == 2
    assert "does not decay" in result.stderr
    residue = float(result.stdout.split("=")[1])
    # the ringing is at least the 10 mV step around its mean in the last window
    assert residue > 9


def test_lightly_damped_loop_fails(tmp_path):
    # zeta 0.01 leaves 10 mV exp(-2 pi 0.01 100 MHz 41.25 ns), 7.7 mV, in the last window
    result = run(write(tmp_path / "kick.txt", second_order(0.01)), "--t0", 5e-9, "--band", 0.2e-3)
    assert result.returncode == 2
    assert 7 < float(result.stdout.split("=")[1]) < 8


def test_bad_files_fail(tmp_path):
    good = write(tmp_path / "good.txt", second_order(0.3))
    lines = good.read_text().splitlines()
    (tmp_path / "text.txt").write_text("\n".join(lines[:50] + [" 5.0e-11 volts"] + lines[51:]) + "\n")
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "three.txt").write_text("\n".join(line + " 1.0" for line in lines) + "\n")
    for name in ("missing.txt", "text.txt", "empty.txt", "three.txt"):
        result = run(tmp_path / name, "--t0", 5e-9, "--band", 0.2e-3)
        assert result.returncode == 1, name
        assert "residue_mv" not in result.stdout, name
        assert result.stderr.strip(), name


def test_kick_outside_the_run_fails():
    with pytest.raises(MeasureError):
        ringdown.ringdown(TIME, second_order(0.3), 70e-9)
