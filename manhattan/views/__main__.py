"""Write the xschem symbols"""

import argparse
import sys
from pathlib import Path

from .. import cells
from .symbol import DIRECTIONS, PLACEMENT, write_symbol


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m manhattan.views",
                                     description="Write the xschem symbol of each cell that has one.")
    parser.add_argument("cells", nargs="*", help=f"cells to write (default: {', '.join(PLACEMENT)})")
    parser.add_argument("--out", default="build/views/symbols", help="symbol folder")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in PLACEMENT]
    if unknown:
        parser.error(f"no symbol for cells: {', '.join(unknown)}")

    # Write each symbol from its circuit description
    out = Path(args.out)
    for name in args.cells or PLACEMENT:
        path = write_symbol(cells.schematic(name), DIRECTIONS[name], out / f"{name}.sym")
        print(f"wrote {name}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
