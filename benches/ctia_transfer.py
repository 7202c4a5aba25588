"""Post script of ctia_transfer"""

import argparse
import os
import sys
from pathlib import Path

from manhattan.ctia.transfer import LOG, read_run


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compute the CTIA transfer's INL from a run")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--sizing", type=Path, default=Path("sizing/ctia.toml"))
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("give --dir or set SIGNOFF_DIR")
    print(f"ctia_transfer: reading {args.dir}")
    try:
        result, _ = read_run(args.dir, args.sizing)
    except (ValueError, OSError, KeyError) as problem:
        print(f"ctia_transfer: cannot compute the transfer: {problem}", file=sys.stderr)
        return 1

    # Give the reason before the figure when a guard trips
    for reason in result.reasons:
        line = f"ctia_transfer: guard: {reason}"
        print(line)
        with (Path(args.dir) / LOG).open("a") as log:
            log.write(line + "\n")
    if result.reasons:
        print("ctia_transfer: inl_pct is the largest deviation from the ideal line through vref")
    for name, value in result._asdict().items():
        if name != "reasons":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
