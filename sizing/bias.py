#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import device, junctions, round_to_grid, show  # noqa: E402

# UNIT SHARED BY EVERY TAIL
UNIT_W, UNIT_L = 2.0, 2.0
UNIT_CURRENT = 2.5e-6

# TARGETS
RATIO = 8                # M2 over M1, so R_B carries nUT ln 8
CORE_L = 2.0
CORE_GM_ID = 20.5        # with the pairs' own, the flattest preamplifier gain over the three corners
CASCODE_L = 1.0          # lvt, to leave the core drains above 4 UT
CASCODE_FINGERS = 8
MIRROR_L = 8.0
MIRROR_GM_ID = 8.5
FINGER = 5.0             # every finger as wide as the tables' device, so the tables hold exactly
KICK_W, KICK_L = 1.0, 1.0
PULL_W, PULL_L = 0.42, 20.0   # the kit's longest pfet, its leak scaled from the tables' L=8
PULL_STACK = 2

# RES_HIGH_PO, FROM THE KIT'S MODEL
RESISTOR_W = 2.85
HEAD_OHM_UM = 345.8312   # both contact heads together, over the width plus 0.156 um
SHEET_OHM = 325.0
LENGTH_GROW = 0.247
WIDTH_SHRINK = 0.001
TC1, TC2, TNOM = 0.514e-3, 1.22e-6, 30.0
CORNER_FACTORS = {"typ": (1.0, 1.0), "high": (370.0 / 325.0, 1.125), "low": (277.0 / 325.0, 0.875)}


def resistance(width, length, corner="typ", temp=27.0):
    sheet, head = CORNER_FACTORS[corner]
    weff = width - WIDTH_SHRINK
    body = SHEET_OHM * sheet * (length + LENGTH_GROW) / weff
    drift = 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    return HEAD_OHM_UM * head / (weff + 0.1558) + body * drift


def resistor_length(ohms, width=RESISTOR_W, temp=27.0):
    head = resistance(width, -LENGTH_GROW, temp=temp)
    per_um = resistance(width, 1 - LENGTH_GROW, temp=temp) - head
    if ohms <= head:
        raise ValueError(f"{ohms:.0f} Ohm is below the contact heads of a {width} um resistor")
    return round_to_grid((ohms - head) / per_um - LENGTH_GROW)


# TABLE LOOKUPS
def _bracket(grid, value, name):
    if not grid[0] <= value <= grid[-1]:
        raise ValueError(f"{name} = {value:.3g} lies outside the table")
    upper = min(int(np.searchsorted(grid, value)), len(grid) - 1)
    lower = max(upper - 1, 0)
    share = 0.0 if upper == lower else (value - grid[lower]) / (grid[upper] - grid[lower])
    return (lower, 1 - share), (upper, share)


def gate_voltage(table, density, length, vds, vsb=0.0):
    """VGS that drives this drain current a um.

    ID is exponential in VGS and VSB in weak inversion, so the table is read on its own points:
    log(ID) against VGS at the four VDS and VSB points around the bias, then VGS between them.
    """
    lengths = table["L"]
    if not np.any(np.isclose(lengths, length)):
        raise ValueError(f"L = {length} is not a table length")
    current = table["ID"][int(np.argmin(abs(lengths - length)))] / table["W"]
    grid = table["VGS"]
    vgs = 0.0
    for drain, drain_share in _bracket(table["VDS"], vds, "VDS"):
        for body, body_share in _bracket(table["VSB"], vsb, "VSB"):
            values = current[:, drain, body]
            keep = values > 0
            if not keep.any() or not values[keep].min() < density < values[keep].max():
                raise ValueError(f"{density * 1e6:.3g} uA/um lies outside the table at L={length}")
            vgs += drain_share * body_share * float(np.interp(math.log(density), np.log(values[keep]), grid[keep]))
    return vgs


def density_for(table, gm_id, length, vds, vsb=0.0):
    grid = table["VGS"]
    ratios = np.atleast_1d(table.look_up("GM_ID", VGS=grid, VDS=vds, VSB=vsb, L=length))
    peak = int(np.argmax(ratios))
    if gm_id > ratios[peak]:
        raise ValueError(f"gm/ID {gm_id} is beyond the table's {ratios[peak]:.1f} at L={length}")
    falling = ratios[peak:]
    vgs = float(np.interp(-gm_id, -falling, grid[peak:]))
    return float(table.look_up("ID_W", VGS=vgs, VDS=vds, VSB=vsb, L=length))


def fingers_for(current, density):
    return max(1, round(current / density / FINGER))


