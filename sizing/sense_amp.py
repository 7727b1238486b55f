#!/usr/bin/env python3
"""Sense amplifier sizes: cascoded lvt input stage on res_high_po, StrongARM, buffers, NAND SR latch."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import (MIM_DENSITY, MIM_GROW, SHEET, UNIT_CURRENT, UNIT_L, UNIT_W, delay, device,  # noqa: E402
                           junctions, resistance, resistor_length, resistor_sigma, round_to_grid, show)

# OPERATING POINT
LOWEST_INPUT = 0.665     # VCMH 0.7 V less 35 mV
SUPPLY = {"tt": 1.8, "slow_cold": 1.62}
TAIL_UNITS = 4
TAIL_MARGIN = 0.02       # tail drain-source voltage above its saturation voltage at slow_cold

# TARGETS
STAGE_SIGMA = 1.5e-3     # input stage, input-referred
LOAD_SHARE = 0.25        # part of STAGE_SIGMA left to the load resistors, in quadrature
STAGE_GAIN = 4.0         # at tt, and the constant-gm bias holds gm R near it elsewhere
COMMON_MODE = 1.3        # stage output at tt, StrongARM input
STRONGARM_SIGMA = 4e-3   # the latch's own offset at tt, before division by the stage gain
LATCH_SHARE = 0.6        # part of STRONGARM_SIGMA left to the cross-coupled NMOS, in quadrature
TOTAL_SIGMA = 2e-3

# DEVICE CHOICES
STAGE_LENGTHS = (0.25, 0.35, 0.5, 0.75, 1.0)
STAGE_FINGER = 10        # um, widest finger of the input pair
CASCODE_W, CASCODE_L = 0.5, 2
STRONGARM_L = 1.0
LATCH_L = 0.6
SETTLING = 4             # output time constants in the 20 ns precharge half at slow_cold
HALF_PERIOD = 20e-9
WIRE = 3e-15             # on each stage output
COX = 8.3e-15            # F/um2, the kit's 4.15 nm gate oxide
POLY_CAP = 0.106e-15     # F/um2, res_high_po to substrate, half at each end
RES_W = 0.69
SEGMENTS = 4             # strips in series a resistor, interleaved in the drawn array

KIT_GLOBALS = Path("sky130A/libs.tech/combined/continuous/models_global.spice")


def pelgrom(name):
    """Threshold matching constant A_VT of sky130_fd_pr__NAME in V um, from the kit: sigma(VT) = A_VT/sqrt(W L)."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_GLOBALS
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: set PDK_ROOT")
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([-+\d.eE]+)", path.read_text())
    if not match:
        raise ValueError(f"{path}: no matching constant for {name}")
    return float(match[1])


def pair_sigma(a_vt, width, length):
    """Input-referred offset sigma of a pair from threshold mismatch, two devices."""
    return math.sqrt(2) * a_vt / math.sqrt(width * length)


def pair_area(a_vt, sigma):
    """Gate area W L of each device that gives this pair offset sigma."""
    return 2 * (a_vt / sigma) ** 2


def total_sigma(stage, strongarm, gain):
    return math.hypot(stage, strongarm / gain)


def load_sigma(resistor_sigma, gm_id):
    """Offset from load mismatch: each resistor's relative sigma, both sides, times ID/gm."""
    return math.sqrt(2) * resistor_sigma / gm_id


def stage_point(lvt, unit, width, length):
    """Pair gate-source voltage, tail voltage and current per side at the lowest input level.

    The pair's source follows its gate, and each tail unit carries its diode's current scaled by
    the drain-source voltage that it is left with.
    """
    density = UNIT_CURRENT / UNIT_W
    unit_vgs = float(unit.look_upVGS(ID_W=density, L=UNIT_L, VDS=0.7))
    diode = float(unit.look_up("ID_W", VGS=unit_vgs, L=UNIT_L, VDS=unit_vgs))
    tail = 0.1
    for _ in range(30):
        side = TAIL_UNITS / 2 * UNIT_CURRENT * float(unit.look_up("ID_W", VGS=unit_vgs, L=UNIT_L, VDS=tail)) / diode
        vgs = float(lvt.look_upVGS(ID_W=side / width, L=length, VDS=0.5, VSB=tail))
        tail = LOWEST_INPUT - vgs
    vdsat = float(unit.look_up("VDSAT", VGS=unit_vgs, L=UNIT_L, VDS=tail))
    return {"vgs": vgs, "tail": tail, "side": side, "vdsat": vdsat}


def cascode_source(corner, side):
    """Source of the cascode, whose gate is on VDD (body effect taken at the table's last 0.6 V)."""
    table = device("nfet_01v8", corner)
    vgs = float(table.look_upVGS(ID_W=side / CASCODE_W, L=CASCODE_L, VDS=0.8, VSB=0.6))
    point = {"VGS": vgs, "L": CASCODE_L, "VDS": 0.8, "VSB": 0.6}
    return SUPPLY[corner] - vgs, float(table.look_up("GM", **point) + table.look_up("GMB", **point)) * CASCODE_W / table["W"]


