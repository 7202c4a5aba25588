"""Bench runs for pytest"""

import re
import tomllib
from pathlib import Path

from manhattan import cells
from manhattan.sizing.tables import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ctia.limits.toml"


def corner(name):
    """One corner of the specification as a dict."""
    with LIMITS.open("rb") as file:
        listed = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    return listed[name]


def netlists(names, folder):
    """Write the schematics of listed cells into folder and return their paths."""
    return [cells.schematic(name).write(Path(folder) / f"{name}.spice") for name in names]


def header(at, paths):
    """Models, temperature, supply and cells of one corner, put first as signoff does."""
    lines = [f".lib cornerMOSlv.lib mos_{at['process']}",
             f".lib cornerCAP.lib cap_{at['cap']}",
             f".temp {at['temp']}",
             f".param vdd={at['vdd']}"]
    lines += [f".include {Path(path).resolve()}" for path in paths]
    return "\n".join(lines)


def compose(deck, at, paths):
    """A deck's text with its title kept and the corner's header after it."""
    title, _, body = Path(deck).read_text().partition("\n")
    return f"{title}\n{header(at, paths)}\n{body}"


def figures(stdout, names):
    """Values that ngspice printed as NAME = NUMBER, all of the named ones or a failure."""
    found = {key.lower(): float(value) for key, value in
             re.findall(r"^(\w+(?:\[\d+\])?)\s*=\s*(\S+)", stdout, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise AssertionError(f"ngspice printed no {', '.join(missing)}")
    return found


def run(text, folder, names):
    """Run one deck in its own folder and return the named figures."""
    return figures(run_ngspice(text, folder), names)
