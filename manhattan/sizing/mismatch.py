"""Pelgrom coefficients from the kit's mismatch models"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .lookup import read_header
from .tables import DEVICES, TableError, run_at_corner, run_ngspice

GENERATOR = "python -m manhattan.sizing.mismatch"
SIZE_COLUMNS = ("kind", "w_um", "l_um", "samples", "sigma_vt_mv", "sigma_beta_pct", "sigma_edge_pct")
FIT_COLUMNS = ("kind", "a_vt_mv_um", "a_beta_pct_um")

# Draw every size this many times, W as total width in um
SAMPLES = 200
SIZES = ((0.5, 0.5), (1.0, 0.5), (1.0, 1.0), (2.0, 1.0), (2.0, 2.0),
         (4.0, 2.0), (4.0, 4.0), (10.0, 2.0), (5.0, 8.0), (10.0, 4.0))

# Seed each type on its own, because equal seeds give both decks the same normal draws
SEEDS = {"nmos": 1, "pmos": 2}

# Reduce the sizes and samples for the small set of the unit tests
SMALL_SAMPLES = 100
SMALL_SIZES = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (10.0, 4.0))
MIN_SAMPLES = 50

# Read VTH near threshold in saturation and the current factor deep in the linear region
VTH_VGS = {"nmos": 0.25, "pmos": 0.35}
VTH_VDS = 0.6
BETA_VGS = 1.2
BETA_VDS = 0.05

# Read these per instance at each operating point
THRESHOLD = ("vth", "delvto", "factuo", "w", "l")
CURRENT = ("ids", "gm", "vth")

# Bound the slope of vth over delvto and the scatter of the sizes about each fit
SLOPE_RANGE = (0.9, 1.1)
WILD_VT = 0.3

# Allow β more scatter, because dw and dl add a part that does not scale with area
WILD_BETA = 0.6


@dataclass(frozen=True)
class Pelgrom:
    """Area mismatch of one device type, for one device of total width W."""
    kind: str
    a_vt_mv_um: float
    a_beta_pct_um: float

    def sigma_vt(self, w_um, l_um):
        """The standard deviation of VTH in V."""
        return self.a_vt_mv_um * 1e-3 / _root_area(w_um, l_um)

    def sigma_beta(self, w_um, l_um):
        """The standard deviation of the current factor as a fraction."""
        return self.a_beta_pct_um * 1e-2 / _root_area(w_um, l_um)


def _root_area(w_um, l_um):
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"W = {w_um} um and L = {l_um} um must both be positive")
    return math.sqrt(w_um * l_um)


def instance(size, k):
    return f"xm{size}_{k}"


def vector(device, size, k, quantity):
    return f"@n.{instance(size, k)}.n{DEVICES[device]}[{quantity}]"


def pelgrom_deck(corner, device, sizes=SIZES, samples=SAMPLES):
    """An operating-point deck of many instances of every size at the corner's mismatch section."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"Pelgrom sample of {model} at corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}_mismatch",
             f".option seed={SEEDS[device]}",
             f".temp {corner['temp']}",
             f"vg g 0 {sign * VTH_VGS[device]}", f"vd d 0 {sign * VTH_VDS}", "vs s 0 0", "vb b 0 0"]
    for s, (w, l) in enumerate(sizes):
        lines += [f"{instance(s, k)} d g s b {model} w={w}u l={l}u ng=1" for k in range(samples)]

    # Write one file per size and operating point, each instance's quantities side by side
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "op"]
    for s in range(len(sizes)):
        lines.append(f"wrdata threshold_{s}.txt " + " ".join(
            vector(device, s, k, q) for k in range(samples) for q in THRESHOLD))
    lines += [f"alter vg dc = {sign * BETA_VGS}", f"alter vd dc = {sign * BETA_VDS}", "op"]
    for s in range(len(sizes)):
        lines.append(f"wrdata current_{s}.txt " + " ".join(
            vector(device, s, k, q) for k in range(samples) for q in CURRENT))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(path, device, size, samples, quantities):
    """One op file as an array of instances by quantities."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [vector(device, size, k, q) for k in range(samples) for q in quantities]
    if len(lines) != 2 or lines[0][1:] != names or len(lines[1]) != 1 + len(names):
        raise TableError(f"{path.name} does not hold one row of {len(names)} named values")
    try:
        values = np.array(lines[1][1:], dtype=float)
    except ValueError:
        raise TableError(f"{path.name} has a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path.name} has a value that is not finite")
    return values.reshape(samples, len(quantities))


def size_sigmas(device, threshold, current):
    """σ(VTH) in mV, σ(β) and σ(ΔW/W − ΔL/L) in % of one size's instances."""
    vth, delvto, factuo, w, l = threshold.T
    ids, gm, vth_linear = current.T
    samples = len(vth)
    if samples < MIN_SAMPLES:
        raise TableError(f"{device} has {samples} instances of a size, fewer than {MIN_SAMPLES}")

    # Demand a separate draw for every instance
    for name, values in (("delvto", delvto), ("factuo", factuo), ("vth", vth)):
        if len(np.unique(values)) != samples:
            raise TableError(f"{device} instances share a value of {name}, so they are not independent draws")

    # Demand that the op-point vth follow delvto
    slope = np.polyfit(delvto, vth, 1)[0]
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise TableError(f"{device} vth moves {slope:.3f} V per V of delvto, outside {SLOPE_RANGE}")

    # Remove the VTH part of the current through each instance's gm/ID
    ids = np.abs(ids)
    if np.any(ids <= 0):
        raise TableError(f"{device} has an instance without current at |VGS| = {BETA_VGS} V")
    beta = ids / ids.mean() - 1 + gm / ids * (vth_linear - vth_linear.mean())
    edge = w / w.mean() - l / l.mean()
    return 1e3 * np.std(vth, ddof=1), 1e2 * np.std(beta, ddof=1), 1e2 * np.std(edge, ddof=1)


