#!/usr/bin/env python3
"""Magic's extracted netlist with the fingers of each drawn transistor joined into one device.

Magic writes every gate finger as a device of its own, so the input network's switches and the
preamplifier's pairs become over a thousand devices, which slows every channel transient several
times. Fingers with the same model, gate, bulk, width and length between the same two nets are
one device with nf fingers, as the schematic draws them: their widths add, and the junction area
and perimeter on each net add up on the side that sits on that net.
"""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}


class NetlistError(ValueError):
    pass


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {word!r} in {line!r}")
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"{key} = {value!r} is not a number in {line!r}") from None
    return found


def merge(text):
    """The netlist with parallel fingers joined, and the number of devices before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups = {}
    kept = []
    devices = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or not MOSFET.match(words[5]):
            kept.append(line)
            continue
        devices += 1
        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:], line)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        if values.get("nf", 1) != 1 or "m" in values or "mult" in values:
            raise NetlistError(f"{name} is already a multiple device")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "area": {}, "perimeter": {}}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        nets = {"d": drain, "s": source}
        for parameter, side in JUNCTION.items():
            table = group["area" if parameter[0] == "a" else "perimeter"]
            table[nets[side]] = table.get(nets[side], 0.0) + values.get(parameter, 0.0)

    written = []
    for item in kept:
        if isinstance(item, str):
            written.append(item)
            continue
        model, gate, bulk, (first, second), width, length = item
        group = groups[item]
        fingers = group["fingers"]
        area, perimeter = group["area"], group["perimeter"]
        written.append(f"{group['name']} {first} {gate} {second} {bulk} {model} "
                       f"ad={area.get(first, 0.0):.6g} pd={perimeter.get(first, 0.0):.6g} "
                       f"as={area.get(second, 0.0) if second != first else 0.0:.6g} "
                       f"ps={perimeter.get(second, 0.0) if second != first else 0.0:.6g} "
                       f"w={width * fingers:.6g} l={length:.6g} nf={fingers}")
    return "\n".join(written) + "\n", devices, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: no such netlist")
        text, before, after = merge(args.netlist.read_text())
        if before == 0:
            raise NetlistError(f"{args.netlist}: no transistor found")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"{args.netlist.name}: {before} transistors as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
