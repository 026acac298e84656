"""Datasheet curves as small PNGs, from the files that the benches and model records leave."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.sndr import read_bitstream, spectrum, sndr_db  # noqa: E402

CLOCK_HZ = 128e6
BAND_HZ = 1e6
TONE_HZ = 250e3
SIZE = (6.0, 3.4)


def finish(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_spectrum(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for path, label in zip(args.bits, args.labels):
        bits = read_bitstream(path)
        power = spectrum(bits)
        window_gain = (len(bits) / 2) ** 2 / 4
        frequency = np.arange(len(power)) * CLOCK_HZ / len(bits)
        level = 10 * np.log10(np.maximum(power / window_gain, 1e-20))
        axes.semilogx(frequency[1:], level[1:], linewidth=0.6,
                      label=f"{label}, SNDR {sndr_db(bits, tone_hz=TONE_HZ):.1f} dB")
    axes.axvline(BAND_HZ, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlim(1e4, CLOCK_HZ / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title("Model output spectrum, 250 kHz at -6 dBFS, 2^16 points, Hann")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, which="both", linewidth=0.3)
    finish(figure, args.output, args.source)


def read_sweep(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\|\s*(-?[0-9.]+)\s*\|\s*(-?[0-9.]+)\s*\|", line)
        if match:
            rows.append((float(match[1]), float(match[2])))
    if not rows:
        raise SystemExit(f"plots: no sweep rows in {path}")
    return np.array(rows)


def plot_sweep(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for path, label in zip(args.tables, args.labels):
        rows = read_sweep(path)
        axes.plot(rows[:, 0], rows[:, 1], marker=".", linewidth=0.8, label=label)
    axes.axhline(60, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against input, 250 kHz, 1 MHz band, noise and jitter")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    finish(figure, args.output, args.source)


def plot_dc(args):
    transistors, model = {}, {}
    for path in args.logs:
        text = Path(path).read_text()
        corner, vin = re.search(r"([a-z_]+)_vin_(-?[0-9.]+)", str(path)).groups()
        figures = dict(re.findall(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", text, re.M))
        transistors[corner, float(vin)] = float(figures["mean"])
        model[corner, float(vin)] = float(figures["model_mean"])
    figure, axes = plt.subplots(figsize=SIZE)
    corners = sorted({corner for corner, _ in transistors})
    for offset, corner in enumerate(corners):
        inputs = sorted(vin for name, vin in transistors if name == corner)
        shift = (offset - len(corners) / 2) * 0.01
        axes.plot([vin + shift for vin in inputs], [transistors[corner, vin] - vin for vin in inputs],
                  "o", markersize=4, label=f"transistors, {corner}")
        axes.plot([vin + shift for vin in inputs], [model[corner, vin] - vin for vin in inputs],
                  "x", markersize=5, label=f"model, {corner}")
    axes.axhline(0.03, color="0.5", linestyle=":", linewidth=0.8)
    axes.axhline(-0.03, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("bitstream mean - input (FS)")
    axes.set_title("DC transfer error, 256 clocks from reset")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    finish(figure, args.output, args.source)


def plot_loop(args):
    table = np.loadtxt(args.data)
    frequency, gain, phase = table[:, 0], table[:, 1], table[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.semilogx(frequency, gain, linewidth=0.9)
    top.axhline(0, color="0.5", linestyle=":", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("First integrator, differential loop gain, extracted layout")
    bottom.semilogx(frequency, phase, linewidth=0.9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, args.output, args.source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    curve = commands.add_parser("spectrum")
    curve.add_argument("--bits", nargs="+", required=True)
    curve.add_argument("--labels", nargs="+", required=True)
    curve.set_defaults(handler=plot_spectrum)

    curve = commands.add_parser("sweep")
    curve.add_argument("--tables", nargs="+", required=True)
    curve.add_argument("--labels", nargs="+", required=True)
    curve.set_defaults(handler=plot_sweep)

    curve = commands.add_parser("dc")
    curve.add_argument("--logs", nargs="+", required=True, help="modulator_dc command.log files")
    curve.set_defaults(handler=plot_dc)

    curve = commands.add_parser("loop")
    curve.add_argument("--data", required=True, help="int1_loop's loop_gain.data")
    curve.set_defaults(handler=plot_loop)

    for name, sub in commands.choices.items():
        sub.add_argument("--output", required=True)
        sub.add_argument("--source", required=True, help="the run that made the data, printed on the plot")
    args = parser.parse_args(argv)
    if hasattr(args, "labels") and len(args.labels) != len(getattr(args, "bits", None) or args.tables):
        parser.error("give one label for each input")
    args.handler(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
