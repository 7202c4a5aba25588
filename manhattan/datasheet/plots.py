"""ota_loop plots"""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

BENCH = "ota_loop"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
VREF = 0.57
RANGE_ENDS = (VREF - 0.31, VREF + 0.31)
BODE = "ota_loop_bode.png"
TRANSFER = "ota_loop_transfer.png"
SIZE_IN = (6.4, 5.6)
DPI = 90
CROSSINGS = "signoff/crossings.toml"

# Name each netlist kind that signoff writes in a values.csv
NETLISTS = {"layout": "after extraction", "schematic": "on the schematic"}


class DatasheetError(Exception):
    """A missing or garbled input, named in the message."""


def read_wrdata(path):
    """The x column and the two curves of a two-vector wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")

    # Parse every line as four numbers
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number} is garbled: {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number} needs four finite numbers, not {line.strip()!r}")
        rows.append(values)

    # Hold both x columns equal and rising
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds {len(rows)} lines, fewer than two")
    data = np.array(rows)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise DatasheetError(f"{path}: the first and third columns differ, so it is not one sweep")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the sweep column does not rise")
    return data[:, 0], data[:, 1], data[:, 3]


def read_corner(spec, corner):
    """The AC and DC curves of one corner folder of a sim run."""
    folder = Path(spec) / BENCH / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so corner {corner} was not run")
    frequency, gain_db, margin = read_wrdata(folder / "ota_loop_ac.txt")
    if frequency[0] <= 0:
        raise DatasheetError(f"{folder / 'ota_loop_ac.txt'}: frequencies must be positive")
    inn, output, slope = read_wrdata(folder / "ota_loop_dc.txt")
    return {"frequency": frequency, "gain_db": gain_db, "margin": margin,
            "inn": inn, "output": output, "slope": slope}


def unity_crossing(frequency, gain_db):
    """The first frequency where the loop gain falls through 0 dB, or None."""
    for i in range(1, len(gain_db)):
        if gain_db[i - 1] >= 0 > gain_db[i]:
            share = gain_db[i - 1] / (gain_db[i - 1] - gain_db[i])
            low, high = np.log10(frequency[i - 1]), np.log10(frequency[i])
            return 10 ** (low + share * (high - low))
    return None


def revision(root=".", outputs=()):
    """The short commit of root, and whether its tree differs, outputs apart."""
    def git(*arguments):
        run = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        if run.returncode != 0:
            raise DatasheetError(f"git {' '.join(arguments)} failed in {root}: {run.stderr.strip()}")
        return run.stdout

    # Leave the datasheet's own outputs out, so a rewrite does not dirty the next one
    top = Path(git("rev-parse", "--show-toplevel").strip()).resolve()
    excluded = []
    for output in outputs:
        path = Path(output).resolve()
        if path.is_relative_to(top):
            excluded.append(f":(exclude){path.relative_to(top)}")
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", str(top), *excluded).strip()
    return f"commit {commit} with uncommitted changes" if changed else f"commit {commit}"


def run_name(spec):
    """The configuration and bench of a sim folder, from its NAME.sim.BENCH name."""
    folder = Path(spec).resolve().parent.name
    name, marker, bench = folder.rpartition(".sim.")
    if not marker:
        raise DatasheetError(f"{spec} is not the spec folder of a signoff sim run (NAME.sim.BENCH/spec)")
    return name, bench


def one_netlist(kinds, what, path):
    """The one netlist kind of a row or a run, known to the datasheet."""
    kinds = sorted(set(kinds))
    unknown = [kind for kind in kinds if kind not in NETLISTS]
    if not kinds:
        raise DatasheetError(f"{path}: {what} holds no records")
    if unknown:
        raise DatasheetError(f"{path}: {what} has netlist {unknown[0]!r}, which is neither "
                             f"{' nor '.join(NETLISTS)}")
    if len(kinds) != 1:
        raise DatasheetError(f"{path}: {what} mixes {' and '.join(kinds)} records, "
                             f"and must hold one netlist kind")
    return kinds[0]


def sim_netlist(spec):
    """The netlist kind of every record of a sim run's values.csv."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if "netlist" not in (reader.fieldnames or []):
            raise DatasheetError(f"{path} is garbled: no netlist column in {reader.fieldnames}")
        kinds = [record["netlist"] for record in reader]
    return one_netlist(kinds, "the run", path)


def configuration(config, name, root="."):
    """The path of the configuration that signoff ran as name, held to its name."""
    path = Path(root) / config
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        named = tomllib.loads(path.read_text()).get("name", path.stem)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is garbled ({error})") from None
    if named != name:
        raise DatasheetError(f"{path} configures {named!r}, but the run is of {name!r}")
    return Path(config).as_posix()


def sim_command(config, netlist):
    """The signoff sim command line of an ota_loop run on this netlist kind."""
    return f"signoff sim {config} {BENCH}" + " --schematic" * (netlist == "schematic")


