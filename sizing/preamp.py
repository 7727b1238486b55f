#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sizing.common import (FINGER, RESISTOR_W, UNIT_CURRENT, UNIT_L, UNIT_W, device,  # noqa: E402
                           gate_voltage, junctions, mim_side, mosfet, resistor_length, show, unit_gate)

BOLTZMANN = 1.380649e-23

# TARGETS
GAIN = 50.0              # differential, 34 dB
FIRST_GAIN = 12.5        # most of it in the first stage, for noise
INPUT_CM = 0.9
VDD = 1.8
TAIL_UNITS = 8
SECOND_TAIL_UNITS = 12   # the larger half current keeps the second pair's swing a smaller share of it
BANDWIDTH = 250e3        # middle of 150 to 400 kHz
SAMPLER = 4e-12          # Cs on OUTP, and its dummy on OUTN

# FIRST PAIR
PAIR_L = 2.0
PAIR_NOISE = 17.5e-9     # both devices at 40 kHz, V/rtHz
# Input-referred flicker density times gate area, and channel noise over 4kT/gm, of nfet_01v8
# at 10 uA in weak inversion and 40 kHz. Both come from .noise of the kit's model at tt, 27 C.
FLICKER = 4.3e-14        # V2 um2 / Hz
GAMMA = 1.45

# SECOND PAIR
SECOND_L = 1.0
SECOND_FINGERS = 24      # wide and weakly inverted, so the sources leave the tail its headroom at ss, 1.62 V, 85 C
DEGENERATION = 4.2       # gm Rs/2, for a second stage within 1% of linear with 12 mV at the detector

# BLEED
# PMOS sources carry part of each half tail past the load, so the outputs sit high enough for the
# pair to take the whole swing, while the load still sees the pair's full current change.
OUTPUT_DROP = 0.65       # across RL2 at tt; the rising output keeps 0.15 V across the bleed at -40 C
BLEED_REFERENCE_UNITS = 2
BLEED_DIODE_FINGERS = 4
BLEED_W, BLEED_L = 20.0, 1.0   # wide, so a finger is weakly inverted and saturates within 0.1 V

# WIRING
NODE_WIRE = 10e-15
OUTPUT_WIRE = 25e-15     # in the block and between blocks


def tail_current(tail_vds, corner="tt", units=TAIL_UNITS):
    """Tail units at their own drain voltage, against the bias unit's diode."""
    table = device("nfet_01v8", corner)
    vbn = unit_gate(corner)
    ratio = float(table.look_up("ID", VGS=vbn, VDS=tail_vds, VSB=0, L=UNIT_L) / table.look_up("ID", VGS=vbn, VDS=vbn, VSB=0, L=UNIT_L))
    return units * UNIT_CURRENT * ratio


def pair_point(table, current, width, length, gate, drain):
    """VGS, source voltage and small-signal figures of one pair device at its own bias."""
    source = 0.3
    for _ in range(40):
        vgs = gate_voltage(table, current / width, length, drain - source, source)
        source = (source + gate - vgs) / 2
    bias = {"VGS": vgs, "VDS": drain - source, "VSB": source, "L": length}
    ratio = {key: float(table.look_up(key, **bias)) for key in ("GM_ID", "GDS_ID", "GMB_ID", "CGG_ID", "CDD_ID")}
    return {
        "vgs": vgs, "source": source, "gm": ratio["GM_ID"] * current, "gds": ratio["GDS_ID"] * current,
        "gmb": ratio["GMB_ID"] * current, "cgg": ratio["CGG_ID"] * current, "cdd": ratio["CDD_ID"] * current,
    }


def thermal(gm, temp=27.0):
    return 4 * BOLTZMANN * (temp + 273.15) * GAMMA / gm


def degenerated_gain(gm, gmb, gds, source, load):
    """Differential gain of a pair with `source` Ohm from each source to a shared tail."""
    return gm * load / (1 + (gm + gmb + gds) * source + gds * load)


