import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model as bench  # noqa: E402
import records  # noqa: E402
from alap_model import Noise, output_noise  # noqa: E402
from records import RecordError  # noqa: E402
from settle import MeasureError  # noqa: E402
from test_model import typical  # noqa: E402


def noise(frequency, follower=5e-9, selector=1e-9, z_current=10e-12):
    return Noise(follower_v=follower, selector_v=selector, z_current_a=z_current, source_ohm=100.0,
                 temperature_c=27.0, frequency_hz=frequency)


# linearity

def test_linear_transfer_has_no_deviation():
    inputs, outputs = records.transfer_from_gains(records.LEVELS_V, [2.0] * 5)
    deviation, _, span = records.line_deviation(inputs, outputs)
    assert deviation == pytest.approx(0.0, abs=1e-12)
    assert span == pytest.approx(0.6, rel=1e-12)
    figures = records.linearity_figures(records.LEVELS_V, [1.99] * 5)
    assert figures["gain_error_pct"] == pytest.approx(0.5, rel=1e-9)
    assert figures["mid_deviation_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_quadratic_transfer_deviation(slope):
    # gain 2 + b (v - 1.0), so the transfer is quadratic and misses the chord by b L^2 / 8 at the middle
    gains = [2.0 + slope * (level - 1.0) for level in records.LEVELS_V]
    inputs, outputs = records.transfer_from_gains(records.LEVELS_V, gains)
    deviation, where, span = records.line_deviation(inputs, outputs)
    assert deviation == pytest.approx(-slope * 0.3**2 / 8, rel=1e-9)
    assert where == pytest.approx(1.15, abs=1e-9)
    assert span == pytest.approx(2.0 * 0.3 + slope * 0.3**2 / 2, rel=1e-9)
    figures = records.linearity_figures(records.LEVELS_V, gains)
    assert figures["deviation_mv"] == pytest.approx(-slope * 0.3**2 / 8 * 1e3, rel=1e-9)
    assert figures["mid_deviation_mv"] == pytest.approx(figures["deviation_mv"], rel=1e-9)
    assert figures["deviation_pct"] == pytest.approx(0.3**2 / 8 * 0.4 / span * 100, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(abs(slope) * 0.15 / 2 * 100, rel=1e-9)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3), (5e-3, -3e-3), (-3e-3, 5e-3)])
def test_deviation_picks_the_largest_of_either_sign(first, second):
    inputs = np.linspace(1.0, 1.3, 7)
    outputs = 2 * inputs - 0.75
    outputs[2] += first
    outputs[4] += second
    deviation, where, _ = records.line_deviation(inputs, outputs)
    larger = first if abs(first) > abs(second) else second
    assert deviation == pytest.approx(larger, rel=1e-9)
    assert where == pytest.approx(inputs[2] if larger == first else inputs[4])


@pytest.mark.parametrize("levels, gains", [
    ([1.0, 1.3], [2.0]),
    ([1.3, 1.0], [2.0, 2.0]),
    ([1.0, 1.3], [2.0, math.nan]),
    ([1.0], [2.0]),
])
def test_garbled_levels_fail(levels, gains):
    with pytest.raises(RecordError):
        records.transfer_from_gains(levels, gains)


# noise

def test_white_noise_integrates_over_its_band():
    frequency = np.logspace(5, 9, 41)
    assert records.integrated_noise(frequency, np.full(41, 10e-9)) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e5),
                                                                                      rel=1e-3)


def test_single_pole_noise_integrates_to_its_arctangent():
    frequency = np.logspace(5, 9, 41)
    corner = 100e6
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 10e-9 * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1e5 / corner)))
    assert records.integrated_noise(frequency, density) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(6, 9, 31), np.full(31, 1e-9)),
    (np.logspace(5, 8, 31), np.full(31, 1e-9)),
    (np.logspace(5, 9, 41), np.concatenate([np.full(40, 1e-9), [-1e-9]])),
    (np.logspace(5, 9, 41), np.full(40, 1e-9)),
    (np.logspace(9, 5, 41), np.full(41, 1e-9)),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(RecordError):
        records.integrated_noise(frequency, density)


def test_block_noise_between_points():
    noises = [noise(1e5, follower=20e-9, z_current=1e-12), noise(1e7, follower=2e-9, z_current=100e-12)]
    middle = records.noise_at(noises, 1e6)
    assert middle.follower_v == pytest.approx(math.sqrt(20e-9 * 2e-9), rel=1e-9)
    assert middle.z_current_a == pytest.approx(10e-12, rel=1e-9)
    assert middle.selector_v == pytest.approx(1e-9, rel=1e-9)
    assert middle.frequency_hz == 1e6
    with pytest.raises(RecordError, match="outside"):
        records.noise_at(noises, 2e7)
    with pytest.raises(RecordError, match="rising"):
        records.noise_at(noises[::-1], 1e6)


def test_model_spectrum_sums_the_model_terms():
    parameters = typical()
    noises = [noise(1e5), noise(1e9)]
    frequency = np.array([1e5, 1e7, 1e9])
    terms, total, referred = records.model_spectrum(parameters, noises, frequency)
    assert set(terms) == set(records.SOURCES)
    for k, where in enumerate(frequency):
        assert total[k] == pytest.approx(output_noise(parameters, noise(where)), rel=1e-9)
    assert referred[0] == pytest.approx(total[0] / 1.998, rel=2e-3)


def raw_text(names, rows, flags="real"):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# the kit's resistors name their noise parts with spaces
NAMES = ["frequency", "inoise_spectrum", "onoise_m.a", "onoise_m.a_id", "onoise_r.b", "onoise_r.b_body 1/f noise",
         "onoise_spectrum"]


