#!/usr/bin/env python3
"""Ramp generator sizes: cascoded PMOS source from IBIAS, steering, reset gates, matched NMOS sink, C_R and its twin."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import (delay, device, junctions, mim_side, resistor_length,  # noqa: E402
                           round_to_grid, show)

# TARGETS
I_BIAS = 1e-6            # bench bias current into IBIAS
RATIO = 0.3              # ramp current over IBIAS
CLOCK = 40e-9            # one code
CODES = 64               # for the 4.0 mV step at tt
# The held difference HP - HN for 4.0 mV: differential gain 50 and r = 0.39 a side.
HELD_STEP = 78e-3
# HN follows the ramp through Ch by k = Ch/(Ch + Cp_H), and HP follows HN by about 1% through the
# sense amplifier's common source, so a code is k (1 - FOLLOW) ramp steps.
K_HOLD = 0.95
FOLLOW = 0.01
LSB = HELD_STEP / CODES / (K_HOLD * (1 - FOLLOW))
# the hold node's parasitic (sense amplifier input and hold gate, about 0.15 pF) in series with Ch,
# and the ramp wires
C_PARASITIC = 3e-12 * 0.15e-12 / 3.15e-12 + 40e-15
VSD_MIRROR = 0.25        # drain-source voltage that the resistor leaves the mirror
UNIT_CURRENT = 0.1e-6    # PMOS mirror unit
GM_ID_MIRROR = 12
L_MIRROR = 8
L_CASCODE = 1
GM_ID_CASCODE = 16
SINK_W, SINK_L = 8, 16   # two in series a side, 256 um2; long, as the sink's drain sits up to 0.2 V off the diode's
STEER_W = 1              # lvt transmission gates; the ramp top is out of reach of a PMOS switch at slow_cold
RESET_TAU = 75e-9        # reset gate with C_R at slow_cold, VCMH 0.8 V worst, so the ramp and HN settle from 580 to 621


def width_for(table, current, gm_id, length, vds):
    return current / float(table.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds))


def vsg(table, current, width, length, vds):
    """Gate drive that makes this current, from the table's ID over VGS."""
    gates = np.arange(0.2, 1.6, 0.002)
    currents = np.ravel(table.look_up("ID", VGS=gates, L=length, VDS=vds)) * width / table["W"]
    return float(np.interp(current, currents, gates))


def sizes():
    pmos = device("pfet_01v8", "tt")
    unit_w = round_to_grid(width_for(pmos, UNIT_CURRENT, GM_ID_MIRROR, L_MIRROR, VSD_MIRROR))
    units_ref = round(I_BIAS / UNIT_CURRENT)
    units_out = round(RATIO * I_BIAS / UNIT_CURRENT)
    cascode_unit_w = round_to_grid(width_for(pmos, UNIT_CURRENT, GM_ID_CASCODE, L_CASCODE, 0.5))

    # the resistor drops the cascode gates below the mirror gates by VSD_MIRROR less the gate drive difference
    vsg_mirror = vsg(pmos, UNIT_CURRENT, unit_w, L_MIRROR, VSD_MIRROR)
    vsg_cascode = vsg(pmos, UNIT_CURRENT, cascode_unit_w, L_CASCODE, 0.5)
    shift = VSD_MIRROR - (vsg_mirror - vsg_cascode)
    resistance = shift / I_BIAS
    res_w = 0.69
    res_l = resistor_length(resistance, res_w)

    lvt = delay("slow_cold")
    tg_ohm_um = float(np.interp(0.8, lvt["pass_v"], lvt["tg_ohm_um"]))
    c_total = RATIO * I_BIAS * CLOCK / LSB
    reset_w = round_to_grid(math.ceil(tg_ohm_um * c_total / RESET_TAU * 2) / 2)
    c_mim = c_total - C_PARASITIC
    side = mim_side(c_mim, 2)

    def mos(width, length):
        return {"w": width, "l": length} | junctions(width)

    # every unit its own instance, so that mismatch runs draw each one
    units = {}
    for name, count in (("ref", units_ref), ("src", units_out)):
        for index in range(1, count + 1):
            units[f"x{name}{index}"] = mos(unit_w, L_MIRROR)
            units[f"x{name}c{index}"] = mos(cascode_unit_w, L_CASCODE)
    return units | {
        "xrshift": {"w": res_w, "l": res_l},
        "xsteern": mos(STEER_W, 0.15),
        "xsteerp": mos(STEER_W, 0.35),
        "xdumpn": mos(STEER_W, 0.15),
        "xdumpp": mos(STEER_W, 0.35),
        "xdiode": mos(SINK_W, SINK_L),
        "xdiode2": mos(SINK_W, SINK_L),
        "xsink": mos(SINK_W, SINK_L),
        "xsink2": mos(SINK_W, SINK_L),
        "xdn": mos(0.42, 0.15),
        "xpark": mos(0.42, 0.15),
        "xrstn": mos(reset_w, 0.15),
        "xrstp": mos(reset_w, 0.35),
        "xcr1": {"w": side, "l": side},
        "xcr2": {"w": side, "l": side},
        # twin of C_R and its reset gate, reset alike and never ramped
        "xtrstn": mos(reset_w, 0.15),
        "xtrstp": mos(reset_w, 0.35),
        "xct1": {"w": side, "l": side},
        "xct2": {"w": side, "l": side},
    }


def main():
    show(sizes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
