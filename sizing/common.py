"""Shared pieces of the sizing scripts: the kit's tables, junction areas and the netlists' sizes."""

import json
import math
import re
from pathlib import Path

import numpy as np
from pygmid import Lookup

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CIRCUITS = ROOT / "circuits"

# DIFFUSION
# A single finger with a contacted source and drain 0.29 um long, as the kit's PCell draws it.
DIFFUSION_UM = 0.29


def device(name, corner="tt"):
    """pygmid lookup of sky130_fd_pr__NAME at a corner (tt, slow_cold, fast_hot)."""
    path = TABLES / f"{name}_{corner}.pkl"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
    return Lookup(str(path))


def delay(corner="tt"):
    path = TABLES / f"delay_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run 'make tables' first")
    return json.loads(path.read_text())


def junctions(width, fingers=1):
    """as, ad, ps, pd in um and um2 for a device of total width W in this many fingers."""
    finger = width / fingers
    # drains between finger pairs are shared, sources at both ends are not
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1

    def area(count):
        return round(count * finger * DIFFUSION_UM, 4)

    def perimeter(count):
        return round(count * 2 * (finger + DIFFUSION_UM), 4)

    return {"ad": area(drains), "as": area(sources), "pd": perimeter(drains), "ps": perimeter(sources)}


def round_to_grid(value, grid=0.01):
    """Drawn sizes lie on a 10 nm grid (5 nm for lengths below 1 um would also do)."""
    return round(round(value / grid) * grid, 4)


def show(table):
    """Print a sizing script's {instance: {param: value}} one instance a line."""
    width = max(map(len, table)) + 2
    for name, values in table.items():
        print(f"{name:{width}s}" + " ".join(f"{key}={value:g}" for key, value in values.items()))


# BIAS UNIT
# Every tail in the channel copies this NMOS unit from VBN.
UNIT_W, UNIT_L = 2.0, 2.0
UNIT_CURRENT = 2.5e-6
FINGER = 5.0             # every finger as wide as the tables' device, so the tables hold exactly

# RES_HIGH_PO, FROM THE KIT'S MODEL
# Body sheet at the corner with its temperature coefficients, the contact heads, and the corner's poly CD.
RESISTOR_W = 2.85        # wide units, for matching
SHEET = {"tt": 325.0, "slow_cold": 370.0, "fast_hot": 277.0}
HEAD = 345.8312          # ohm um, contact heads
HEAD_FACTOR = {"tt": 1.0, "slow_cold": 1.125, "fast_hot": 0.875}
WIDTH_BIAS = {"tt": -0.001, "slow_cold": 0.010, "fast_hot": -0.012}
LENGTH_GROW = 0.247
RES_TC = (0.514e-3, 0.122e-5, 30.0)     # tc1, tc2 and tnom of the body
TEMP = {"tt": 27.0, "slow_cold": -40.0, "fast_hot": 85.0}
BODY_MATCH = 0.0206      # relative sigma times sqrt(W L), body
HEAD_MATCH = 0.063       # relative sigma times sqrt(W), head

# CAP_MIM_M3_1
MIM_DENSITY = 2e-15      # F/um2, the kit's nominal
MIM_GROW = 0.15          # um added to each side by the kit's model


def resistance(width, length, corner="tt", temp=None):
    """res_high_po of this drawn width and length at a corner, in ohm (temperature: the corner's)."""
    effective = width + WIDTH_BIAS[corner]
    tc1, tc2, tnom = RES_TC
    change = (TEMP[corner] if temp is None else temp) - tnom
    body = SHEET[corner] * (length + LENGTH_GROW) / effective * (1 + tc1 * change + tc2 * change ** 2)
    return body + HEAD * HEAD_FACTOR[corner] / (effective + 0.1558)


def resistor_length(ohms, width=RESISTOR_W, corner="tt"):
    """Drawn length of a res_high_po of this width with the given resistance at a corner."""
    head = resistance(width, -LENGTH_GROW, corner)
    per_um = resistance(width, 1.0, corner) - resistance(width, 0.0, corner)
    if ohms <= head:
        raise ValueError(f"{ohms:.0f} Ohm is below the contact heads of a {width} um resistor")
    return round_to_grid((ohms - head) / per_um - LENGTH_GROW)


def resistor_sigma(width, length):
    """Relative mismatch sigma of one res_high_po, body and heads."""
    effective = width + WIDTH_BIAS["tt"]
    body = BODY_MATCH / math.sqrt(effective * (length + LENGTH_GROW))
    head_share = HEAD / (effective + 0.1558) / resistance(width, length)
    return math.hypot(body, HEAD_MATCH / math.sqrt(effective + 0.1558) * head_share)


def mim_side(capacitance, pieces=1):
    """Side of a square cap_mim_m3_1 giving this capacitance in that many equal pieces."""
    return round_to_grid(math.sqrt(capacitance / pieces / MIM_DENSITY) - MIM_GROW)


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


def mosfet(width, length, fingers=1):
    return {"w": round_to_grid(width), "l": length, "nf": fingers} | junctions(width, fingers)


def unit_gate(corner="tt"):
    """VBN: the unit as a diode at its current (the tables' 5 um finger stands in for the 2 um unit)."""
    table = device("nfet_01v8", corner)
    vgs = 0.7
    for _ in range(20):
        vgs = gate_voltage(table, UNIT_CURRENT / UNIT_W, UNIT_L, vgs)
    return vgs


# NETLIST SIZES
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    match = _NUMBER.match(word.strip())
    if not match or match[2].lower() not in _SCALE:
        raise ValueError(f"not a number: {word!r}")
    return float(match[1]) * _SCALE[match[2].lower()]


def instances(path, subcircuit=None):
    """{instance name: {'cell': name, 'nodes': [...], parameter: value}} of one subcircuit of a SPICE file.

    Comments and continuation lines are handled; an instance whose parameters can't be read raises.
    """
    text = Path(path).read_text()
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, inside = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
            continue
        if head == ".ends":
            inside = None
            continue
        if subcircuit is not None and inside != subcircuit:
            continue
        if head[0] not in "xmrc":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = {}
        for pair in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            try:
                values[pair[0].lower()] = number(pair[1])
            except ValueError:
                values[pair[0].lower()] = pair[1]
        found[words[0]] = {"cell": nodes[-1] if head[0] == "x" else head[0], "nodes": nodes[:-1] if head[0] == "x" else nodes} | values
    if not found:
        raise ValueError(f"{path}: no instance in {subcircuit or 'the file'}")
    return found


def compare(expected, path, subcircuit, tolerance=0.005):
    """The differences between a sizing script's {instance: {param: value}} and the netlist, as text lines."""
    netlist = instances(path, subcircuit)
    wrong = []
    for name, parameters in expected.items():
        if name not in netlist:
            wrong.append(f"{name}: not in {Path(path).name}")
            continue
        for key, value in parameters.items():
            have = netlist[name].get(key.lower())
            if isinstance(value, str):
                if have != value:
                    wrong.append(f"{name}.{key}: netlist {have}, script {value}")
            elif not isinstance(have, float) or abs(have - value) > tolerance * max(abs(value), 1e-30):
                wrong.append(f"{name}.{key}: netlist {have}, script {value:.6g}")
    return wrong