def transconductance(corner, width, length):
    """Pair transconductance seen at the load, less what the pair's own output conductance takes from the cascode."""
    lvt, unit = device("nfet_01v8_lvt", corner), device("nfet_01v8", corner)
    point = stage_point(lvt, unit, width, length)
    source, cascode_gm = cascode_source(corner, point["side"])
    bias = {"VGS": point["vgs"], "L": length, "VDS": source - point["tail"], "VSB": point["tail"]}
    gm = float(lvt.look_up("GM", **bias)) * width / lvt["W"]
    gds = float(lvt.look_up("GDS", **bias)) * width / lvt["W"]
    return gm / (1 + gds / cascode_gm), point | {"gm_id": gm / point["side"], "cascode_source": source}


def input_stage():
    lvt, unit = device("nfet_01v8_lvt", "slow_cold"), device("nfet_01v8", "slow_cold")

    # pair area from the offset share, length for the lowest gate drive at slow_cold
    vth_sigma = STAGE_SIGMA * math.sqrt(1 - LOAD_SHARE ** 2)
    area = pair_area(pelgrom("nfet_01v8_lvt"), vth_sigma)
    options = []
    for length in STAGE_LENGTHS:
        fingers = 2 * math.ceil(area / length / STAGE_FINGER / 2)
        width = fingers * round_to_grid(area / length / fingers)
        options.append((stage_point(lvt, unit, width, length)["vgs"], length, width, fingers))
    _, length, width, fingers = min(options)

    point = stage_point(lvt, unit, width, length)
    if point["tail"] - point["vdsat"] < TAIL_MARGIN:
        raise ValueError(f"tail at {point['tail']:.3f} V against {point['vdsat']:.3f} V saturation at slow_cold")

    # loads for the gain, shared resistor for the common mode, cascode headroom at slow_cold
    (gm, typical), (_, slow) = transconductance("tt", width, length), transconductance("slow_cold", width, length)
    load_l = resistor_length(STAGE_GAIN / gm, RES_W)
    drop = SUPPLY["tt"] - COMMON_MODE - typical["side"] * resistance(RES_W, load_l)
    common_l = resistor_length(drop / (2 * typical["side"]), RES_W)
    slow_drop = resistance(RES_W, load_l, "slow_cold") + 2 * resistance(RES_W, common_l, "slow_cold")
    slow_mode = SUPPLY["slow_cold"] - slow["side"] * slow_drop
    headroom = slow_mode - slow["cascode_source"]

    sigma = math.hypot(pair_sigma(pelgrom("nfet_01v8_lvt"), width, length),
                       load_sigma(resistor_sigma(RES_W, load_l), typical["gm_id"]))
    return {"length": length, "width": width, "fingers": fingers, "point": point, "headroom": headroom,
            "load_l": load_l, "common_l": common_l, "gain": gm * resistance(RES_W, load_l), "sigma": sigma,
            "slow_mode": slow_mode}


def integration_gain(gm_id, threshold):
    """Gain from the pair's gates to the drains while they fall by one latch threshold: (gm/ID) times VT."""
    return gm_id * threshold


def strongarm():
    """Input pair for its share of the offset, cross-coupled NMOS for the rest once the integration gain divides it."""
    lvt, nmos = device("nfet_01v8_lvt", "tt"), device("nfet_01v8", "tt")
    pair_share = STRONGARM_SIGMA * math.sqrt(1 - LATCH_SHARE ** 2)
    area = pair_area(pelgrom("nfet_01v8_lvt"), pair_share)
    width = 2 * round_to_grid(area / STRONGARM_L / 2)
    gm_id = float(lvt.look_up("GM_ID", VGS=COMMON_MODE, L=STRONGARM_L, VDS=0.8))
    threshold = float(nmos.look_up("VT", VGS=0.6, L=LATCH_L, VDS=0.1))
    gain = integration_gain(gm_id, threshold)
    latch_area = pair_area(pelgrom("nfet_01v8"), LATCH_SHARE * STRONGARM_SIGMA * gain)
    return {"width": width, "length": STRONGARM_L, "sigma": pair_sigma(pelgrom("nfet_01v8_lvt"), width, STRONGARM_L),
            "integration": gain, "latch_w": round_to_grid(latch_area / LATCH_L)}


def segment_length(length):
    """Length of each of SEGMENTS strips in series that together give one resistor of this length.

    Every strip carries its own contact heads and end growth, so the strips are shorter than
    a plain share of the length.
    """
    return resistor_length(resistance(RES_W, length) / SEGMENTS, RES_W)


