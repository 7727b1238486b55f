#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import delay, junctions, resistance, resistor_length  # noqa: E402

# DIVIDER
UNIT_OHM = 1e3
UNIT_W = 10.0            # the ratio sigma of 2.85 um units let 20 samples stray 0.4% from 1/100
TOP_UNITS = 99
BOTTOM_SIDE = 4          # R_bot is 4 strings of 4 units
BODY_MISMATCH = 0.0206   # res_high_po body, per sqrt(um2), the kit's
HEAD_MISMATCH = 0.063    # contact heads, per sqrt(um), the kit's

# SWITCHES
SWITCH_SHARE = 0.002     # of R_top, at every corner
TEST_SHARE = 0.00024     # of R_top, in series with it in the gain test, at slow_cold
SWITCH_MARGIN = 1.5
DETECTOR_OHM = 10e3
ZERO_SHARE = 0.01        # of the detector resistance
VCMI = 0.9
TEST_LEVEL = 0.5
N_LENGTH, P_LENGTH = 0.15, 0.35   # the lvt gate of the delay tables, 1 um fingers


def unit_length():
    return resistor_length(UNIT_OHM, UNIT_W)


def unit_sigma(width=UNIT_W, length=None):
    """Relative sigma of one unit from the kit's body and head mismatch."""
    length = unit_length() if length is None else length
    total = resistance(width, length)
    head = resistance(width, -0.247)
    body = total - head
    spread = math.hypot(body * BODY_MISMATCH / math.sqrt(width * length), head * HEAD_MISMATCH / math.sqrt(width))
    return spread / total


def ratio_sigma(width=UNIT_W, length=None):
    """Relative sigma of R_top over R_bot, with every unit drawn on its own."""
    sigma = unit_sigma(width, length)
    return sigma * math.sqrt(1 / TOP_UNITS + 1 / BOTTOM_SIDE**2)


def switch_ohm(width, level, corner="slow_cold"):
    table = delay(corner)
    return float(np.interp(level, table["pass_v"], table["tg_ohm_um"])) / width


def switch_width(ohms, level, corner="slow_cold"):
    return float(math.ceil(switch_ohm(1.0, level, corner) / ohms))


def widths():
    limit = SWITCH_SHARE * TOP_UNITS * UNIT_OHM / SWITCH_MARGIN
    return {
        "vcmi": switch_width(limit, VCMI),
        "test": switch_width(TEST_SHARE * TOP_UNITS * UNIT_OHM, TEST_LEVEL),
        "zero": switch_width(ZERO_SHARE * DETECTOR_OHM, VCMI),
    }


def sizes():
    unit = {"w": UNIT_W, "l": unit_length()}
    result = {f"xrt{index}": dict(unit) for index in range(1, TOP_UNITS + 1)}
    for string in "abcd"[:BOTTOM_SIDE]:
        result |= {f"xrb{string}{index}": dict(unit) for index in range(1, BOTTOM_SIDE + 1)}

    def gate(width, length):
        fingers = int(width)
        return {"w": width, "l": length, "nf": fingers} | junctions(width, fingers)

    for name, width in widths().items():
        result[f"x{name}n"] = gate(width, N_LENGTH)
        result[f"x{name}p"] = gate(width, P_LENGTH)
    return result


def main():
    print(f"unit {UNIT_W} x {unit_length():g} um, {resistance(UNIT_W, unit_length()):.1f} Ohm at tt")
    print(f"unit sigma {unit_sigma() * 100:.2f}%, divider ratio sigma {ratio_sigma() * 100:.3f}%")
    for name, width in widths().items():
        level = TEST_LEVEL if name == "test" else VCMI
        corners = ", ".join(f"{corner} {switch_ohm(width, level, corner):.0f}" for corner in ("tt", "slow_cold", "fast_hot"))
        print(f"{name} gate {width:g} um at {level} V: {corners} Ohm")
    for name, values in sizes().items():
        if not name.startswith(("xrt", "xrb")) or name in ("xrt1", "xrba1"):
            print(f"{name:8s} " + " ".join(f"{key}={value:g}" for key, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
