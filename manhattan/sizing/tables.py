"""gm/ID lookup tables from ngspice"""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

GENERATOR = "python -m manhattan.sizing.tables"
KIT = "ihp-sg13g2"
SPICEINIT = Path("libs.tech/ngspice/.spiceinit")

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "vth")
COLUMNS = ("l_um", "vsb", "vds", "vgs") + QUANTITIES

# Set the grid of the full tables, lengths in um and voltages as magnitudes in V
L_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0)
VGS = tuple(round(0.01 * k, 2) for k in range(121))
VDS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2)
VSB = (0.0, 0.4)

# Draw the sweeps at a finger width in the middle of the OTA's fingers
# ID/W of sg13_lv_nmos at L = 2 um in weak inversion rises by about 13 % from 1 to 1.8 um
# fingers, and the pair and the long groups now use fingers of 1.5 to 1.8 um.
W_UM = 1.5

# Read the flicker density at 10 Hz over VGS, at VDS = 0.3 V and VSB = 0
FLICKER_VGS = tuple(round(0.1 + 0.05 * k, 2) for k in range(13))
FLICKER_VDS = 0.3
FLICKER_HZ = 10.0
FLICKER_COLUMNS = ("l_um", "vgs", "flicker_v2um2")

# Reduce the grid for the small tables of the unit tests
SMALL_L_UM = (1.0, 2.0, 3.0, 4.0, 6.0)
SMALL_VGS_TOP = 0.7

# Solve the area and edge terms from two cap_cmim plates
CMIM_PLATES = ((10.0, 10.0), (20.0, 5.0))

# Judge these crossings beside the specification's corners
CROSSINGS = {"slow_cap_bcs": {"from": "slow", "cap": "bcs"}}


class TableError(Exception):
    """A table that is missing, incomplete or cannot be read."""


def corners(limits="signoff/ctia.limits.toml"):
    """The specification's corners and the sizing's crossings, by name."""
    path = Path(limits)
    if not path.is_file():
        raise TableError(f"the limits file {path} is missing")
    found = {c["name"]: c for c in tomllib.loads(path.read_text()).get("corner", [])}
    if not found:
        raise TableError(f"{path} has no [[corner]]")
    for name, crossing in CROSSINGS.items():
        found[name] = dict(found[crossing["from"]], name=name, cap=crossing["cap"])
    return found


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set, so the kit's models cannot be read")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TableError(f"kit {KIT} is not installed under {root}")
    return path


