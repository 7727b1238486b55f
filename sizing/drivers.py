#!/usr/bin/env python3
"""Phase driver sizes: the output inverter of each phase, from its gate load and the slow_cold edge table."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import delay  # noqa: E402

EDGE_NS = 1.0            # 10-90% at slow_cold, half the 2 ns that the transmission gates allow
WIRE_FF = 20
# gate loads in fF, both samplers counted on clamp and hold
LOADS_FF = {
    "clamp": 2 * 20,
    "hold": 2 * 10,
    "rst": 35,
    "dn": 2,
    "run": 6,
    "clk": 60,
    "zero": 120,
    "sel": 400,
}
INSTANCES = {"clamp": "xclamp", "hold": "xhold", "rst": "xrst", "dn": "xdn", "run": "xrun",
             "clk": "xclk", "zero": "xzero", "sel": "xsel"}


def edge_ns(load_ff, strength, corner="slow_cold"):
    """Slower of rise and fall of a unit inverter scaled by strength into this load."""
    table = delay(corner)
    effective = load_ff / strength
    return max(float(np.interp(effective, table["loads_ff"], table[key])) for key in ("tr_ns", "tf_ns"))


def strength(load_ff):
    """Smallest output inverter, in units of nfet 1 um and pfet 2 um, that meets EDGE_NS."""
    for size in range(1, 33):
        # the complement stage hangs on the true output too
        if edge_ns(load_ff + WIRE_FF + 3 * size, size) <= EDGE_NS:
            return size
    raise ValueError(f"no driver up to 32 units gives {EDGE_NS} ns into {load_ff} fF")


def sizes():
    return {INSTANCES[name]: {"k": strength(load)} for name, load in LOADS_FF.items()}


def main():
    for phase, load in LOADS_FF.items():
        size = strength(load)
        print(f"{phase:6s} load {load:4d} fF  k={size:2d}  edge {edge_ns(load + WIRE_FF + 3 * size, size):.2f} ns at slow_cold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
