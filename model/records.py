#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from alap_model import ModelError, closed_loop, dc_gain, edge_settling, input_noise, model_bandwidth_hz  # noqa: E402
from alap_model import output_noise_terms  # noqa: E402
from levels import NetlistError, signoff_environment  # noqa: E402
from run_table import RunError, read_log, run_log  # noqa: E402
from settle import MeasureError  # noqa: E402
from slew import run_slew  # noqa: E402

SOURCES = ("source", "selector", "follower", "z_current", "rf", "rg")
NOISE_START = 1e5
NOISE_STOP = 1e9
SHARE_HZ = (1e5, 1e6, 1e7, 1e8, 1e9)
DENSE_PER_DECADE = 40
LEVELS_V = (1.0, 1.075, 1.15, 1.225, 1.3)
PREFIX = "records.py:"


class RecordError(Exception):
    pass


FAILURES = (RecordError, MeasureError, NetlistError, ModelError)


# noise

def noise_at(noises, frequency):
    """The block noise of a sweep, one Noise a point, interpolated in log-log to one frequency."""
    points = np.array([noise.frequency_hz for noise in noises], dtype=float)
    if len(points) < 2 or np.any(np.diff(points) <= 0):
        raise RecordError("the block noise needs two points or more at rising frequencies")
    if not points[0] * (1 - 1e-9) <= frequency <= points[-1] * (1 + 1e-9):
        raise RecordError(f"{frequency:g} Hz lies outside the block noise from {points[0]:g} to {points[-1]:g} Hz")
    where = math.log(frequency)

    def between(name):
        values = np.log([getattr(noise, name) for noise in noises])
        return float(np.exp(np.interp(where, np.log(points), values)))

    return replace(noises[0], follower_v=between("follower_v"), selector_v=between("selector_v"),
                   z_current_a=between("z_current_a"), frequency_hz=float(frequency))


def model_spectrum(parameters, noises, frequency):
    """Output density of each source, the total, and the total referred to the probe source, in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    terms = {name: np.empty(len(frequency)) for name in SOURCES}
    for k, where in enumerate(frequency):
        found = output_noise_terms(parameters, noise_at(noises, where))
        if set(found) != set(SOURCES):
            raise RecordError(f"the model lists the sources {sorted(found)}, not {sorted(SOURCES)}")
        for name, value in found.items():
            terms[name][k] = value
    total = np.sqrt(sum(value**2 for value in terms.values()))
    return terms, total, total / np.abs(closed_loop(parameters, frequency))


def dense_grid(start=NOISE_START, stop=NOISE_STOP, per_decade=DENSE_PER_DECADE):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def integrated_noise(frequency, density, start=NOISE_START, stop=NOISE_STOP):
    """RMS of a density over start to stop, with the density interpolated in log-log between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise RecordError("frequency and density must be equal arrays of two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("frequency must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RecordError("a noise density is not positive or not finite")
    if not (frequency[0] * (1 - 1e-6) <= start < stop <= frequency[-1] * (1 + 1e-6)):
        raise RecordError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {start:g} to "
                          f"{stop:g} Hz")
    grid = np.clip(dense_grid(start, stop, 400), frequency[0], frequency[-1])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(math.sqrt(trapezoid(values**2, grid)))


# linearity

def transfer_from_gains(levels, gains, points=61):
    """Inputs and output, from 0 at the first level, of the transfer whose slope runs linearly between the gains."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.size < 2:
        raise RecordError("levels and gains must be equal arrays of two points or more")
    if np.any(np.diff(levels) <= 0):
        raise RecordError("the input levels must rise")
    if not np.all(np.isfinite(gains)) or not np.all(np.isfinite(levels)):
        raise RecordError("a gain or a level is not finite")
    inputs, outputs, start = [levels[:1]], [np.zeros(1)], 0.0
    for k in range(len(levels) - 1):
        width = levels[k + 1] - levels[k]
        x = np.linspace(0, width, points)[1:]
        inputs.append(levels[k] + x)
        outputs.append(start + gains[k] * x + (gains[k + 1] - gains[k]) / (2 * width) * x**2)
        start = outputs[-1][-1]
    return np.concatenate(inputs), np.concatenate(outputs)


def line_deviation(inputs, outputs):
    """(signed deviation in V, input where it lies, output span) of the point farthest from the line through the ends."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise RecordError("inputs and outputs must be equal arrays of three points or more")
    if not np.all(np.isfinite(outputs)) or np.any(np.diff(inputs) <= 0):
        raise RecordError("the transfer must be finite on rising inputs")
    span = outputs[-1] - outputs[0]
    if span == 0:
        raise RecordError("the transfer has no span")
    line = outputs[0] + span * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    miss = outputs - line
    k = int(np.argmax(np.abs(miss)))
    return float(miss[k]), float(inputs[k]), float(span)