def mos_deck(corner, device):
    """A DC sweep deck of one device type at all lengths and both VSB values."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"gm/ID sweep of {model} at corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0", "vs s 0 0"]
    for k, l in enumerate(L_UM):
        lines.append(f"xm{k} d g s b {model} w={W_UM}u l={l}u ng=1")

    # Sweep VGS inside loops over VSB and VDS
    saved = " ".join(f"@n.xm{k}.n{model}[{q}]" for k in range(len(L_UM))
                     for q in ("ids", "gm", "gds", "gmb", "cgg", "vth"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", f"save {saved}"]
    for i, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb}")
        for j, vds in enumerate(VDS):
            lines += [f"alter vd dc = {sign * vds}",
                      f"dc vg 0 {sign * VGS[-1]} {sign * 0.01}",
                      f"wrdata sweep_{i}_{j}.txt {saved}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_deck(corner, device):
    """A .noise deck of one device per length over the flicker VGS grid."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"flicker noise of {model} at corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}"]
    for k, l in enumerate(L_UM):
        lines += [f"vg{k} g{k} 0 dc 0 ac 1", f"vd{k} d{k} 0 {sign * FLICKER_VDS}",
                  f"xm{k} d{k} g{k} 0 0 {model} w={W_UM}u l={l}u ng=1",
                  f"h{k} o{k} 0 vd{k} 1"]

    # Read the drain current noise through a 1 ohm transresistance, referred to the gate
    lines += [".control", "set num_threads=1"]
    for vgs in FLICKER_VGS:
        for k in range(len(L_UM)):
            lines += [f"alter vg{k} dc = {sign * vgs}",
                      f"noise v(o{k}) vg{k} dec 1 {FLICKER_HZ:g} {10 * FLICKER_HZ:g}",
                      "setplot previous", "print inoise_spectrum[0]", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flicker_rows(stdout, lengths=L_UM, vgs_top=VGS[-1]):
    """Rows of length, VGS and gate-referred flicker density at 1 Hz times W·L."""
    values = []
    for line in stdout.splitlines():
        if line.startswith("inoise_spectrum[0]"):
            try:
                values.append(float(line.split("=")[1]))
            except (IndexError, ValueError):
                raise TableError(f"ngspice printed a garbled noise line: {line!r}") from None
    expected = len(FLICKER_VGS) * len(L_UM)
    if len(values) != expected or not all(np.isfinite(v) and v > 0 for v in values):
        raise TableError(f"ngspice printed {len(values)} of {expected} positive noise densities")
    rows = []
    for i, vgs in enumerate(FLICKER_VGS):
        for k, l in enumerate(L_UM):
            if l in lengths and vgs <= vgs_top + 1e-9:
                rows.append((l, vgs, values[i * len(L_UM) + k] ** 2 * FLICKER_HZ * W_UM * l))
    return sorted(rows)


def cmim_deck(corner):
    """An AC deck that measures two cap_cmim plates at the corner's cap section."""
    lines = [f"cap_cmim plates at corner {corner['name']}",
             f".lib cornerCAP.lib cap_{corner['cap']}",
             f".temp {corner['temp']}",
             "va p 0 dc 0 ac 1"]
    for k, (w, l) in enumerate(CMIM_PLATES):
        lines += [f"v{k} p t{k} dc 0", f"xc{k} t{k} 0 cap_cmim w={w}u l={l}u"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"print imag(i(v{k}))/(2*pi*1meg)" for k in range(len(CMIM_PLATES))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, minutes=5):
    """Run one deck in its own folder with the kit's .spiceinit."""
    root = kit_root()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(root / SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice did not finish in {minutes} minutes in {folder}") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise TableError(f"ngspice failed in {folder}; see {folder / 'ngspice.log'}")
    return done.stdout


def read_sweep(path, count):
    """Rows of one wrdata file: VGS, then six values for each length."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    width = 1 + 6 * count
    if len(rows) != len(VGS) or any(len(row) != width for row in rows):
        raise TableError(f"{path.name} does not hold {len(VGS)} rows of {width} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TableError(f"{path.name} has a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path.name} has a value that is not finite")
    return data


def mos_rows(folder, device, lengths=L_UM, vgs_top=VGS[-1]):
    """Table rows from the sweep files of one device type, on all or part of the grid."""
    sign = 1 if device == "nmos" else -1
    rows = []
    for i, vsb in enumerate(VSB):
        for j, vds in enumerate(VDS):
            data = read_sweep(Path(folder) / f"sweep_{i}_{j}.txt", len(L_UM))
            vgs = np.round(sign * data[:, 0], 4) + 0.0
            for k, l in enumerate(L_UM):
                if l not in lengths:
                    continue
                ids, gm, gds, gmb, cgg, vth = (data[:, 1 + 6 * k + q] for q in range(6))
                ids = np.abs(ids)
                if np.any(ids <= 0):
                    raise TableError(f"{device} at l={l} um has a current of zero")
                for v, row in zip(vgs, zip(ids / W_UM, gm / ids, gds / ids, gmb / ids,
                                           cgg / W_UM, np.abs(vth))):
                    if v <= vgs_top + 1e-9:
                        rows.append((l, vsb, vds, v) + row)
    return rows


def cmim_densities(stdout):
    """Area and edge capacitance per um^2 and per um from the two plates."""
    values = []
    for line in stdout.splitlines():
        if "imag(i(v" in line and "=" in line:
            try:
                values.append(float(line.split("=")[1]))
            except ValueError:
                raise TableError(f"ngspice printed a garbled capacitance line: {line!r}") from None
    if len(values) != len(CMIM_PLATES):
        raise TableError(f"ngspice printed {len(values)} of {len(CMIM_PLATES)} capacitances")
    matrix = np.array([(w * l, 2 * (w + l)) for w, l in CMIM_PLATES])
    area, edge = np.linalg.solve(matrix, np.abs(values))
    return area, edge


def header(corner, device, small=False, what="table"):
    command = f"{GENERATOR} --corner {corner['name']} --device {device}" + (" --small" if small else "")
    return [f"# {device} {what} written by {command}; do not edit",
            f"# corner {corner['name']} process {corner['process']} temp {corner['temp']} "
            f"cap {corner['cap']} w_um {W_UM}"]


def write_mos(path, corner, device, rows, small=False):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = header(corner, device, small) + [" ".join(COLUMNS)]
    text += [" ".join(f"{x:.6g}" for x in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def write_flicker(path, corner, device, rows, small=False):
    path = Path(path)
    text = header(corner, device, small, "flicker table") + [" ".join(FLICKER_COLUMNS)]
    text += [" ".join(f"{x:.6g}" for x in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def write_cmim(path, corner, area, edge):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = header(corner, "cmim") + ["area_per_um2 edge_per_um", f"{area:.6g} {edge:.6g}"]
    path.write_text("\n".join(text) + "\n")
    return path


def build(corner, device, out, small=False):
    """Run the sweep of one device type at one corner and write its table."""
    out = Path(out)
    folder = out / "runs" / f"{corner['name']}_{device}"
    grid = {"lengths": SMALL_L_UM, "vgs_top": SMALL_VGS_TOP} if small else {}
    if device == "cmim":
        area, edge = cmim_densities(run_ngspice(cmim_deck(corner), folder))
        return write_cmim(out / f"{corner['name']}_cmim.txt", corner, area, edge)
    # Write the flicker table beside the main table of the device
    run_ngspice(mos_deck(corner, device), folder)
    noise = run_ngspice(flicker_deck(corner, device), out / "runs" / f"{corner['name']}_{device}_flicker")
    path = write_mos(out / f"{corner['name']}_{device}.txt", corner, device,
                     mos_rows(folder, device, **grid), small)
    write_flicker(out / f"{corner['name']}_{device}_flicker.txt", corner, device,
                  flicker_rows(noise, **grid), small)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build one gm/ID or cap_cmim table.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--device", required=True, choices=(*DEVICES, "cmim"))
    parser.add_argument("--limits", default="signoff/ctia.limits.toml")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--small", action="store_true",
                        help=f"keep L of {', '.join(map(str, SMALL_L_UM))} um and VGS up to {SMALL_VGS_TOP} V")
    args = parser.parse_args(argv)
    return run_at_corner(parser, args, lambda corner: build(corner, args.device, args.out, args.small))


def run_at_corner(parser, args, write):
    """Write one table at the corner that args names, and give the command's exit code."""
    try:
        found = corners(args.limits)
        if args.corner not in found:
            parser.error(f"unknown corner {args.corner}; known: {', '.join(found)}")
        path = write(found[args.corner])
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
