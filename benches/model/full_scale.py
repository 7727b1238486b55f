#!/usr/bin/env python3
"""Model against transistors for a detector step near full scale, at each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import model  # noqa: E402
from benches.model.histogram import read_run  # noqa: E402

STEP_NAMES = ["zero_code", "step_code", "detector_mv", "held_mv"]


def step_run(path):
    """Codes, detector step and held step of one step bench run."""
    path = Path(path)
    if not path.is_file():
        raise model.FigureError(f"{path}: no such log of a step bench run")
    found = model.read_values(path.read_text(), STEP_NAMES)
    missing = [name for name in STEP_NAMES if name not in found]
    if missing:
        raise model.FigureError(f"{path}: missing {', '.join(missing)}")
    return found


def run_log(bench, corner, name):
    """The one run folder of a corner, named after it alone or with the values that --at set."""
    folders = [folder for folder in sorted(Path(bench).glob(f"{corner}*"))
               if folder.name == corner or folder.name.startswith(corner + "_rv_")]
    if len(folders) != 1:
        raise model.FigureError(f"{bench}: {len(folders)} run folders for {corner}, not one")
    return folders[0] / name


def compare(step_log, model_log):
    """The model's codes and held step at the step bench's detector level, beside the transistors'."""
    transistors = step_run(step_log)
    figures, _ = read_run(model_log)
    detector_mv = transistors["detector_mv"]
    zero, step, codes = model.step_codes(figures, detector_mv)
    return {
        "detector_mv": detector_mv,
        "transistor_code": transistors["step_code"] - transistors["zero_code"],
        "model_code": codes,
        "code_error": codes - (transistors["step_code"] - transistors["zero_code"]),
        "transistor_step_code": transistors["step_code"],
        "model_step_code": step,
        "transistor_held_mv": transistors["held_mv"],
        "model_held_mv": float(model.held_step_mv(figures, detector_mv)),
        "model_compression_pct": float(model.compression_pct(figures, detector_mv)),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step_runs", type=Path, help="spec folder of a signoff sim run of the step bench")
    parser.add_argument("model_runs", type=Path, help="spec folder of a signoff sim run of the model bench")
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    args = parser.parse_args()

    names = ["detector_mv", "transistor_code", "model_code", "code_error", "transistor_step_code",
             "model_step_code", "transistor_held_mv", "model_held_mv", "model_compression_pct"]
    print(f"{'corner':10s} " + " ".join(f"{name:>21s}" for name in names))
    try:
        for corner in args.corners.split(","):
            found = compare(run_log(args.step_runs / "step", corner, "run.log"),
                            run_log(args.model_runs / "model", corner, "command.log"))
            print(f"{corner:10s} " + " ".join(f"{found[name]:21.6g}" for name in names))
    except model.FigureError as error:
        print(f"full_scale: {error}", file=sys.stderr)
        return 1
    print("codes are step code minus zero code; code_error is the model's less the transistors'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
