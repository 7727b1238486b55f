#!/usr/bin/env python3
"""Least, greatest, mean and sigma of one figure over the mismatch samples of a signoff sim run."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)"


def read_figure(log, name):
    """The figure's value in one run.log; a missing or unreadable value raises."""
    found = re.findall(FIGURE_LINE.format(name=re.escape(name)), Path(log).read_text(), re.MULTILINE)
    if not found:
        raise ValueError(f"{log}: no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"{log}: {name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{log}: {name} = {value}")
    return value


def sample_logs(folder):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise FileNotFoundError(f"{folder}: no sample runs")
    return logs


def summary(values, low, high):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    least, greatest = min(values), max(values)
    result = {"samples": count, "least": least, "greatest": greatest, "mean": mean, "sigma": sigma,
              "margin_low": least - low, "margin_high": high - greatest}
    result["sigmas_low"] = (mean - low) / sigma if sigma > 0 else math.inf
    result["sigmas_high"] = (high - mean) / sigma if sigma > 0 else math.inf
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's folder under build/signoff/*/spec")
    parser.add_argument("figure")
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--expect", type=int, help="number of samples the run must hold")
    args = parser.parse_args()
    logs = sample_logs(args.folder)
    if args.expect is not None and len(logs) != args.expect:
        raise SystemExit(f"{args.folder}: {len(logs)} sample runs, expected {args.expect}")
    values = [read_figure(log, args.figure) for log in logs]
    found = summary(values, args.low, args.high)
    print(f"{args.figure} over {found['samples']} samples: " + " ".join(f"{value:g}" for value in values))
    print(f"least {found['least']:g}, greatest {found['greatest']:g}, mean {found['mean']:.3f}, sigma {found['sigma']:.3f}")
    print(f"margin to {args.low:g}: {found['margin_low']:g} from the least, {found['sigmas_low']:.2f} sigma from the mean")
    print(f"margin to {args.high:g}: {found['margin_high']:g} from the greatest, {found['sigmas_high']:.2f} sigma from the mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
