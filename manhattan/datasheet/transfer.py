"""ctia_transfer plots"""

import argparse
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..ctia.transfer import HIGH_END, LOW_END, RANGE, TransferError, read_run
from .plots import COLOURS, CORNERS, DPI, SIZE_IN, DatasheetError, finish

BENCH = "ctia_transfer"
TRANSFER = "ctia_transfer.png"
INL = "ctia_transfer_inl.png"
SETS = {"from the dark": ("o", False), "lit": ("x", True)}
INL_LIMIT_PCT = 0.5

# Draw the corners of the sign-off run, the fast, hot, low-supply crossing among them
TRANSFER_CORNERS = (*CORNERS, "ff_hot_low")
TRANSFER_COLOURS = {**COLOURS, "ff_hot_low": "tab:purple"}


def read_corners(spec, sizing, corners=TRANSFER_CORNERS):
    """Each corner's figures and points from the spec folder of a signoff run."""
    found = {}
    for corner in corners:
        folder = Path(spec) / BENCH / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder} is missing, so corner {corner} was not run")
        try:
            found[corner] = read_run(folder, sizing)
        except TransferError as problem:
            raise DatasheetError(f"{folder}: {problem}") from None
    return found


def deviations(result, points):
    """Each point's deviation from the joint fit, in % of the 0.6 V range."""
    line = result.slope_mv_per_na * 1e6 * points.difference + result.intercept_mv * 1e-3
    return (points.value - line) / RANGE * 100


def save(figure, axes, bound, label, title, path):
    """Mark ± bound, label the axes and write the PNG."""
    for level in (-bound, bound):
        axes.axhline(level, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("photocurrent difference I(k) − I(k−1) (nA)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.grid(True, lw=0.4)
    axes.legend(fontsize=7)
    FigureCanvasAgg(figure).print_png(path)


def draw(corners, folder):
    """Write the transfer and the INL plots, one curve of each sweep per corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Draw the output against the input difference
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.add_subplot()
    for corner, (result, points) in corners.items():
        for name, (marker, lit) in SETS.items():
            chosen = points.lit == lit
            axes.plot(points.difference[chosen] * 1e9, points.value[chosen] * 1e3, marker, ms=4,
                      color=TRANSFER_COLOURS[corner], fillstyle="none", label=f"{corner}, {name}")
    save(figure, axes, RANGE / 2 * 1e3, "out − vref at readout (mV)",
         "CTIA difference transfer, ends at vref ± 0.3 V", folder / TRANSFER)

    # Draw each point's deviation from its corner's line over the fitted points
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axes = figure.add_subplot()
    for corner, (result, points) in corners.items():
        fitted = (points.point >= LOW_END) & (points.point <= HIGH_END)
        deviation = deviations(result, points)
        for name, (marker, lit) in SETS.items():
            chosen = fitted & (points.lit == lit)
            label = f"{corner}, {name}" + ("" if lit else f", inl_pct {result.inl_pct:.3f}")
            axes.plot(points.difference[chosen] * 1e9, deviation[chosen], marker, ms=4,
                      color=TRANSFER_COLOURS[corner], fillstyle="none", label=label)
    save(figure, axes, INL_LIMIT_PCT, "deviation from the fitted line (% of 0.6 V)",
         "CTIA INL over both range ends, both sweeps and parities in one fit", folder / INL)
    return [folder / TRANSFER, folder / INL]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ctia_transfer plots of a signoff run")
    parser.add_argument("--spec", type=Path, required=True,
                        help="the spec folder of a signoff run or sim, which holds ctia_transfer/CORNER")
    parser.add_argument("--sizing", type=Path, default=Path("sizing/ctia.toml"))
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    def write():
        corners = read_corners(args.spec, args.sizing)
        for corner, (result, _) in corners.items():
            print(f"{corner}: inl_pct {result.inl_pct:.4f}, swap_error_mv {result.swap_error_mv:.3f}")
        return draw(corners, args.out)
    return finish("ctia_transfer plots", write)


if __name__ == "__main__":
    sys.exit(main())
