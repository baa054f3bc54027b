import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import wakeup  # noqa: E402

# a 0.1 ns grid holds every breakpoint below, so the piecewise-linear pad is exact between samples
TIME = np.round(np.arange(0, 1000.05e-9, 0.1e-9), 15)
ENABLE, RELEASE, TEST = 110.4e-9, 212.0e-9, 620.2e-9
SETTLED = 1.85


def logic(rise, fall=None):
    points = [(0, 0), (rise - 0.1e-9, 0), (rise + 0.1e-9, 1.2)]
    if fall is not None:
        points += [(fall - 0.1e-9, 1.2), (fall + 0.1e-9, 0)]
    points.append((1000e-9, points[-1][1]))
    return np.interp(TIME, *zip(*points))


def pad(*marks):
    """1.5 V until EN, 1.85 V from EN + 50 ns, plus each mark (time, mV), a triangle of 2 ns rise and 10 ns fall."""
    value = np.interp(TIME, [0, ENABLE, ENABLE + 50e-9, TEST + 10e-9, TEST + 30e-9, 1000e-9],
                      # test mode moves the pad on purpose, after TEST rises
                      [1.5, 1.5, SETTLED, SETTLED, 1.56, 1.56])
    for start, millivolts in marks:
        value += np.interp(TIME, [start, start + 2e-9, start + 12e-9], [0, millivolts / 1e3, 0], left=0, right=0)
    return value


def write(path, pad_value, en=None, test=None, wake=None, columns=None):
    vectors = [pad_value, logic(ENABLE) if en is None else en, logic(TEST) if test is None else test,
               logic(ENABLE + 1e-9, RELEASE) if wake is None else wake]
    table = np.column_stack([part for vector in vectors for part in (TIME, vector)][:columns])
    with open(path, "w") as handle:
        for row in table:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + " \n")
    return path


def run(path, *args):
    command = [sys.executable, str(BENCHES / "wakeup.py"), str(path), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition("=")
        found[key.strip()] = float(value)
    return found


def exit_after(start, millivolts, band=15):
    # the triangle's 10 ns fall back through the band edge
    return start + 2e-9 + 10e-9 * (1 - band / abs(millivolts)) - ENABLE


@pytest.mark.parametrize("first, second", [(-43, 20), (20, -43)], ids=["dip_first", "overshoot_first"])
def test_release_kick_is_the_larger_move(tmp_path, first, second):
    path = write(tmp_path / "wake.txt", pad((RELEASE, first), (RELEASE + 14e-9, second)))
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["release_kick_mv"] == pytest.approx(43, abs=1e-3)
    assert found["release_ns"] == pytest.approx((RELEASE - ENABLE) * 1e9, abs=1e-3)
    assert found["wake_exit_ns"] == pytest.approx(exit_after(RELEASE + 14e-9, second) * 1e9, abs=1e-3)
    assert found["wake_error_mv"] == pytest.approx(0, abs=1e-6)


def test_kick_counts_from_before_the_release(tmp_path):
    # the pad starts to move before the wake line is halfway down, and that move belongs to the kick
    path = write(tmp_path / "wake.txt", pad((RELEASE - 2e-9, 7), (RELEASE + 12e-9, -43)))
    found = figures(run(path))
    assert found["release_kick_mv"] == pytest.approx(43, abs=1e-3)
    assert found["wake_exit_ns"] == pytest.approx(exit_after(RELEASE + 12e-9, -43) * 1e9, abs=1e-3)


@pytest.mark.parametrize("first, second", [(7, -9), (-9, 7)], ids=["bump_first", "dip_first"])
def test_wake_error_is_the_largest_distance_in_the_window(tmp_path, first, second):
    path = write(tmp_path / "wake.txt", pad((RELEASE, -30), (400e-9, first), (500e-9, second)))
    found = figures(run(path))
    assert found["wake_error_mv"] == pytest.approx(9, abs=1e-3)
    assert found["wake_exit_ns"] == pytest.approx(exit_after(RELEASE, -30) * 1e9, abs=1e-3)
    assert found["release_kick_mv"] == pytest.approx(30, abs=1e-3)


def test_late_excursion_moves_the_exit(tmp_path):
    path = write(tmp_path / "wake.txt", pad((RELEASE, -30), (450e-9, 20)))
    found = figures(run(path))
    assert found["wake_error_mv"] == pytest.approx(20, abs=1e-3)
    assert found["wake_exit_ns"] == pytest.approx(exit_after(450e-9, 20) * 1e9, abs=1e-3)


def test_settled_value_is_taken_before_test(tmp_path):
    # a pad settled 4 mV off its final window's value, plus the tap level after TEST
    value = pad()
    value[(TIME > 580e-9) & (TIME <= TEST)] += 4e-3
    found = figures(run(write(tmp_path / "wake.txt", value)))
    assert found["wake_error_mv"] == pytest.approx(4, abs=0.01)


def test_function_returns_volts_and_seconds():
    signals = {"pad": pad((RELEASE, -43)), "en": logic(ENABLE), "test": logic(TEST),
               "wake": logic(ENABLE + 1e-9, RELEASE)}
    found = wakeup.wakeup(TIME, signals)
    assert found.enable == pytest.approx(ENABLE, abs=1e-13)
    assert found.release == pytest.approx(RELEASE, abs=1e-13)
    assert found.test == pytest.approx(TEST, abs=1e-13)
    assert found.settled == pytest.approx(SETTLED, abs=1e-9)
    assert found.kick == pytest.approx(0.043, abs=1e-6)


def test_bad_runs_fail(tmp_path):
    good = pad((RELEASE, -43))
    cases = {
        "missing.txt": None,
        "two_vectors.txt": write(tmp_path / "two_vectors.txt", good, columns=4),
        "no_en.txt": write(tmp_path / "no_en.txt", good, en=np.zeros_like(TIME)),
        "no_release.txt": write(tmp_path / "no_release.txt", good, wake=logic(ENABLE + 1e-9)),
        "no_test.txt": write(tmp_path / "no_test.txt", good, test=np.zeros_like(TIME)),
        "early_test.txt": write(tmp_path / "early_test.txt", good, test=logic(340e-9)),
        "early_release.txt": write(tmp_path / "early_release.txt", good, wake=logic(ENABLE + 1e-9, ENABLE + 3e-9)),
        "drifting.txt": write(tmp_path / "drifting.txt", good + np.interp(TIME, [580e-9, TEST], [0, 0.06])),
    }
    text = write(tmp_path / "text.txt", good).read_text().splitlines()
    text[100] = text[100].replace("e-", "e_", 1)
    (tmp_path / "text.txt").write_text("\n".join(text) + "\n")
    (tmp_path / "empty.txt").write_text("")
    shifted = np.loadtxt(write(tmp_path / "shifted.txt", good))
    shifted[:, 4] += 1e-12
    np.savetxt(tmp_path / "shifted.txt", shifted)
    for name in [*cases, "text.txt", "empty.txt", "shifted.txt"]:
        result = run(tmp_path / name)
        assert result.returncode == 1, name
        assert "wake_error_mv" not in result.stdout, name
        assert result.stderr.strip(), name
