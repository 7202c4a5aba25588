"""Floating-plate capacitances from an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

from ..checks.layout_rules import InputError, spice_value

# Top plates of the CTIA, which float while their capacitor holds
PLATES = ("t1", "t2")


class NetlistError(Exception):
    """The netlist is missing, unreadable or garbled."""


def value(text, where):
    """A SPICE number with an optional scale suffix."""
    try:
        return spice_value(text, where)
    except InputError as error:
        raise NetlistError(str(error)) from None


def net_of(node):
    """The schematic net of an extracted node: signoff names a net's pieces NET__labelN..., and the
    pieces of an inner net of an instance NET__a_X_Y..."""
    return re.split(r"__(?:label|a_)", node, maxsplit=1)[0]


def capacitors(path, cell):
    """(net, net, farads) of every capacitor of a subcircuit, with the nets of its nodes."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}") from None
    found, inside, seen = [], False, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, seen = True, True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: capacitor line with {len(words)} fields")
            found.append((net_of(words[1]), net_of(words[2]), value(words[3], f"{path}:{number}")))
    if not seen:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return found


def couplings(found, net):
    """{other net: farads} from a net to each other net, its own pieces left out."""
    table = {}
    for first, second, farads in found:
        if net in (first, second) and first != second:
            other = second if first == net else first
            table[other] = table.get(other, 0.0) + farads
    if not table:
        raise NetlistError(f"no capacitor joins {net} to another net")
    return table


def report(path, cell="ctia", plates=PLATES):
    """Lines of each plate's capacitances in fF, largest first."""
    found = capacitors(path, cell)
    lines = []
    for plate in plates:
        table = couplings(found, plate)
        total = sum(table.values())
        lines.append(f"{plate} total {total * 1e15:.2f} fF")
        for other, farads in sorted(table.items(), key=lambda item: -item[1]):
            lines.append(f"  {plate} to {other} {farads * 1e15:.3f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted capacitance of each "
                                                 "floating top plate to every other net.")
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("--cell", default="ctia")
    args = parser.parse_args(argv)
    try:
        for line in report(args.netlist, args.cell):
            print(line)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