def test_noise_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, [[1e5, 2e-9, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9],
                                     [1e6, 1e-9, 6e-9, 6e-9, 8e-9, 8e-9, 10e-9]]))
    frequency, points = bench.read_noise_raw(path)
    assert list(frequency) == [1e5, 1e6]
    sources, total, gain = points[1]
    assert sources == {"m.a": 6e-9, "r.b": 8e-9}
    assert total == 10e-9
    assert gain == pytest.approx(10.0)


@pytest.mark.parametrize("change", ["count", "number", "sum", "flags", "missing", "order"])
def test_garbled_raw_file_fails(tmp_path, change):
    rows = [[1e5, 2e-9, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9], [1e6, 1e-9, 6e-9, 6e-9, 8e-9, 8e-9, 10e-9]]
    if change == "sum":
        rows[1][-1] = 20e-9
    text = raw_text(NAMES, rows, flags="complex" if change == "flags" else "real")
    if change == "count":
        text = text.replace("No. Points: 2", "No. Points: 3")
    if change == "number":
        text = text.replace("8.000000000000000e-09", "8.0e-0x")
    if change == "order":
        text = text.replace(" 1\t1.0", " 3\t1.0")
    path = tmp_path / "noise.raw"
    if change != "missing":
        path.write_text(text)
    with pytest.raises(MeasureError):
        bench.read_noise_raw(path)


# worst corner

@pytest.mark.parametrize("values", [{"tt": 150.0, "ff_hot": 140.0, "ss_hot": None},
                                    {"ss_hot": None, "ff_hot": 140.0, "tt": 150.0}])
def test_worst_in_either_order(values):
    assert records.worst(values, min) == (140.0, "ff_hot")
    assert records.worst(values, max) == (150.0, "tt")


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        records.worst({"tt": None}, max)


# files and the document

def spectrum(values):
    return {"frequency_hz": np.array([1e5, 1e6, 1e7, 1e8]), "total": np.array(values)}


@pytest.mark.parametrize("model, expected", [
    ([1.0, 1.02, 2.0, 0.5], "2 times the circuit's at 10 MHz at most and 0.5 times at 100 MHz at least. It lies within "
                            "5% of the circuit's at every point below 10 MHz."),
    ([0.5, 1.0, 1.0, 2.0], "2 times the circuit's at 100 MHz at most and 0.5 times at 100 kHz at least. It lies more "
                           "than 5% from the circuit's at the lowest point."),
    ([1.0, 1.0, 1.04, 0.99], "within 5% of the circuit's at every point."),
])
def test_spectrum_comparison(model, expected):
    assert records.spectrum_comparison(spectrum(model), spectrum([1.0] * 4)).endswith(expected)


def test_columns_round_trip(tmp_path):
    path = tmp_path / "run.csv"
    records.write_columns(path, {"frequency_hz": [1e5, 1e6], "total": [1e-8, 2e-8]})
    found = records.read_columns(path, ["frequency_hz", "total"])
    assert list(found["total"]) == [1e-8, 2e-8]


@pytest.mark.parametrize("text", ["frequency_hz,total\n1e5,1e-8\n1e6,oops\n", "frequency_hz\n1e5\n",
                                  "frequency_hz,total\n", "frequency_hz,total\n1e5,1e-8\n1e6\n",
                                  "frequency_hz,total\n1e5,nan\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "run.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        records.read_columns(path, ["frequency_hz", "total"])
    with pytest.raises(RecordError, match="no such file"):
        records.read_columns(tmp_path / "none.csv", ["total"])


def test_section_is_rewritten():
    text = "# Model\n\n<!-- model-noise begin -->\nold\n<!-- model-noise end -->\n\nafter\n"
    found = records.write_section(text, "model-noise", ["new", "lines"])
    assert found == "# Model\n\n<!-- model-noise begin -->\nnew\nlines\n<!-- model-noise end -->\n\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", "<!-- model-noise end -->\n<!-- model-noise begin -->\n",
                                  "<!-- model-noise begin -->\n<!-- model-noise begin -->\n<!-- model-noise end -->\n"])
def test_section_without_its_markers_fails(text):
    with pytest.raises(RecordError):
        records.write_section(text, "model-noise", ["new"])


def window_run(out, corner, text):
    folder = out / "spec" / "window" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_window_lists_a_failed_corner(tmp_path):
    done = "".join(f"{name} = {value}\n" for name, value in [
        ("model_bw_mhz", 170), ("input_noise_nv", 10), ("output_noise_uv", 300), ("circuit_output_noise_uv", 250),
        ("settle_1pct_ns", 5),
        ("settle_01pct_ns", 9), ("circuit_bw_mhz", 175), ("bw_error_pct", 2.9)])
    window_run(tmp_path, "tt", done)
    window_run(tmp_path, "ss_hot", "model_bw_mhz = 130\nrecords.py: noise: ngspice failed on noise_sweep_1.15\n")
    lines, failed = records.window_table(tmp_path, ["tt", "ss_hot", "ff_hot"])
    assert lines[2].startswith("| tt | done | 170 | 175 |")
    assert lines[3].startswith("| ss_hot | failed | 130 | no figure |")
    assert lines[4].startswith("| ff_hot | failed | no figure |")
    assert lines[5].startswith("| worst | | 130 (ss_hot) | 175 (tt) | 2.9 (tt) | 10 (tt) |")
    assert ("ss_hot", "noise: ngspice failed on noise_sweep_1.15") in failed
    assert any(corner == "ff_hot" and "no run folder" in reason for corner, reason in failed)
    assert not any(corner == "tt" for corner, _ in failed)
