#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import (FINGER, RESISTOR_W, UNIT_CURRENT, UNIT_L, UNIT_W, density_for, device,  # noqa: E402
                           gate_voltage, mosfet, resistor_length, show, unit_gate)

# TARGETS
RATIO = 8                # M2 over M1, so R_B carries nUT ln 8
CORE_L = 2.0
CORE_GM_ID = 20.5        # with the pairs' own, the flattest preamplifier gain over the three corners
CASCODE_L = 1.0          # lvt, to leave the core drains above 4 UT
CASCODE_FINGERS = 8
MIRROR_L = 8.0
MIRROR_GM_ID = 8.5
KICK_W, KICK_L = 1.0, 1.0
PULL_W, PULL_L = 0.42, 20.0   # the kit's longest pfet, its leak scaled from the tables' L=8
PULL_STACK = 2


def fingers_for(current, density):
    return max(1, round(current / density / FINGER))


# CORE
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
