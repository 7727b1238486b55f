#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

ESTIMATE = ("The sampled noise is an estimate from .noise. ngspice has no periodic noise analysis, so the "
            "model combines the preamplifier's differential output spectrum (weighted for the two samples "
            "293 clocks apart), the kT/C of both sides' clamp and hold switches, the reset kT/C of the ramp "
            "and its twin, the ramp's source current noise, and the sense amplifier's input stage noise. "
            "The StrongARM's own noise at the decision is not included.")


def read_run(path):
    path = Path(path)
    if not path.is_file():
        raise model.FigureError(f"{path}: no such log of a model bench run")
    text = path.read_text()
    figures = model.Figures.from_text(text)
    found = model.read_values(text, ["detector_mv"])
    if "detector_mv" not in found:
        raise model.FigureError(f"{path}: missing figure detector_mv")
    detector_mv = found["detector_mv"]
    if not 0 < detector_mv < 20:
        raise model.FigureError(f"detector_mv = {detector_mv:g} is outside 0 to 20")
    return figures, detector_mv


def record(figures, detector_mv, periods, seed, source):
    dark = model.noise_record(figures, 0.0, periods, seed)
    step = model.noise_record(figures, detector_mv, periods, seed + 1)
    summary = model.noise_summary(figures, detector_mv)
    dark_counts = np.bincount(dark, minlength=model.FULL_SCALE + 1)
    step_counts = np.bincount(step, minlength=model.FULL_SCALE + 1)

    lines = [f"Figures: {source}", ESTIMATE, "",
             f"{periods} periods for each input, seeds {seed} (dark) and {seed + 1} ({detector_mv:.2f} mV step)", "",
             f"{'code':>6} {'dark':>8} {'step':>8}"]
    for code in np.flatnonzero(dark_counts + step_counts):
        lines.append(f"{code:>6} {dark_counts[code]:>8} {step_counts[code]:>8}")
    sources = summary["sources_uv"]
    lines += [
        "",
        f"mean code: dark {dark.mean():.3f}, step {step.mean():.3f} (noiseless model {summary['zero_code']} and "
        f"{summary['step_code']})",
        f"rms: dark {dark.std():.3f} codes, step {step.std():.3f} codes",
        f"noise of the held difference, uV rms: preamplifier {sources['preamp']:.1f}, clamp kT/C {sources['clamp']:.1f}, "
        f"hold kT/C {sources['hold']:.1f}, ramp {sources['ramp']:.1f}, sense amplifier {summary['sense_uv']:.1f}, "
        f"total {summary['total_uv']:.1f}",
        f"input-referred: {summary['input_uv']:.1f} uV rms at the detector for the code of one period "
        f"(sampled), {figures.input_nv:.2f} nV/rtHz at 40 kHz (.noise)",
        f"NEP at Rv = {model.RESPONSIVITY / 1e3:g} kV/W: {summary['nep_pw']:.2f} pW/rtHz at 40 kHz, "
        f"{summary['sampled_nep_nw']:.1f} nW rms for the code of one period",
        "",
        "Block figures:",
    ]
    lines += [f"{name} = {value:.6g}" for name, value in figures.values().items()]
    lines.append(f"detector_mv = {detector_mv:.6g}")
    return "\n".join(lines) + "\n", dark_counts, step_counts


def plot(dark_counts, step_counts, detector_mv, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(5.5, 2.6), dpi=100, sharey=True)
    for axes, counts, label in ((panels[0], dark_counts, "dark"), (panels[1], step_counts, f"{detector_mv:.1f} mV step")):
        used = np.flatnonzero(counts)
        codes = np.arange(used.min() - 1, used.max() + 2)
        axes.bar(codes, counts[codes], width=0.8)
        axes.set_yscale("log")
        axes.set_xlabel("code")
        axes.set_title(label, fontsize=9)
    panels[0].set_ylabel("periods")
    figure.suptitle("Model codes with the sampled noise (estimate from .noise)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Codes of the channel model with the sampled noise of one corner.")
    parser.add_argument("log", help="command.log of a model bench run")
    parser.add_argument("--periods", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", default="the run's", help="corner of the run, for the record")
    parser.add_argument("--plot", help="PNG of the histogram")
    args = parser.parse_args()
    try:
        figures, detector_mv = read_run(args.log)
        text, dark_counts, step_counts = record(figures, detector_mv, args.periods, args.seed,
                                                f"model bench at {args.corner} corner, {args.log}")
    except (model.FigureError, ValueError, OSError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if args.plot:
        plot(dark_counts, step_counts, detector_mv, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
