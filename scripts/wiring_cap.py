#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


class NetlistError(Exception):
    pass


def parse_value(text):
    """A SPICE capacitance such as 1.2e-15, 1.2f or 1.2fF, in farads."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read capacitance '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Join SPICE continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def capacitors(path, cell):
    """(node, node, farads) for every C element inside .subckt cell."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    inside = False
    found = False
    result = []
    for line in logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise NetlistError(f"{path}: capacitor line too short: {line}")
            result.append((fields[1], fields[2], parse_value(fields[3])))
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return result


def net_totals(caps, nets):
    """Total capacitance on each net, to every other node."""
    totals = {}
    for net in nets:
        on_net = [farads for first, second, farads in caps
                  if (first == net) != (second == net)]
        if not on_net:
            raise NetlistError(f"net {net} has no wiring capacitor")
        totals[net] = sum(on_net)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+", help="NET=LABEL, printed as LABEL_ff")
    args = parser.parse_args(argv)
    try:
        pairs = []
        for item in args.nets:
            net, _, label = item.partition("=")
            if not net or not label:
                raise NetlistError(f"expected NET=LABEL, got '{item}'")
            pairs.append((net, label))
        print(f"reading {args.netlist}, cell {args.cell}")
        totals = net_totals(capacitors(args.netlist, args.cell), [net for net, _ in pairs])
    except NetlistError as error:
        print(f"wiring_cap: {error}", file=sys.stderr)
        return 1
    for net, label in pairs:
        print(f"{label}_ff = {totals[net] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
