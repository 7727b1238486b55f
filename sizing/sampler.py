#!/usr/bin/env python3
"""Differential correlated double sampler sizes: Cs, Ch and the lvt transmission gates at slow_cold."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import delay, junctions, mim_side, round_to_grid, show  # noqa: E402

# TARGETS
C_UNIT = 1e-12           # one MIM unit
SAMPLE_UNITS = 2         # Cs of one side
HOLD_UNITS = 3           # Ch of one side
C_SAMPLE = SAMPLE_UNITS * C_UNIT
C_HOLD = HOLD_UNITS * C_UNIT
X_WIRE = 60e-15          # top-plate wiring of Cs to both gates, estimated
CLAMP_TAU = 40e-9        # clamp with Cs and Ch at slow_cold, VCMH 0.8 V
HOLD_TAU = 60e-9         # hold with Ch at slow_cold


def gate_width(tau, capacitance, corner="slow_cold", level=0.8):
    table = delay(corner)
    ohm_um = float(np.interp(level, table["pass_v"], table["tg_ohm_um"]))
    return round_to_grid(math.ceil(ohm_um * capacitance / tau * 2) / 2)


def sizes():
    clamp_w = gate_width(CLAMP_TAU, C_SAMPLE + C_HOLD)
    hold_w = gate_width(HOLD_TAU, C_HOLD)

    def mos(width, length):
        return {"w": width, "l": length} | junctions(width)

    unit = {"w": mim_side(C_UNIT), "l": mim_side(C_UNIT)}
    found = {}
    for side in "pn":
        found |= {f"xcs{side}{index}": unit for index in range(1, SAMPLE_UNITS + 1)}
        found |= {f"xch{side}{index}": unit for index in range(1, HOLD_UNITS + 1)}
        found |= {
            f"xclamp{side}n": mos(clamp_w, 0.15),
            f"xclamp{side}p": mos(clamp_w, 0.35),
            # half the PMOS width, so the channel charges at VCMH balance over supply (pedestal)
            f"xhold{side}n": mos(round_to_grid(hold_w / 2), 0.15),
            f"xhold{side}p": mos(hold_w, 0.35),
        }
    return found


def sampling_ratio(x_parasitic=X_WIRE):
    """Share of the preamplifier step that reaches the hold node."""
    return C_SAMPLE / (C_SAMPLE + C_HOLD + x_parasitic)


def main():
    show(sizes())
    print(f"ratio    {sampling_ratio():.4f} with {X_WIRE * 1e15:.0f} fF of wiring on X")
    return 0


if __name__ == "__main__":
    sys.exit(main())
