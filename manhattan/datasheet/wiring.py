"""Wiring capacitance of nets in an extracted netlist"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpfa])?", re.IGNORECASE)


class WiringError(Exception):
    """The netlist is missing, garbled or lacks a net."""


def farads(text):
    """A SPICE value in F, or ValueError."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_of(node):
    """The net of an extracted node: Magic names a net's pieces NET__PIECE."""
    return node.split("__")[0]


def capacitances(path):
    """{net: fF} over every capacitor of an extracted netlist, and the total in fF.

    A capacitor between two nodes of one net adds nothing. Each other one adds its value to
    both of its nets, so the total counts it once.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    per_net, total, count = Counter(), 0.0, 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: a capacitor needs a name, two nodes and a value: {line!r}")
        try:
            value = farads(fields[3]) * 1e15
        except ValueError:
            raise WiringError(f"{path}:{number}: {fields[3]!r} is no value") from None
        count += 1
        first, second = net_of(fields[1]), net_of(fields[2])
        if first == second:
            continue
        per_net[first] += value
        per_net[second] += value
        total += value
    if not count:
        raise WiringError(f"{path} holds no capacitor, so it was not extracted with C")
    return per_net, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of nets of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        per_net, total = capacitances(args.netlist)
        missing = [net for net in args.nets if net not in per_net]
        if missing:
            raise WiringError(f"{args.netlist} has no capacitor on {', '.join(missing)}")
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each net, then the total of the cell
    for net in args.nets:
        print(f"{net} = {per_net[net]:.2f} fF")
    print(f"total = {total:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
