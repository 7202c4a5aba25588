"""Build layouts and netlists"""

import argparse
import sys
from pathlib import Path

from . import cells, tech
from .export import write_gds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS and schematic netlist of each cell.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in cells.CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    try:
        kit = tech.load(args.kit)
    except tech.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Write every cell's two views
    out = Path(args.out)
    for name in args.cells or cells.CELLS:
        spice = cells.schematic(name).write(out / "netlist" / f"{name}.spice")
        if not cells.has_layout(name):
            print(f"built {name}: {spice} (schematic only)")
            continue
        design, library = cells.layout(kit, name)
        gds = write_gds(design, out / "gds" / f"{name}.gds", kit, library)
        print(f"built {name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
