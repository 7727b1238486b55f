#!/usr/bin/env python3
"""Correlated double sampler sizes: Cs, Ch and the lvt transmission gates at slow_cold."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import delay, junctions, mim_side, round_to_grid, show  # noqa: E402

# TARGETS
C_HOLD = 1e-12           # one MIM unit
UNITS = 4                # Cs in units of Ch, common centroid about Ch
C_SAMPLE = UNITS * C_HOLD
X_WIRE = 60e-15          # top-plate wiring of Cs to both gates, estimated
CLAMP_TAU = 40e-9        # clamp with Cs and Ch at slow_cold, VCMH 0.8 V
HOLD_TAU = 20e-9         # hold with Ch at slow_cold


def gate_width(tau, capacitance, corner="slow_cold", level=0.8):
    table = delay(corner)
    ohm_um = float(np.interp(level, table["pass_v"], table["tg_ohm_um"]))
    return round_to_grid(math.ceil(ohm_um * capacitance / tau * 2) / 2)


def sizes():
    clamp_w = gate_width(CLAMP_TAU, C_SAMPLE + C_HOLD)
    hold_w = gate_width(HOLD_TAU, C_HOLD)

    def mos(width, length):
        return {"w": width, "l": length} | junctions(width)

    unit = {"w": mim_side(C_HOLD), "l": mim_side(C_HOLD)}
    capacitors = {f"xcs{index}": unit for index in range(1, UNITS + 1)} | {"xch": unit}

    return capacitors | {
        "xclampn": mos(clamp_w, 0.15),
        "xclampp": mos(clamp_w, 0.35),
        # half the PMOS width, so the channel charges at VCMH balance over supply (pedestal)
        "xholdn": mos(round_to_grid(hold_w / 2), 0.15),
        "xholdp": mos(hold_w, 0.35),
    }


def sampling_ratio(x_parasitic=X_WIRE):
    """Share of the preamplifier step that reaches the hold node."""
    return C_SAMPLE / (C_SAMPLE + C_HOLD + x_parasitic)


def main():
    show(sizes())
    print(f"ratio    {sampling_ratio():.4f} with {X_WIRE * 1e15:.0f} fF of wiring on X")
    return 0


if __name__ == "__main__":
    sys.exit(main())
