"""Shared pieces of the sizing scripts: the kit's tables, junction areas and the netlists' sizes."""

import json
import re
from pathlib import Path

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
