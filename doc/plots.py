#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def vectors(path, count):
    """Scale and count vectors of a wrdata file, which repeats the scale before every vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 2:
        raise ValueError(f"{path}: expected {2 * count} columns of wrdata, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def save(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": note})
    plt.close(figure)
    print(f"wrote {path}")


def step_plot(run, out, note):
    time, (source,) = vectors(run / "spec/step/tt/step_in.txt", 1)
    _, (pad,) = vectors(run / "spec/step/tt/step_out.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(time * 1e9, source, label="PROBE source")
    axis.plot(time * 1e9, pad, label="OUT")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("1.0 to 1.3 V and back, tt, drawn macro extracted")
    axis.legend(loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, out / "step_tt.png", note)


def ac_plot(run, out, note):
    frequency, (gain,) = vectors(run / "spec/ac/tt/ac_out.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, gain)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / PROBE (dB)")
    axis.set_title("closed-loop response, tt, drawn macro extracted")
    axis.set_ylim(-20, 10)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "ac_tt.png", note)


def flatness_plot(run, out, note):
    frequency, (gain,) = vectors(run / "spec/ac/tt/ac_out.txt", 1)
    relative = gain - gain[0]
    shown = (frequency >= 1e6) & (frequency <= 1e9)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency[shown], relative[shown])
    axis.axhline(-0.1, color="gray", linestyle="--", linewidth=1)
    axis.text(1.1e6, -0.15, "-0.1 dB", fontsize=8, va="top")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(f"gain against {gain[0]:.2f} dB (dB)")
    axis.set_title("gain flatness, tt, drawn macro extracted")
    axis.set_xlim(1e6, 1e9)
    axis.set_ylim(-4, 1)
    axis.set_yticks(np.arange(-4, 1.5, 1))
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "flatness_tt.png", note)


def psrr_plot(run, out, note):
    frequency, (pad,) = vectors(run / "spec/psrr/tt/psrr_out.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency, -pad)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VDD to OUT rejection (dB)")
    axis.set_title("supply rejection, tt, drawn macro extracted")
    axis.set_xlim(1e5, 1e9)
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "psrr_tt.png", note)


def wake_plot(run, out, note):
    time, (pad, enable, test, wake) = vectors(run / "spec/wake/tt/wake_out.txt", 4)
    time = time * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, pad, label="OUT")
    upper.set_ylabel("OUT (V)")
    upper.set_title("wake-up and test entry, Vin 1.3 V, tt")
    upper.grid(alpha=0.3)

    # the wake-up row reads the pad from 250 ns after EN
    rising = np.flatnonzero((enable[:-1] < enable.max() / 2) & (enable[1:] >= enable.max() / 2))
    if len(rising) != 1:
        raise ValueError(f"EN rises {len(rising)} times in the wake run, not once")
    upper.axvline(time[rising[0]] + 250, color="gray", linestyle="--", linewidth=1)
    upper.text(time[rising[0]] + 255, pad.min(), "EN + 250 ns", fontsize=8, va="bottom")

    # control lines on one logic axis, scaled to their own supplies
    lower.plot(time, enable / enable.max(), label="EN")
    lower.plot(time, 0.9 * wake / wake.max(), label="wake (VDD domain)")
    lower.plot(time, 0.8 * test / test.max(), label="TEST")
    lower.set_xlabel("time (ns)")
    lower.set_yticks([])
    lower.legend(loc="center right", fontsize=8)
    lower.grid(alpha=0.3)
    save(figure, out / "wake_tt.png", note)


def model_plot(run, out, note):
    path = run / "spec/model/tt/model_response.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2:
        raise ValueError(f"{path}: expected frequency, circuit and model columns, found {data.shape[1]}")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(data[:, 0], data[:, 1], label="transistors, drawn macro extracted")
    axis.semilogx(data[:, 0], data[:, 2], "--", label="model")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / PROBE (dB)")
    axis.set_title("model against transistors, tt")
    axis.set_ylim(-20, 10)
    axis.legend(loc="lower left")
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "model_tt.png", note)


PLOTS = {"step": step_plot, "ac": ac_plot, "flatness": flatness_plot, "psrr": psrr_plot, "wake": wake_plot,
         "model": model_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from a signoff sim run at tt "
                                     "(make main) as PNG files.")
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--plots", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS))
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    status = 0
    for name in args.plots:
        bench = {"flatness": "ac"}.get(name, name)
        note = f"generated by doc/plots.py from the {bench} bench of signoff sim at tt in {run}"
        try:
            PLOTS[name](run, out, note)
        except (OSError, ValueError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