LINEARITY_FIGURES = ("deviation_mv", "deviation_pct", "deviation_at_v", "mid_deviation_mv", "gain_error_pct")
NOISE_FIGURES = ("output_noise_uv", "output_density_nv", "input_noise_nv", "circuit_output_noise_uv",
                 "circuit_output_density_nv", "circuit_input_noise_nv")


def linearity_figures(levels, gains):
    inputs, outputs = transfer_from_gains(levels, gains)
    deviation, where, span = line_deviation(inputs, outputs)
    middle = float(np.interp(bench.VIN, inputs, outputs)) - (outputs[0] + outputs[-1]) / 2
    slope = span / (inputs[-1] - inputs[0])
    return {"deviation_mv": deviation * 1e3, "deviation_pct": abs(deviation / span) * 100, "deviation_at_v": where,
            "mid_deviation_mv": middle * 1e3, "gain_error_pct": abs(slope / 2 - 1) * 100}


# files of the runs

def write_columns(path, columns):
    names = list(columns)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(columns[name] for name in names)):
            writer.writerow([f"{value:.9g}" for value in row])


def read_columns(path, names):
    """{name: array} of a CSV file written by write_columns, which must hold the named columns and numbers only."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})")
    if len(rows) < 2:
        raise RecordError(f"{path}: no data")
    header = rows[0]
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name}")
    found = {}
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise RecordError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a row is short or a value is not finite")
    for name in names:
        found[name] = data[:, header.index(name)]
    return found


def failure(message):
    print(f"{PREFIX} {message}", file=sys.stderr)


# command benches

def noise_bench(folder, header, netlist):
    for name in ("model_noise.csv", "circuit_noise.csv"):
        (folder / name).unlink(missing_ok=True)
    status = 0
    parameters, _ = bench.run_blocks(folder, header, netlist, bench.VIN, with_noise=False)
    noises = bench.run_noise_sweep(folder, header, netlist, bench.VIN, bench.temperature())
    frequency = dense_grid()
    terms, total, referred = model_spectrum(parameters, noises, frequency)
    write_columns(folder / "model_noise.csv", {"frequency_hz": frequency, **terms, "total": total, "input": referred})
    at_noise = noise_at(noises, bench.NOISE_HZ)
    print(f"output_noise_uv = {integrated_noise(frequency, total) * 1e6:.6g}")
    print(f"output_density_nv = {float(np.interp(math.log(bench.NOISE_HZ), np.log(frequency), total)) * 1e9:.6g}")
    print(f"input_noise_nv = {input_noise(parameters, at_noise) * 1e9:.6g}")

    try:
        frequency, output, referred = bench.circuit_noise(folder, header, netlist, bench.VIN)
        write_columns(folder / "circuit_noise.csv", {"frequency_hz": frequency, "total": output, "input": referred})
        where = np.log(bench.NOISE_HZ)
        print(f"circuit_output_noise_uv = {integrated_noise(frequency, output) * 1e6:.6g}")
        print(f"circuit_output_density_nv = {math.exp(np.interp(where, np.log(frequency), np.log(output))) * 1e9:.6g}")
        print(f"circuit_input_noise_nv = {math.exp(np.interp(where, np.log(frequency), np.log(referred))) * 1e9:.6g}")
    except FAILURES as error:
        failure(f"closed-loop .noise: {error}")
        status = 1
    return status


def linearity_bench(folder, header, netlist):
    (folder / "linearity.csv").unlink(missing_ok=True)
    levels, gains = [], []
    for level in LEVELS_V:
        try:
            parameters, _ = bench.run_blocks(folder, header, netlist, level, with_noise=False)
            gain = dc_gain(parameters)
        except FAILURES as error:
            failure(f"blocks at {level:g} V: {error}")
            continue
        levels.append(level)
        gains.append(gain)
        print(f"gain_{round(level * 1000)}mv = {gain:.7g}")
    if levels:
        write_columns(folder / "linearity.csv", {"vin_v": levels, "gain": gains})
    if len(levels) != len(LEVELS_V):
        failure(f"{len(LEVELS_V) - len(levels)} of {len(LEVELS_V)} input levels failed, so the transfer is not integrated")
        return 1
    for name, value in linearity_figures(levels, gains).items():
        print(f"{name} = {value:.6g}")
    return 0


def window_bench(folder, header, netlist):
    status = 0
    parameters, _ = bench.run_blocks(folder, header, netlist, bench.VIN, with_noise=False)
    print(f"model_bw_mhz = {model_bandwidth_hz(parameters) / 1e6:.6g}")

    try:
        noises = bench.run_noise_sweep(folder, header, netlist, bench.VIN, bench.temperature())
        frequency = dense_grid()
        _, total, _ = model_spectrum(parameters, noises, frequency)
        print(f"input_noise_nv = {input_noise(parameters, noise_at(noises, bench.NOISE_HZ)) * 1e9:.6g}")
        print(f"output_noise_uv = {integrated_noise(frequency, total) * 1e6:.6g}")
    except FAILURES as error:
        failure(f"noise: {error}")
        status = 1

    try:
        frequency, output, _ = bench.circuit_noise(folder, header, netlist, bench.VIN)
        print(f"circuit_output_noise_uv = {integrated_noise(frequency, output) * 1e6:.6g}")
    except FAILURES as error:
        failure(f"closed-loop .noise: {error}")
        status = 1

    try:
        settled = edge_settling(parameters, run_slew(folder, header, netlist, bench.VIN), bench.STEP_V)
        for edge, (coarse, fine) in settled.items():
            print(f"settle_{edge}_1pct_ns = {coarse * 1e9:.6g}")
            print(f"settle_{edge}_01pct_ns = {fine * 1e9:.6g}")
        print(f"settle_1pct_ns = {max(times[0] for times in settled.values()) * 1e9:.6g}")
        print(f"settle_01pct_ns = {max(times[1] for times in settled.values()) * 1e9:.6g}")
    except FAILURES as error:
        failure(f"step response: {error}")
        status = 1

    try:
        circuit_hz = bench.circuit_bandwidth(folder, header, netlist, bench.VIN)
        print(f"circuit_bw_mhz = {circuit_hz / 1e6:.6g}")
        print(f"bw_error_pct = {abs(model_bandwidth_hz(parameters) / circuit_hz - 1) * 100:.6g}")
    except FAILURES as error:
        failure(f"closed-loop ac: {error}")
        status = 1
    return status


BENCHES = {"noise": noise_bench, "linearity": linearity_bench, "window": window_bench}


def run_bench(kind):
    try:
        folder, header, netlist = signoff_environment()
        return BENCHES[kind](folder, header, netlist)
    except FAILURES as error:
        failure(str(error))
        return 1


# tables for the model document

def run_state(out, bench_name, corner):
    """Figures and failure lines of one corner's run."""
    folder = out / "spec" / bench_name / corner
    if not folder.is_dir():
        return {}, [f"no run folder {folder}"], folder
    try:
        path = run_log(folder)
        logged = read_log(path)
        lines = path.read_text(errors="replace").splitlines()
    except (RunError, OSError) as error:
        return {}, [str(error)], folder
    reasons = [line[len(PREFIX):].strip() for line in lines if line.startswith(PREFIX)]
    reasons += [f"{name} printed {len(values)} times" for name, values in logged.items() if len(values) != 1]
    figures = {name: values[0] for name, values in logged.items() if len(values) == 1}
    return figures, reasons, folder