def degenerated_load(gain, gm, gmb, gds, source):
    """The load that gives this gain: degenerated_gain solved for it."""
    return gain * (1 + (gm + gmb + gds) * source) / (gm - gain * gds)


def first_pole(bandwidth, output_pole):
    """The pole that, with the output pole, puts the 3 dB point at this bandwidth."""
    ratio = (bandwidth / output_pole) ** 2
    if ratio >= 1:
        raise ValueError(f"the output pole at {output_pole / 1e3:.0f} kHz is below {bandwidth / 1e3:.0f} kHz")
    return bandwidth / math.sqrt(2 / (1 + ratio) - 1)


def first_stage(corner="tt"):
    table = device("nfet_01v8", corner)
    fingers = math.ceil(2 * FLICKER / (PAIR_L * PAIR_NOISE**2) / FINGER)
    while True:
        width = fingers * FINGER
        source, output_cm = INPUT_CM - 0.5, VDD - 0.5
        for _ in range(4):
            current = tail_current(source, corner) / 2
            point = pair_point(table, current, width, PAIR_L, INPUT_CM, output_cm)
            source = point["source"]
            load = 1 / (point["gm"] / FIRST_GAIN - point["gds"])
            output_cm = VDD - current * load
        noise = math.sqrt(2 * (thermal(point["gm"]) + FLICKER / (width * PAIR_L)))
        if noise <= PAIR_NOISE:
            return point | {"fingers": fingers, "width": width, "current": current, "load": load,
                            "output_cm": output_cm, "noise": noise}
        fingers += 1


def second_stage(first, corner="tt"):
    table = device("nfet_01v8", corner)
    gain = GAIN / FIRST_GAIN
    half_tail = tail_current(first["output_cm"] - 0.6, corner, SECOND_TAIL_UNITS) / 2
    width = SECOND_FINGERS * FINGER
    output_cm = VDD - OUTPUT_DROP
    bleed_gds = 0.0
    for _ in range(5):
        point = pair_point(table, half_tail, width, SECOND_L, first["output_cm"], output_cm)
        # each source reaches the shared tail through Rs/2, which carries the half tail current
        source = DEGENERATION / point["gm"]
        tail = point["source"] - half_tail * source
        half_tail = tail_current(tail, corner, SECOND_TAIL_UNITS) / 2
        # the bleed's output conductance loads each output beside RL2
        load = 1 / (1 / degenerated_load(gain, point["gm"], point["gmb"], point["gds"], source) - bleed_gds)
        bleed = half_tail - OUTPUT_DROP / load
        bleed_gds = bleed_conductance(bleed, corner)
    return point | {"fingers": SECOND_FINGERS, "width": width, "current": half_tail, "degeneration": 2 * source,
                    "tail": tail, "load": load, "output_cm": output_cm, "bleed": bleed,
                    "bleed_fingers": round(bleed / bleed_finger_current())}


def bleed_conductance(bleed, corner="tt"):
    table = device("pfet_01v8", corner)
    vsg = gate_voltage(table, bleed_finger_current() / BLEED_W, BLEED_L, OUTPUT_DROP)
    return float(table.look_up("GDS_ID", VGS=vsg, VDS=OUTPUT_DROP, VSB=0, L=BLEED_L)) * bleed


def bleed_finger_current():
    return BLEED_REFERENCE_UNITS * UNIT_CURRENT / BLEED_DIODE_FINGERS


def poles(second):
    output_pole = 1 / (2 * math.pi * second["load"] * (SAMPLER + second["cdd"] + OUTPUT_WIRE))
    return first_pole(BANDWIDTH, output_pole), output_pole


def bandwidth_cap(first, second):
    pole, _ = poles(second)
    node = first["cdd"] + second["cgg"] / (1 + second["gm"] * second["degeneration"] / 2) + NODE_WIRE
    # the differential cap counts twice at each node
    return (1 / (2 * math.pi * pole * first["load"]) - node) / 2


