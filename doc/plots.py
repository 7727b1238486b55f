import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from benches.model.histogram import read_run  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "slow_cold": "ss, 1.62 V, -40 C", "fast_hot": "ff, 1.98 V, 85 C"}
SIZE = (5.0, 3.4)


def spectrum(path):
    """Frequency and input-referred density in nV/rtHz from the noise bench's wrdata file."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing, run the noise bench first")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2 or len(table) < 2:
        raise SystemExit(f"plots: {path} holds no spectrum")
    return table[:, 0], table[:, 1] * 1e9


def input_noise(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        frequency, density = spectrum(runs / "noise" / corner / "input_noise_spectrum.txt")
        axes.loglog(frequency, density, label=label)
    axes.axvline(40e3, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(35, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("preamplifier and input network, .noise", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def model_run(path):
    """Block figures, detector step and transistor codes of one model bench run."""
    try:
        figures, detector_mv = read_run(path)
    except model.FigureError as error:
        raise SystemExit(f"plots: {error}")
    codes = model.read_values(path.read_text(), ["transistor_zero_code", "transistor_step_code"])
    if len(codes) != 2:
        raise SystemExit(f"plots: {path} lacks the transistor codes")
    return figures, detector_mv, codes


def codes_vs_step(runs, output):
    figure, axes = plt.subplots(figsize=SIZE)
    steps = np.linspace(-2.5, 14.5, 69)
    for corner, label in CORNERS.items():
        figures, detector_mv, points = model_run(runs / "model" / corner / "command.log")
        codes = [model.channel_code(figures, step) for step in steps]
        line, = axes.plot(steps, codes, label=f"{label}, model")
        axes.plot([0.0, detector_mv], [points["transistor_zero_code"], points["transistor_step_code"]],
                  "o", color=line.get_color(), markersize=4)
    axes.set_xlabel("detector step (mV)")
    axes.set_ylabel("code")
    axes.set_ylim(-5, 260)
    axes.set_title("lines: model, points: transistor channel", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off runs")
    parser.add_argument("runs", type=Path, help="spec folder of a signoff sim run of the noise and model benches")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    arguments = parser.parse_args()
    input_noise(arguments.runs, arguments.folder / "input_noise.png")
    codes_vs_step(arguments.runs, arguments.folder / "codes_vs_step.png")


if __name__ == "__main__":
    main()