def worst(values, pick):
    """The worst of a corner's values by pick (min or max), with its corner, skipping corners that have none."""
    held = [(value, corner) for corner, value in values.items() if value is not None]
    if not held:
        raise RecordError("no corner has the figure")
    return pick(held, key=lambda item: item[0])


def number(value, digits=4):
    return "no figure" if value is None else f"{value:.{digits}g}"


def run_line(target, corners, started):
    return f"Generated by `make {target}` at {', '.join(corners)}, from the run started {started}."


def failed_lines(failed):
    if not failed:
        return ["Every run of this record completed."]
    return ["Failed runs:", "", *[f"- {where} failed: {reason}" for where, reason in dict.fromkeys(failed)]]


def missing(figures, names, reasons, where):
    """A failure for figures that a run left out without saying why."""
    absent = [name for name in names if name not in figures]
    return [(where, f"no figure {', '.join(absent)}")] if absent and not reasons else []


WINDOW_FIGURES = [("model_bw_mhz", "Model bandwidth (MHz)", min), ("circuit_bw_mhz", "Circuit bandwidth (MHz)", min),
                  ("bw_error_pct", "Bandwidth error (%)", max), ("input_noise_nv", "Input noise at 10 MHz (nV/rtHz)", max),
                  ("output_noise_uv", "Model output noise, 100 kHz to 1 GHz (uV rms)", max),
                  ("circuit_output_noise_uv", "Circuit output noise, 100 kHz to 1 GHz (uV rms)", max),
                  ("settle_1pct_ns", "1% settling (ns)", max), ("settle_01pct_ns", "0.1% settling (ns)", max)]