def noise_budget(first, second, temp=27.0):
    """Input-referred densities at 40 kHz of the first pair, its loads and the whole second stage."""
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    gain1 = first["gm"] / (1 / first["load"] + first["gds"])
    gain2 = GAIN / FIRST_GAIN
    second_input = (2 * thermal(second["gm"], temp) + 2 * FLICKER / (second["width"] * SECOND_L)
                    + four_kt * second["degeneration"] + 2 * four_kt * second["load"] / gain2**2)
    return {"pair": first["noise"], "loads": math.sqrt(2 * four_kt * first["load"]) / gain1,
            "second": math.sqrt(second_input) / gain1}


def sizes():
    first = first_stage()
    second = second_stage(first)
    capacitance = bandwidth_cap(first, second)
    side = mim_side(capacitance)
    pair = mosfet(first["width"], PAIR_L, first["fingers"])
    second_pair = mosfet(second["width"], SECOND_L, second["fingers"])
    unit = {"w": UNIT_W, "l": UNIT_L} | junctions(UNIT_W)
    load1 = {"w": RESISTOR_W, "l": resistor_length(first["load"])}
    load2 = {"w": RESISTOR_W, "l": resistor_length(second["load"])}
    half_degeneration = {"w": RESISTOR_W, "l": resistor_length(second["degeneration"] / 2)}
    bleed = mosfet(second["bleed_fingers"] * BLEED_W, BLEED_L, second["bleed_fingers"])
    return {
        "xinp": pair, "xinn": dict(pair),
        **{f"xtail1_{index}": dict(unit) for index in range(1, TAIL_UNITS + 1)},
        "xload1p": load1, "xload1n": dict(load1),
        "xband": {"w": side, "l": side},
        "xoutp": second_pair, "xoutn": dict(second_pair),
        **{f"xtail2_{index}": dict(unit) for index in range(1, SECOND_TAIL_UNITS + 1)},
        "xdegenp": half_degeneration, "xdegenn": dict(half_degeneration),
        "xload2p": load2, "xload2n": dict(load2),
        **{f"xbref{index}": dict(unit) for index in range(1, BLEED_REFERENCE_UNITS + 1)},
        "xbdiode": mosfet(BLEED_DIODE_FINGERS * BLEED_W, BLEED_L, BLEED_DIODE_FINGERS),
        "xbleedp": bleed, "xbleedn": dict(bleed),
    }


def main():
    first = first_stage()
    second = second_stage(first)
    pole, output_pole = poles(second)
    print(f"first pair {first['width']:g} um ({first['fingers']} fingers) x {PAIR_L:g} um, {first['current'] * 1e6:.2f} uA each,"
          f" gm {first['gm'] * 1e6:.0f} uS, tail at {first['source']:.3f} V")
    print(f"RL1 {first['load'] / 1e3:.2f} kOhm, output {first['output_cm']:.3f} V")
    print(f"second pair {second['width']:g} um x {SECOND_L:g} um, gm {second['gm'] * 1e6:.0f} uS, Rs {second['degeneration'] / 1e3:.2f} kOhm,"
          f" RL2 {second['load'] / 1e3:.2f} kOhm, sources {second['source']:.3f} V, tail {second['tail']:.3f} V,"
          f" output {second['output_cm']:.3f} V")
    print(f"bleed {second['bleed'] * 1e6:.2f} uA a side, {second['bleed_fingers']} fingers of {bleed_finger_current() * 1e6:.2f} uA")
    print(f"poles {pole / 1e3:.0f} and {output_pole / 1e3:.0f} kHz, bandwidth cap {bandwidth_cap(first, second) * 1e12:.2f} pF")
    budget = noise_budget(first, second)
    for name, value in budget.items():
        print(f"noise {name:8s} {value * 1e9:5.1f} nV/rtHz")
    print(f"noise total    {math.sqrt(sum(value**2 for value in budget.values())) * 1e9:5.1f} nV/rtHz, before R_bot and bias")
    show(sizes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