def output_capacitor(load_l, latch):
    """cap_mim_m3_1 side that gives each stage output SETTLING time constants in the precharge half at slow_cold.

    The capacitor soaks up the latch's kickback, which otherwise drives the outputs far outside the
    supply and the cascodes out of saturation.
    """
    total = HALF_PERIOD / SETTLING / resistance(RES_W, load_l, "slow_cold")
    parasitic = COX * latch["width"] * latch["length"] + POLY_CAP * RES_W * load_l / 2 + WIRE
    if total <= parasitic:
        raise ValueError(f"the output parasitics {parasitic * 1e15:.0f} fF alone are too slow")
    return round_to_grid(math.sqrt((total - parasitic) / MIM_DENSITY) - MIM_GROW)


def output_delay(load_ff):
    """Unit inverter delay at slow_cold into this load, worse edge, ns."""
    table = delay("slow_cold")
    return max(float(np.interp(load_ff, table["loads_ff"], table[edge])) for edge in ("rise_ns", "fall_ns"))


def mos(width, length, fingers=1):
    return {"w": width, "l": length} | ({"nf": fingers} if fingers > 1 else {}) | junctions(width, fingers)


def sizes(stage=None, latch=None):
    stage, latch = stage or input_stage(), latch or strongarm()
    total = total_sigma(stage["sigma"], STRONGARM_SIGMA, stage["gain"])
    if total > TOTAL_SIGMA:
        raise ValueError(f"offset sigma {total * 1e3:.2f} mV is over {TOTAL_SIGMA * 1e3:g} mV")
    # Each input device is drawn as two halves for the common-centroid rows, so the netlist
    # carries two instances per side with the junctions of their own diffusions.
    pair = mos(stage["width"] / 2, stage["length"], stage["fingers"] // 2)
    sense = mos(latch["width"] / 2, latch["length"])
    small, unit, double = mos(0.5, 0.15), mos(1, 0.15), mos(2, 0.15)
    side = output_capacitor(stage["load_l"], latch)
    return {
        **{f"x{device}{half}": pair for device in ("inp", "inn") for half in (1, 2)},
        "xcasp": mos(CASCODE_W, CASCODE_L),
        "xcasn": mos(CASCODE_W, CASCODE_L),
        **{f"x{name}{index}": {"w": RES_W, "l": segment_length(stage[length])}
           for name, length in (("rloadp", "load_l"), ("rloadn", "load_l"), ("rcm", "common_l"))
           for index in range(1, SEGMENTS + 1)},
        "xcapp": {"w": side, "l": side},
        "xcapn": {"w": side, "l": side},
        **{f"xtail{index}": mos(UNIT_W, UNIT_L) for index in range(1, TAIL_UNITS + 1)},
        "xfoot": double,
        **{f"x{device}{half}": sense for device in ("sap", "san") for half in (1, 2)},
        "xlnp": mos(latch["latch_w"], LATCH_L),
        "xlnn": mos(latch["latch_w"], LATCH_L),
        "xlpp": mos(2, 0.3),
        "xlpn": mos(2, 0.3),
        **{name: small for name in ("xprexp", "xprexn", "xpredp", "xpredn")},
        **{name: small for name in ("xfirstpn", "xfirstnn")},
        **{name: unit for name in ("xfirstpp", "xfirstnp", "xsecondpn", "xsecondnn")},
        **{name: double for name in ("xsecondpp", "xsecondnp")},
        **{f"x{gate}_{kind}{pin}": unit for gate in ("set", "reset") for kind in "pn" for pin in ("z", "q")},
        "xbufn": unit,
        "xbufp": double,
    }


def main():
    stage, latch = input_stage(), strongarm()
    point = stage["point"]
    total = total_sigma(stage["sigma"], STRONGARM_SIGMA, stage["gain"])
    print(f"input pair   W={stage['width']:g} L={stage['length']:g} nf={stage['fingers']}, VGS {point['vgs']:.3f} V at slow_cold")
    print(f"tail         VDS {point['tail']:.3f} V against VDSAT {point['vdsat']:.3f} V, "
          f"{2 * point['side'] * 1e6:.2f} uA at slow_cold")
    print(f"cascode      {stage['headroom']:.3f} V from source to the output common mode "
          f"({stage['slow_mode']:.3f} V) at slow_cold")
    for corner in SHEET:
        print(f"loads        {resistance(RES_W, stage['load_l'], corner) / 1e3:.1f} kOhm, "
              f"shared {resistance(RES_W, stage['common_l'], corner) / 1e3:.1f} kOhm at {corner}")
    print(f"stage gain   {stage['gain']:.2f} at tt")
    print(f"integration  gain {latch['integration']:.2f} at tt")
    print(f"offset sigma stage {stage['sigma'] * 1e3:.2f} mV, StrongARM pair {latch['sigma'] * 1e3:.2f} mV, "
          f"total {total * 1e3:.2f} mV at the typical gain")
    side = output_capacitor(stage["load_l"], latch)
    print(f"output caps  {MIM_DENSITY * (side + MIM_GROW) ** 2 * 1e15:.0f} fF each")
    print(f"output       {output_delay(10):.2f} ns into 10 fF at slow_cold")
    show(sizes(stage, latch))
    return 0


if __name__ == "__main__":
    sys.exit(main())