def mosfet(width, length, fingers=1):
    return {"w": round_to_grid(width), "l": length, "nf": fingers} | junctions(width, fingers)


# CORE
def unit_gate(corner="tt"):
    """VBN: the unit as a diode at its current (the tables' 5 um finger stands in for the 2 um unit)."""
    table = device("nfet_01v8", corner)
    vgs = 0.7
    for _ in range(20):
        vgs = gate_voltage(table, UNIT_CURRENT / UNIT_W, UNIT_L, vgs)
    return vgs


def core(corner="tt"):
    table = device("nfet_01v8", corner)
    low = device("nfet_01v8_lvt", corner)
    density = density_for(table, CORE_GM_ID, CORE_L, 0.2)
    fingers = fingers_for(UNIT_CURRENT, density)
    width = fingers * FINGER
    vbn = unit_gate(corner)
    cascode_density = UNIT_CURRENT / (CASCODE_FINGERS * FINGER)

    # both core drains sit a cascode VGS below VBN, and R_B lifts M2's source
    drain = 0.2
    for _ in range(30):
        drain = vbn - gate_voltage(low, cascode_density, CASCODE_L, 0.3, min(drain, 0.6))
    ohms = 20e3
    for _ in range(50):
        source = UNIT_CURRENT * ohms
        vgs1 = gate_voltage(table, UNIT_CURRENT / width, CORE_L, drain)
        vgs2 = gate_voltage(table, UNIT_CURRENT / (RATIO * width), CORE_L, drain - source, source)
        ohms = (vgs1 - vgs2) / UNIT_CURRENT
    return {"fingers": fingers, "width": width, "vbn": vbn, "drain": drain, "vgs1": vgs1, "vgs2": vgs2, "ohms": ohms}


def mirror(corner="tt"):
    table = device("pfet_01v8_lvt", corner)
    density = density_for(table, MIRROR_GM_ID, MIRROR_L, 0.6)
    fingers = fingers_for(UNIT_CURRENT, density)
    vsg = gate_voltage(table, UNIT_CURRENT / (fingers * FINGER), MIRROR_L, 0.6)
    return {"fingers": fingers, "width": fingers * FINGER, "vsg": vsg}


def pull_leak(corner="fast_hot", vdd=1.98):
    """Start-up pull-up current once the core runs: its gate sits at VBN."""
    table = device("pfet_01v8", corner)
    vsg = vdd - unit_gate(corner)
    longest = float(table["L"][-1])
    return float(table.look_up("ID_W", VGS=vsg, VDS=vdd / 2, VSB=0, L=longest)) * PULL_W * longest / (PULL_L * PULL_STACK)


def sizes():
    found = core()
    pmos = mirror()
    cell = mosfet(found["width"], CORE_L, found["fingers"])
    result = {"xcore1": cell}
    result |= {f"xcore2_{index}": dict(cell) for index in range(1, RATIO + 1)}
    cascode = mosfet(CASCODE_FINGERS * FINGER, CASCODE_L, CASCODE_FINGERS)
    result |= {"xcas1": cascode, "xcas2": dict(cascode)}
    result["xrb"] = {"w": RESISTOR_W, "l": resistor_length(found["ohms"])}
    pfet = mosfet(pmos["width"], MIRROR_L, pmos["fingers"])
    result |= {"xmir1": pfet, "xmir2": dict(pfet), "xmir3": dict(pfet)}
    result["xunit"] = mosfet(UNIT_W, UNIT_L)
    result["xkick"] = mosfet(KICK_W, KICK_L)
    result |= {f"xpull{index}": mosfet(PULL_W, PULL_L) for index in range(1, PULL_STACK + 1)}
    result["xsense"] = mosfet(UNIT_W, UNIT_L)
    return result


def main():
    found = core()
    pmos = mirror()
    print(f"VBN {found['vbn']:.3f} V, core drains {found['drain']:.3f} V")
    print(f"M1 {found['width']:g} um ({found['fingers']} fingers), VGS1 {found['vgs1']:.4f} V, VGS2 {found['vgs2']:.4f} V")
    print(f"R_B {found['ohms'] / 1e3:.2f} kOhm, source {UNIT_CURRENT * found['ohms'] * 1e3:.1f} mV")
    print(f"mirror {pmos['width']:g} um, VSG {pmos['vsg']:.3f} V at tt, {mirror('slow_cold')['vsg']:.3f} V at slow_cold")
    print(f"start-up pull-up {pull_leak() * 1e9:.1f} nA at fast_hot")
    print(f"supply {3 * UNIT_CURRENT * 1e6:.1f} uA in core and output branch")
    show(sizes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
