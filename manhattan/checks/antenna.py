"""Antenna check"""

import argparse
import re
import shutil
import subprocess
import sys
import time
import traceback
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech
from . import layout_rules

# Exit codes
PASS, FAIL, ERROR = 0, 1, 2

# Kit files under the kit's root
DECK = "libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
RULE_VALUES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rules that the kit's deck writes, one report category each
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be")
         + tuple(f"Ant.{kind}_{via}" for via in VIAS for kind in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))

# Stop a hung run after 15 minutes. KLayout's DRC has no limit by count, and a
# run on the CTIA takes seconds, so the limit is generous on purpose.
TIME_LIMIT = 900

# Values of a report item: shapes in um, and the net properties of the deck
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
POINTS = rf"{NUMBER},{NUMBER}(?:;{NUMBER},{NUMBER})*"
SHAPES = {
    "polygon": (re.compile(rf"\({POINTS}(?:/{POINTS})*\)"), db.DPolygon),
    "box": (re.compile(rf"\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)"), db.DBox),
}
PROPERTY = re.compile(rf"\[#\w+\] float: (?:{NUMBER}|-?inf|nan)")

# Rule number and name that open each description of the deck
DESCRIPTION_HEAD = re.compile(r"^[\d.]+\s+Ant\.\w+:\s*")


class AntennaError(Exception):
    """The check cannot run or its report cannot be read."""


@dataclass
class Violation:
    rule: str
    cell: str
    box: db.DBox
    description: str

    def line(self):
        return f"{self.rule} at {self.box} um in {self.cell}: {self.description}"


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def kit_files(kit):
    """The kit's antenna deck and its two rule value files."""
    root = kit.root
    files = {name: root / relative for name, relative in
             (("deck", DECK), ("values", RULE_VALUES), ("defaults", DEFAULT_RULE_VALUES))}
    for path in files.values():
        if not path.is_file():
            raise AntennaError(f"the kit has no {path}")
    return files


def read_gds(gds, kit):
    """The name of the single top cell of a GDS and the number of gates under it."""
    try:
        layout, top = layout_rules.read_gds(gds)
    except layout_rules.InputError as error:
        raise AntennaError(str(error)) from None

    # Count the gates as GatPoly over Activ
    regions = [db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
               for name in ("GatPoly", "Activ")]
    return top.name, (regions[0] & regions[1]).merged().count()


def run_deck(files, gds, cell, out):
    """Run the kit's antenna deck in KLayout's batch mode and return the report's path."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise AntennaError("klayout is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    report, log, output = (out / f"{cell}.{suffix}" for suffix in ("lyrdb", "log", "out"))

    # Remove the last report, so that a run which writes none is never read as this one
    report.unlink(missing_ok=True)

    # Run flat, so that each violation is placed in the top cell and counted at every placement
    switches = {"input": gds, "topcell": cell, "report": report, "log": log, "threads": 1,
                "run_mode": "flat", "drc_json": files["values"],
                "drc_json_default": files["defaults"]}
    command = [klayout, "-b", "-r", str(files["deck"])]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    print(f"running the kit's antenna deck on {cell}, output in {output}", flush=True)
    start = time.monotonic()
    with output.open("w") as stream:
        try:
            run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                 timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise AntennaError(f"klayout did not finish within {TIME_LIMIT} s, "
                               f"see {output}") from None

    # Read KLayout's error lines too, because an error while saving the report exits 0
    errors = [line for line in output.read_text(errors="replace").splitlines()
              if line.startswith("ERROR")]
    if run.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise AntennaError(f"klayout exited {run.returncode} with {first}, see {output}")
    print(f"klayout finished in {time.monotonic() - start:.1f} s", flush=True)
    return report


def parse_value(text, where):
    """The bounding box of a shape value, or None for a net property."""
    if PROPERTY.fullmatch(text):
        return None
    kind, _, shape = text.partition(": ")
    if kind not in SHAPES or not SHAPES[kind][0].fullmatch(shape):
        raise AntennaError(f"{where}: unparsed value {text!r}")
    box = SHAPES[kind][1].from_s(shape).bbox()
    if box.empty():
        raise AntennaError(f"{where}: empty shape {text!r}")
    return box


def read_report(path, cell):
    """The violations of a report in its order, after checking every section."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"report {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise AntennaError(f"report {path} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"report {path} is not a KLayout report database")

    # Check the top cell and that every rule of the deck wrote its category
    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"report {path} is of top cell {top!r}, not {cell}")
    categories = {}
    for category in root.iterfind("categories/category"):
        name = category.findtext("name")
        if not name:
            raise AntennaError(f"report {path} has a category without a name")
        categories[name] = DESCRIPTION_HEAD.sub("", category.findtext("description") or "")
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise AntennaError(f"report {path} has no category for {', '.join(missing)}, "
                           "so the deck did not finish")
    cells = {entry.findtext("name") for entry in root.iterfind("cells/cell")}
    items = root.find("items")
    if items is None:
        raise AntennaError(f"report {path} has no items section")

    # Read each item's rule, cell and shapes
    violations = []
    for number, item in enumerate(items, start=1):
        where = f"report {path}, item {number}"
        if item.tag != "item":
            raise AntennaError(f"{where}: unparsed element <{item.tag}>")
        rule = (item.findtext("category") or "").strip("'")
        if rule not in categories:
            raise AntennaError(f"{where}: unknown rule {rule!r}")
        place = item.findtext("cell")
        if place not in cells:
            raise AntennaError(f"{where}: unknown cell {place!r}")
        boxes = [parse_value(value.text or "", where) for value in item.iterfind("values/value")]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise AntennaError(f"{where}: {rule} has no shape")
        box = db.DBox()
        for found in boxes:
            box += found
        violations.append(Violation(rule, place, box, categories[rule]))
    return violations


def judge(gds, out):
    """Run the deck on a GDS, print each violation and return the exit code."""
    kit = tech.load()
    files = kit_files(kit)
    gds = Path(gds).resolve()
    cell, gates = read_gds(gds, kit)
    print(f"antenna rules of {cell}: {gds} with {files['deck']}", flush=True)
    report = run_deck(files, gds, cell, Path(out).resolve())

    # Print every violation, then the verdict
    violations = read_report(report, cell)
    for violation in violations:
        print(violation.line())
    if violations:
        print(f"ANTENNA FAIL {cell}: {plural(len(violations), 'violation')}")
        return FAIL
    print(f"ANTENNA PASS {cell}: {len(RULES)} rules, 0 violations on {plural(gates, 'gate')}")
    return PASS


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise AntennaError(f"usage: python -m manhattan.checks.antenna GDS [--out DIR]: {message}")


def main(argv=None):
    parser = Parser(prog="python -m manhattan.checks.antenna",
                    description="Run the kit's antenna rules on a GDS top cell.")
    parser.add_argument("gds", help="GDS with one top cell")
    parser.add_argument("--out", default="build/antenna", help="folder of the report and logs")

    # Report a crash as an error, never as a rule failure
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        return judge(args.gds, args.out)
    except (AntennaError, tech.KitError) as error:
        print(f"ANTENNA ERROR: {error}")
    except Exception as error:
        traceback.print_exc()
        print(f"ANTENNA ERROR: the script crashed with {type(error).__name__}: {error}")
    return ERROR


if __name__ == "__main__":
    sys.exit(main())