def window_table(out, corners):
    failed = []
    found = {}
    for corner in corners:
        figures, reasons, _ = run_state(out, "window", corner)
        failed += [(corner, reason) for reason in reasons]
        found[corner] = {name: figures.get(name) for name, _, _ in WINDOW_FIGURES}
        failed += missing(figures, [name for name, _, _ in WINDOW_FIGURES], reasons, corner)
    state = {corner: "failed" if any(where == corner for where, _ in failed) else "done" for corner in corners}
    lines = ["| Corner | Run | " + " | ".join(label for _, label, _ in WINDOW_FIGURES) + " |",
             "|---|---|" + "---|" * len(WINDOW_FIGURES)]
    for corner in corners:
        lines.append(f"| {corner} | {state[corner]} | "
                     + " | ".join(number(found[corner][name]) for name, _, _ in WINDOW_FIGURES) + " |")
    cells = []
    for name, _, pick in WINDOW_FIGURES:
        try:
            value, corner = worst({corner: found[corner][name] for corner in corners}, pick)
            cells.append(f"{value:.4g} ({corner})")
        except RecordError:
            cells.append("no figure")
    lines.append("| worst | | " + " | ".join(cells) + " |")
    return lines, failed


def linearity_table(out, corner):
    figures, reasons, folder = run_state(out, "linearity", corner)
    failed = [(f"linearity at {corner}", reason) for reason in reasons]
    failed += missing(figures, [f"gain_{round(level * 1000)}mv" for level in LEVELS_V] + list(LINEARITY_FIGURES),
                      reasons, f"linearity at {corner}")
    lines = ["| Input (V) | Model gain | Model gain error against 2.000 (%) |", "|---|---|---|"]
    try:
        columns = read_columns(folder / "linearity.csv", ["vin_v", "gain"])
        for level, gain in zip(columns["vin_v"], columns["gain"]):
            lines.append(f"| {level:.3f} | {gain:.6f} | {abs(gain / 2 - 1) * 100:.4f} |")
    except RecordError as error:
        failed.append((f"linearity at {corner}", str(error)))
        lines.append("| no figure | | |")

    dc, dc_reasons, _ = run_state(out, "dc", corner)
    failed += [(f"dc at {corner}", reason) for reason in dc_reasons]
    failed += missing(dc, ["out_lo", "out_mid", "out_hi", "gain_error_pct"], dc_reasons, f"dc at {corner}")
    dc_middle = dc_error = None
    if all(name in dc for name in ("out_lo", "out_mid", "out_hi")):
        dc_middle = (dc["out_mid"] - (dc["out_lo"] + dc["out_hi"]) / 2) * 1e3
    dc_error = dc.get("gain_error_pct")

    rows = [("Largest deviation from the line through the ends (mV at the pad)", figures.get("deviation_mv"), ""),
            ("Largest deviation, of the output span (%)", figures.get("deviation_pct"), ""),
            ("Input where it lies (V)", figures.get("deviation_at_v"), ""),
            ("Deviation at 1.15 V from the line through 1.0 and 1.3 V (mV)", figures.get("mid_deviation_mv"),
             number(dc_middle)),
            ("Gain error, two-point slope against 2.000 (%)", figures.get("gain_error_pct"), number(dc_error))]
    lines += ["", "| Figure | Model | dc bench |", "|---|---|---|"]
    lines += [f"| {label} | {number(model)} | {dc_value} |" for label, model, dc_value in rows]
    return lines, failed