def fit(areas, sigmas, what="sigma", wild=WILD_VT):
    """The coefficient of σ = A/sqrt(W·L) by least squares through the origin."""
    x = 1 / np.sqrt(np.asarray(areas, dtype=float))
    sigmas = np.asarray(sigmas, dtype=float)
    if len(x) < 2 or len(x) != len(sigmas):
        raise TableError(f"a fit of {what} needs two sizes or more, one sigma each")
    coefficient = float(np.sum(sigmas * x) / np.sum(x * x))
    if not coefficient > 0:
        raise TableError(f"the fit of {what} gives a coefficient of {coefficient:.4g}")

    # Reject a size that lies far from the line
    scatter = sigmas / (coefficient * x) - 1
    worst = int(np.argmax(np.abs(scatter)))
    if abs(scatter[worst]) > wild:
        raise TableError(f"{what} at W·L = {areas[worst]:g} um^2 lies {100 * scatter[worst]:+.0f} % "
                         f"from the fit, beyond {100 * wild:.0f} %")
    return coefficient


def measure(corner, device, out, sizes=SIZES, samples=SAMPLES):
    """Rows of kind, size, samples and sigmas of one device type from one ngspice run."""
    if samples < MIN_SAMPLES:
        raise TableError(f"{samples} instances a size are fewer than {MIN_SAMPLES}")
    folder = Path(out) / "runs" / f"{corner['name']}_{device}_pelgrom"
    run_ngspice(pelgrom_deck(corner, device, sizes, samples), folder)
    rows = []
    for s, (w, l) in enumerate(sizes):
        threshold = read_point(folder / f"threshold_{s}.txt", device, s, samples, THRESHOLD)
        current = read_point(folder / f"current_{s}.txt", device, s, samples, CURRENT)
        rows.append((device, w, l, samples) + size_sigmas(device, threshold, current))
        print(f"{device} W {w} um L {l} um: sigma VTH {rows[-1][4]:.3f} mV, "
              f"beta {rows[-1][5]:.3f} %, edge {rows[-1][6]:.3f} %")
    return rows


def coefficients(rows):
    """A_VT in mV·um and A_β in %·um of each type in the rows."""
    found = {}
    for device in DEVICES:
        mine = [row for row in rows if row[0] == device]
        areas = [row[1] * row[2] for row in mine]
        found[device] = Pelgrom(device, fit(areas, [row[4] for row in mine], f"{device} sigma VTH"),
                                fit(areas, [row[5] for row in mine], f"{device} sigma beta", WILD_BETA))
    return found


