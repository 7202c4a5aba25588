"""MOS template area against the kit's PCell"""

import argparse
import importlib
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from contextlib import contextmanager, redirect_stdout

import klayout.db as db

from .. import tech
from ..cells import sized
from ..export.gds import Writer
from .layers import KitError

# PCell library of each kit: its Python folder under the kit, module, API folder and name
PCELLS = {
    "ihp-sg13g2": {
        "folder": "libs.tech/klayout/python",
        "module": "sg13g2_pycell_lib",
        "api": "pycell4klayout-api/source/python",
        "library": "SG13_dev",
        "models": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
    },
}

# The kit prints this warning once for each of its PCell modules
KIT_NOISE = "Python package 'psutil' not found"

ANSI = re.compile(r"\x1b\[[0-9;]*m")


def layer_names(kit):
    """{(gds layer, datatype): (name, purpose)} of every layer in the kit's layer properties."""
    path = kit.root / tech.KITS[kit.name]["properties"]
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"{path}: {error}") from None

    names = {}
    for properties in root.iter("properties"):
        name = re.fullmatch(r"(\w+)\.(\w+)", properties.findtext("name") or "")
        pair = re.fullmatch(r"(\d+)/(\d+)", properties.findtext("source") or "")
        if name and pair:
            names[(int(pair.group(1)), int(pair.group(2)))] = name.groups()
    return names


def drawn_box(layout, names, leave_out=()):
    """Bounding box in nm of every shape on a drawing layer of a layout's top cell, less leave_out."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise KitError(f"a layout to measure needs one top cell, not {len(tops)}")
    cell = tops[0]

    # Join the boxes of the drawing layers, where a Region leaves texts out
    found = db.Box()
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        if pair not in names:
            raise KitError(f"cell {cell.name} draws on {pair[0]}/{pair[1]}, "
                           "which the kit's layer properties do not name")
        name, purpose = names[pair]
        if purpose == "drawing" and name not in leave_out:
            found += region.bbox()

    if found.empty():
        raise KitError(f"cell {cell.name} has no drawn shapes to measure")
    return found


def area_um2(box):
    return box.width() * box.height() / 1e6


def ratio(template, pcell):
    """Template area over PCell area, from two boxes in nm."""
    if area_um2(template) <= 0 or area_um2(pcell) <= 0:
        raise KitError(f"cannot compare the areas of {template} and {pcell}")
    return area_um2(template) / area_um2(pcell)


def first_error(lines):
    """The first Python error line among what the kit printed, else its first line."""
    said = [line for line in lines if line and KIT_NOISE not in line]
    errors = [line for line in said if re.match(r"\w*Error: ", line)]
    return (errors or said or ["no message"])[0]


@contextmanager
def kit_output(lines):
    """Collect into lines what the kit's PCell code writes to standard output."""
    # Swap file descriptor 1 as well as sys.stdout, because KLayout's logger writes past sys.stdout
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile(mode="w+") as capture:
        os.dup2(capture.fileno(), 1)
        try:
            with redirect_stdout(capture):
                yield
        finally:
            capture.flush()
            os.dup2(saved, 1)
            os.close(saved)
            capture.seek(0)
            lines += [ANSI.sub("", line).strip() for line in capture.read().splitlines()]


def pcell(kit, params):
    """A layout that holds the kit's PCell of a MOS device of the template's parameters (nm)."""
    if kit.name not in PCELLS:
        raise KitError(f"no PCell library is known for kit {kit.name}")
    where = PCELLS[kit.name]
    folder = kit.root / where["folder"]
    if not (folder / where["module"]).is_dir():
        raise KitError(f"kit {kit.name} has no PCell library {where['module']} under {folder}")

    # Load the library, which registers itself with KLayout
    for path in (folder / where["api"], folder):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    lines = []
    try:
        with kit_output(lines):
            importlib.import_module(where["module"])
    except (ImportError, SystemExit) as error:
        reason = f"{first_error(lines)}, {error!r}"
        raise KitError(f"PCell library {where['module']} did not load ({reason})") from None
    if db.Library.library_by_name(where["library"]) is None:
        raise KitError(f"PCell library {where['module']} did not register {where['library']}")

    # Give the PCell the total width, which it splits over the fingers
    values = {"w": f"{params['w'] * params['nf']}n", "l": f"{params['l']}n", "ng": str(params["nf"])}
    layout = db.Layout()
    with kit_output(lines):
        cell = layout.create_cell(params["type"], where["library"], values)

    # Name the kit's first error for a PCell that drew nothing
    if cell is None:
        raise KitError(f"library {where['library']} has no PCell {params['type']}")
    if cell.is_empty():
        raise KitError(f"PCell {params['type']} with {values} drew nothing ({first_error(lines)})")

    # Pass on anything else the kit said, and check the model
    for line in lines:
        if line and KIT_NOISE not in line:
            print(f"kit: {line}", file=sys.stderr)
    model, expected = cell.pcell_parameters_by_name().get("model"), where["models"][params["type"]]
    if model != expected:
        raise KitError(f"PCell {params['type']} is model {model}, not {expected}")
    return layout


def template(kit, params):
    """A layout that holds the project's MOS template of the given parameters."""
    device = kit.templates["mos"].generate(name="M1", params={**params, "dummies": 0})
    writer = Writer(kit, {})
    writer.template_cell(device)
    return writer.layout


def measure(kit, params):
    """{(source, variant): box in nm} for the template and the PCell, with and without NWell."""
    names = layer_names(kit)
    layouts = {"template": template(kit, params), "pcell": pcell(kit, params)}
    return {(source, variant): drawn_box(layout, names, leave_out)
            for source, layout in layouts.items()
            for variant, leave_out in (("all", ()), ("no_nwell", ("NWell",)))}


def describe(box):
    return f"{box.width() / 1000:.2f} x {box.height() / 1000:.2f} um = {area_um2(box):.2f} um2"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the MOS template's area with the kit's PCell.")
    parser.add_argument("--group", default="fold", help="device group of ota_folded_cascode")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)

    # Read the kit and the group's size, then draw and measure both devices
    try:
        kit = tech.load(args.kit)
        params = sized("ota_folded_cascode", args.group)
        print(f"device: ota_folded_cascode.{args.group}, {params['type']}, "
              f"w = {params['w'] / 1000:.2f} um per finger, l = {params['l'] / 1000:.2f} um, "
              f"nf = {params['nf']}")
        boxes = measure(kit, params)
    except (KitError, ValueError, FileNotFoundError) as error:
        sys.exit(f"pcell_area: {error}")

    # Report both layer rules, NWell included first
    print("layers: every drawing layer, NWell included (second figure without NWell)")
    for source in ("template", "pcell"):
        print(f"{source}: {describe(boxes[(source, 'all')])}, "
              f"without NWell {describe(boxes[(source, 'no_nwell')])}")
    print(f"ratio = {ratio(boxes[('template', 'all')], boxes[('pcell', 'all')]):.2f}")
    print(f"ratio without NWell = "
          f"{ratio(boxes[('template', 'no_nwell')], boxes[('pcell', 'no_nwell')]):.2f}")


if __name__ == "__main__":
    main()