def noise_table(out, corner, plot=None, started=""):
    figures, reasons, folder = run_state(out, "noise_spectrum", corner)
    failed = [(f"noise_spectrum at {corner}", reason) for reason in reasons]
    failed += missing(figures, NOISE_FIGURES, reasons, f"noise_spectrum at {corner}")
    lines = []
    try:
        model = read_columns(folder / "model_noise.csv", ["frequency_hz", *SOURCES, "total", "input"])
    except RecordError as error:
        failed.append((f"noise_spectrum at {corner}", str(error)))
        model = None
    try:
        circuit = read_columns(folder / "circuit_noise.csv", ["frequency_hz", "total", "input"])
    except RecordError as error:
        failed.append((f"noise_spectrum at {corner}", str(error)))
        circuit = None

    header = "| Frequency | " + " | ".join(SOURCES) + " | Model total | Model input-referred | Circuit total | " \
             "Circuit input-referred |"
    lines += ["Output noise of each source in nV/rtHz, with its share of the output noise power in parentheses.", "",
              header, "|---|" + "---|" * (len(SOURCES) + 4)]
    for where in SHARE_HZ:
        cells = []
        try:
            if model is None:
                raise RecordError("no model spectrum")
            k = point_index(model["frequency_hz"], where)
            total = model["total"][k]
            cells += [f"{model[name][k] * 1e9:.3g} ({(model[name][k] / total) ** 2 * 100:.0f}%)" for name in SOURCES]
            cells += [f"{total * 1e9:.3g}", f"{model['input'][k] * 1e9:.3g}"]
        except RecordError as error:
            failed.append((f"noise_spectrum at {corner}", f"{where:g} Hz: {error}"))
            cells += ["no figure"] * (len(SOURCES) + 2)
        try:
            if circuit is None:
                raise RecordError("no circuit spectrum")
            k = point_index(circuit["frequency_hz"], where)
            cells += [f"{circuit['total'][k] * 1e9:.3g}", f"{circuit['input'][k] * 1e9:.3g}"]
        except RecordError as error:
            failed.append((f"noise_spectrum at {corner}", f"{where:g} Hz: {error}"))
            cells += ["no figure"] * 2
        lines.append(f"| {frequency_text(where)} | " + " | ".join(cells) + " |")

    if model is not None and circuit is not None:
        try:
            lines += ["", spectrum_comparison(model, circuit)]
        except RecordError as error:
            failed.append((f"noise_spectrum at {corner}", str(error)))
    lines += ["", "| Figure | Model | Circuit |", "|---|---|---|",
              f"| Output noise, 100 kHz to 1 GHz (uV rms) | {number(figures.get('output_noise_uv'))} | "
              f"{number(figures.get('circuit_output_noise_uv'))} |",
              f"| Output noise at 10 MHz (nV/rtHz) | {number(figures.get('output_density_nv'))} | "
              f"{number(figures.get('circuit_output_density_nv'))} |",
              f"| Input noise at 10 MHz (nV/rtHz) | {number(figures.get('input_noise_nv'))} | "
              f"{number(figures.get('circuit_input_noise_nv'))} |"]
    if plot is not None:
        try:
            if model is None:
                raise RecordError("no model spectrum to draw")
            draw_noise(model, circuit, plot, f"make model-noise at {corner}, run started {started}")
        except (RecordError, OSError, ValueError) as error:
            failed.append((f"plot {plot}", str(error)))
    return lines, failed