def write_pelgrom(path, corner, rows, fitted, samples=SAMPLES, small=False):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    command = f"{GENERATOR} --corner {corner['name']}" + (" --small" if small else "")
    text = [f"# pelgrom table written by {command}; do not edit",
            f"# corner {corner['name']} process {corner['process']} temp {corner['temp']} "
            f"section mos_{corner['process']}_mismatch samples {samples} "
            + " ".join(f"{device}_seed {seed}" for device, seed in SEEDS.items()),
            " ".join(SIZE_COLUMNS)]
    text += [" ".join([row[0]] + [f"{x:.6g}" for x in row[1:]]) for row in rows]
    text += [" ".join(FIT_COLUMNS)]
    text += [f"{found.kind} {found.a_vt_mv_um:.6g} {found.a_beta_pct_um:.6g}" for found in fitted.values()]
    path.write_text("\n".join(text) + "\n")
    return path


def read_pelgrom(path, corner):
    """The fitted Pelgrom coefficients of nmos and pmos at one corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the table {path} is missing; run make tables")
    meta, names, body = read_header(path)
    if meta["corner"] != corner:
        raise TableError(f"{path} holds corner {meta['corner']}, not {corner}")
    if tuple(names) != SIZE_COLUMNS:
        raise TableError(f"{path} has columns {' '.join(names)}, not {' '.join(SIZE_COLUMNS)}")
    lines = [line.split() for line in body if line.strip()]
    if tuple(FIT_COLUMNS) not in [tuple(line) for line in lines]:
        raise TableError(f"{path} has no line '{' '.join(FIT_COLUMNS)}'")
    split = [tuple(line) for line in lines].index(FIT_COLUMNS)

    # Check every size row, then take the coefficients
    for line in lines[:split]:
        _numbers(path, line, len(SIZE_COLUMNS))
        if float(line[3]) < MIN_SAMPLES:
            raise TableError(f"{path} has a size of {line[3]} samples, fewer than {MIN_SAMPLES}")
    found = {}
    for line in lines[split + 1:]:
        a_vt, a_beta = _numbers(path, line, len(FIT_COLUMNS))
        if line[0] in found:
            raise TableError(f"{path} fits {line[0]} twice")
        if not (a_vt > 0 and a_beta > 0):
            raise TableError(f"{path} has a coefficient of {line[0]} that is not positive")
        found[line[0]] = Pelgrom(line[0], a_vt, a_beta)
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise TableError(f"{path} has no fit of {' or '.join(missing)}")
    return found


def _numbers(path, line, width):
    """The numbers after the kind of one line, which must be nmos or pmos."""
    if len(line) != width or line[0] not in DEVICES:
        raise TableError(f"{path} has a line that is not a kind and {width - 1} numbers: {' '.join(line)}")
    try:
        values = [float(x) for x in line[1:]]
    except ValueError:
        raise TableError(f"{path} has a value that is not a number: {' '.join(line)}") from None
    if not all(math.isfinite(x) for x in values):
        raise TableError(f"{path} has a value that is not finite: {' '.join(line)}")
    return values


def build(corner, out, small=False):
    """Run both device types at one corner and write the sigmas and their fits."""
    sizes, samples = (SMALL_SIZES, SMALL_SAMPLES) if small else (SIZES, SAMPLES)
    rows = []
    for device in DEVICES:
        rows += measure(corner, device, out, sizes, samples)
    fitted = coefficients(rows)
    for found in fitted.values():
        print(f"{found.kind}: A_VT {found.a_vt_mv_um:.3f} mV um, A_beta {found.a_beta_pct_um:.3f} % um")
    return write_pelgrom(Path(out) / f"{corner['name']}_pelgrom.txt", corner, rows, fitted,
                         samples, small)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Pelgrom coefficients of both device types.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", default="signoff/ctia.limits.toml")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--small", action="store_true",
                        help=f"draw {SMALL_SAMPLES} instances of {len(SMALL_SIZES)} sizes")
    args = parser.parse_args(argv)
    return run_at_corner(parser, args, lambda corner: build(corner, args.out, args.small))


if __name__ == "__main__":
    sys.exit(main())