def sim_note(config, netlist):
    """The sim command with the netlists it ran on, for a picture's footer."""
    return f"{sim_command(config, netlist)} ({NETLISTS[netlist]})"


def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.4", ha="left", va="bottom")


def draw_bode(curves, path, note):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    upper, lower = figure.subplots(2, 1, sharex=True)

    # Draw gain and margin curve at each corner
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        upper.semilogx(curve["frequency"], curve["gain_db"], color=colour, lw=1.2, label=corner)
        lower.semilogx(curve["frequency"], curve["margin"], color=colour, lw=1.2, label=corner)

        # Mark the unity-gain frequency
        crossing = unity_crossing(curve["frequency"], curve["gain_db"])
        if crossing is not None:
            margin = np.interp(np.log10(crossing), np.log10(curve["frequency"]), curve["margin"])
            for axes in (upper, lower):
                axes.axvline(crossing, color=colour, lw=0.8, ls=":")
            upper.plot([crossing], [0], "o", color=colour, ms=4)
            lower.plot([crossing], [margin], "o", color=colour, ms=4)

    # Label axes and the 0 dB line
    upper.axhline(0, color="k", lw=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("ota_loop, unity feedback into 0.5 pF (dots at the unity-gain frequency)",
                    fontsize=9)
    upper.legend(fontsize=8)
    lower.set_ylabel("180° + loop phase (°)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="major", lw=0.4)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    FigureCanvasAgg(figure).print_png(path)
    return Path(path)


def draw_transfer(curves, path, note):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    left, right = figure.subplots(1, 2)

    # Draw output against inn and gain against output
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        left.plot((curve["inn"] - VREF) * 1e3, curve["output"], color=colour, lw=1.2, label=corner)
        rising = curve["slope"] > 0
        gain_db = np.full_like(curve["slope"], np.nan)
        gain_db[rising] = 20 * np.log10(curve["slope"][rising])
        right.plot(curve["output"], gain_db, color=colour, lw=1.2, label=corner)

    # Zoom in on the inputs that move the output across its range
    # The output swings fully within about a millivolt of inn, so the whole sweep is one step.
    moving = [(curve["inn"][(curve["output"] > RANGE_ENDS[0] - 0.1) & (curve["output"] < RANGE_ENDS[1] + 0.1)]
               - VREF) * 1e3 for curve in curves.values()]
    moving = np.concatenate(moving)
    if moving.size:
        pad = max(0.5 * (moving.max() - moving.min()), 0.05)
        left.set_xlim(moving.min() - pad, moving.max() + pad)

    # Mark both range ends
    for end, words in zip(RANGE_ENDS, ("vref − 0.31 V", "vref + 0.31 V")):
        left.axhline(end, color="k", lw=0.8, ls="--")
        left.text(left.get_xlim()[0], end, f" {words}", fontsize=7, va="bottom")
        right.axvline(end, color="k", lw=0.8, ls="--")
    right.set_ylim(bottom=0)

    # Label axes
    left.set_xlabel("inn − vref (mV), inp at vref")
    left.set_ylabel("open-loop output (V)")
    right.set_xlabel("open-loop output (V)")
    right.set_ylabel("open-loop gain (dB)")
    left.legend(fontsize=8)
    figure.suptitle("ota_loop, open-loop DC sweep (dashed at the range ends)", fontsize=9)
    for axes in (left, right):
        axes.grid(True, lw=0.4)
    footer(figure, note)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    FigureCanvasAgg(figure).print_png(path)
    return Path(path)


def draw(spec, pictures, run, root="."):
    """Both plots of a sim run's tt, slow and fast corners, named after the run."""
    name, bench = run_name(spec)
    if bench != BENCH:
        raise DatasheetError(f"{spec} is a run of {bench}, not of {BENCH}")
    curves = {corner: read_corner(spec, corner) for corner in CORNERS}

    # Name the run in each picture
    pictures = Path(pictures)
    paths = (pictures / BODE, pictures / TRANSFER)
    note = f"Drawn at {revision(root, paths)} from {run}"
    pictures.mkdir(parents=True, exist_ok=True)
    return draw_bode(curves, paths[0], note), draw_transfer(curves, paths[1], note)


def finish(label, action):
    """Run one writing step and list what it wrote, or exit 2 on a missing or garbled input."""
    try:
        paths = action()
    except DatasheetError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m manhattan.datasheet.plots",
                                     description="Draw the ota_loop plots of a signoff sim run.")
    parser.add_argument("--sim", required=True, help="spec folder of an ota_loop sim run")
    parser.add_argument("--out", default="doc/pictures", help="picture folder")
    parser.add_argument("--config", default=CROSSINGS, help="configuration that the sim run was of")
    args = parser.parse_args(argv)

    def action():
        config = configuration(args.config, run_name(args.sim)[0])
        return draw(args.sim, args.out, sim_note(config, sim_netlist(args.sim)))

    return finish("datasheet plots", action)


if __name__ == "__main__":
    sys.exit(main())