def spectrum_comparison(model, circuit):
    """A sentence on the model's output density against the circuit's, at the circuit's points."""
    frequency = circuit["frequency_hz"]
    if frequency[0] < model["frequency_hz"][0] * (1 - 1e-6) or frequency[-1] > model["frequency_hz"][-1] * (1 + 1e-6):
        raise RecordError("the circuit's spectrum runs beyond the model's")
    at = np.exp(np.interp(np.log(frequency), np.log(model["frequency_hz"]), np.log(model["total"])))
    ratio = at / circuit["total"]
    close = np.abs(ratio - 1) <= 0.05
    reach = frequency[np.argmin(close)] if not close.all() else None
    high, low = int(np.argmax(ratio)), int(np.argmin(ratio))
    text = (f"The model's output density is {ratio[high]:.3g} times the circuit's at {frequency_text(frequency[high])} "
            f"at most and {ratio[low]:.3g} times at {frequency_text(frequency[low])} at least.")
    if reach is None:
        return text + " It lies within 5% of the circuit's at every point."
    if reach == frequency[0]:
        return text + " It lies more than 5% from the circuit's at the lowest point."
    return text + f" It lies within 5% of the circuit's at every point below {frequency_text(reach)}."


def point_index(frequency, where):
    found = np.nonzero(np.isclose(frequency, where, rtol=1e-6))[0]
    if len(found) != 1:
        raise RecordError(f"the spectrum has {len(found)} points at {where:g} Hz, not one")
    return int(found[0])


def frequency_text(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:g} Hz"


def draw_noise(model, circuit, path, note):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name in SOURCES:
        axis.loglog(model["frequency_hz"], model[name] * 1e9, linewidth=0.8, label=name)
    axis.loglog(model["frequency_hz"], model["total"] * 1e9, color="black", linewidth=1.6, label="model total")
    if circuit is not None:
        axis.loglog(circuit["frequency_hz"], circuit["total"] * 1e9, "o", color="black", markersize=3,
                    fillstyle="none", label="circuit .noise")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("output noise at tt, model and circuit")
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": note})
    plt.close(figure)


def write_section(text, name, lines):
    """text with the lines between the markers of section name, which must each stand once."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"the document needs one {begin} followed by one {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def run_table(kind, out, corners, started, doc, plot):
    if kind == "window":
        lines, failed = window_table(out, corners)
    elif kind == "linearity":
        lines, failed = linearity_table(out, corners[0])
    else:
        lines, failed = noise_table(out, corners[0], plot, started)
    section = [run_line(f"model-{kind}", corners, started), "", *lines, "", *failed_lines(failed)]
    doc.write_text(write_section(doc.read_text(), f"model-{kind}", section))
    print("\n".join(section))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the closed-loop model outside CI. 'bench KIND' is the "
                                     "command bench that the sign-off tool runs at a corner (noise: the output noise "
                                     "spectrum, linearity: the gain at five inputs, window: the probe-window figures). "
                                     "'table KIND OUT' writes the record of a signoff sim run folder into its section "
                                     "of the model document.")
    parser.add_argument("action", choices=["bench", "table"])
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("out", type=Path, nargs="?", help="the --out folder of signoff sim, for 'table'")
    parser.add_argument("--corners", default="tt", help="corners, with commas between them")
    parser.add_argument("--started", default="at an unrecorded time", help="date and time of the run, in UTC")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model.md")
    parser.add_argument("--plot", type=Path, help="PNG of the noise spectrum, for 'table noise'")
    args = parser.parse_args(argv)
    if args.action == "bench":
        return run_bench(args.kind)
    if args.out is None:
        parser.error("'table' needs the run folder")
    try:
        return run_table(args.kind, args.out, args.corners.split(","), args.started, args.doc, args.plot)
    except (RecordError, OSError) as error:
        failure(str(error))
        return 1


if __name__ == "__main__":
    sys.exit(main())
