"""Sizing of the OTA, its bias and the CTIA capacitors and switches"""

import argparse
import sys
from pathlib import Path

from . import checks, ctia, ota, switches
from .lookup import FlickerTable, MosTable, read_cmim
from .mismatch import read_pelgrom
from .tables import CROSSINGS, TableError, corners

GENERATOR = "python -m manhattan.sizing"
HEADER = f"# Written by {GENERATOR} from the gm/ID tables in build/tables; do not edit"
SWITCH_HEADER = f"# Switch sizes written by {GENERATOR} from the switch tables in build/tables"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Round each written figure, so that a rebuild writes the same text
# The injection rule comes before the general mV rule, because the first suffix that matches wins.
DECIMALS = {"kohm": 2, "injection_mv": 3, "db": 2, "deg": 1, "mhz": 3, "mv": 1, "uv": 1, "nv": 1,
            "ff": 2, "na": 3, "us": 3, "ua": 3, "beta": 4, "gm_id1": 2, "um2": 2, "mv_um": 3, "pct_um": 3}

ROLES = {
    "pair": "input pair, each side",
    "tail": "tail current source",
    "fold": "folding source, each side",
    "pmos_cascode": "PMOS cascode, each side",
    "nmos_cascode": "NMOS cascode, each side",
    "mirror": "NMOS mirror, each side",
    "diode_vbp": "reference diode, gives vbp",
    "source_vbn": "PMOS source at vbp that feeds diode_vbn",
    "source_vcn": "PMOS source at vbp that feeds diode_vcn",
    "diode_vbn": "NMOS diode, gives vbn",
    "sink_vcp": "NMOS sink at vbn that feeds diode_vcp",
    "diode_vcp": "PMOS cascode-bias diode, gives vcp",
    "diode_vcn": "NMOS cascode-bias diode, gives vcn",
}


def rounded(key, value):
    for suffix, decimals in DECIMALS.items():
        if key.endswith(suffix):
            return round(value, decimals)
    raise KeyError(f"no rounding rule for {key}")


def table_text(name, values):
    lines = [f"[{name}]"]
    for key, value in values.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        else:
            lines.append(f"{key} = {value}")
    return "\n".join(lines)


def device_values(name, size, current=None, gm_id=None):
    values = {"model": MODELS[size.kind], "role": ROLES[name], "w_um": size.w, "nf": size.nf,
              "l_um": size.l}
    if current is not None:
        values["id_ua"] = round(current * 1e6, 3)
    if gm_id is not None:
        values["gm_id_target"] = gm_id
    return values


def offset_values(sizes, point, pelgrom):
    """σ(Vos), each offset group's part and gate area, and the coefficients behind them."""
    sigma, parts = ota.offset(point, sizes, pelgrom)
    values = {"sigma_uv": sigma * 1e6, "limit_uv": ota.OFFSET_LIMIT * 1e6,
              "target_uv": ota.OFFSET_TARGET * 1e6}
    values.update({f"{name}_uv": part * 1e6 for name, part in parts.items()})
    values.update({f"{name}_area_um2": ota.gate_area(sizes[name]) for name in parts})
    for kind, coefficients in sorted(pelgrom.items()):
        values[f"{kind}_a_vt_mv_um"] = coefficients.a_vt_mv_um
        values[f"{kind}_a_beta_pct_um"] = coefficients.a_beta_pct_um
    return {key: rounded(key, value) for key, value in values.items()}


def ota_text(sizes, figures, corner_list, offset):
    parts = [HEADER, table_text("nominal", {
        name: rounded(name, current * 1e6) for name, current in (
            ("i_ref_ua", ota.I_REF), ("i_1_ua", ota.I_1), ("i_b_ua", ota.I_B), ("i_f_ua", ota.I_F),
            ("i_tail_ua", ota.I_TAIL))})]
    for name, group in ota.GROUPS.items():
        parts.append(table_text(f"ota_folded_cascode.{name}",
                                device_values(name, sizes[name], group.current, group.gm_id)))
    currents = {name: current for name, (_, current) in ota.MIRRORED.items()}
    currents.update({name: current for name, (_, _, current) in ota.CASCODE_BIAS.items()})
    for name, current in currents.items():
        parts.append(table_text(f"ota_bias.{name}", device_values(name, sizes[name], current)))
    for name in figures:
        values = {"vdd": corner_list[name]["vdd"], "temp": corner_list[name]["temp"]}
        values.update({k: rounded(k, v) for k, v in figures[name].items() if k in OTA_FIGURES})
        parts.append(table_text(f"corner.{name}", values))
    parts.append(table_text("offset", {"corner": ota.OFFSET_CORNER, **offset}))
    return "\n\n".join(parts) + "\n"


def ctia_text(units, figures, corner_list, switch_values, budgets):
    width, height = ctia.array_size()
    parts = [HEADER, table_text("capacitor", {
        "model": "cap_cmim", "unit_w_um": ctia.UNIT_W, "unit_l_um": ctia.UNIT_L,
        "unit_space_um": ctia.UNIT_SPACE, "array": ctia.ARRAY, "units_each": units,
        "array_width_um": round(width, 2), "array_height_um": round(height, 2)}),
        table_text("bench", {"vref": ota.VREF, "swing_v": ota.SWING, "t_half_us": ctia.T_HALF * 1e6,
                             "c_pd_ff": round(ctia.C_PD * 1e15, 1),
                             "c_load_ff": round(ota.C_LOAD * 1e15, 1)})]
    for name in figures:
        values = {"cap": corner_list[name]["cap"], "temp": corner_list[name]["temp"]}
        values.update({k: rounded(k, v) for k, v in figures[name].items() if k in CTIA_FIGURES})
        parts.append(table_text(f"corner.{name}", values))
    parts.append(SWITCH_HEADER)
    for role, values in switch_values.items():
        parts.append(table_text(f"switch.{role}", switch_text(values)))
    parts.append(table_text("budget", budgets))
    return "\n\n".join(parts) + "\n"


def switch_text(values):
    """One role's size as chosen and its figures rounded."""
    return {key: value if key in switches.SIZE_KEYS else rounded(key, value) for key, value in values.items()}


OTA_FIGURES = ("gain_db", "gain_low_edge_db", "gain_high_edge_db", "gain_edge_db", "ugbw_mhz",
               "fold_pole_mhz", "mirror_pole_mhz", "pm_deg", "idd_ua", "i_tail_ua", "i_f_ua",
               "i_b_ua", "i_b_low_ua", "bias_ua", "gm1_us", "gm_id1", "cin_ff",
               "noise_nv", "flicker_1hz_nv", "noise_1khz_nv", "foot_p_mv", "foot_n_mv",
               "input_cascode_vds_mv", "pair_source_mv")
CTIA_FIGURES = ("c_ff", "full_scale_na", "beta", "crossover_mhz", "edge_error_mv", "ktc_uv",
                "noise_ktc_uv", "noise_ota_uv", "noise_flicker_uv", "noise_uv", "dr_db")


def load(folder, corner_list):
    """The MOS tables and cap_cmim densities of every corner, and the Pelgrom coefficients."""
    folder = Path(folder)
    mos, cmim = {}, {}
    for name, corner in corner_list.items():
        tables = {kind: MosTable(folder / f"{name}_{kind}.txt") for kind in MODELS}
        tables.update({f"{kind}_flicker": FlickerTable(folder / f"{name}_{kind}_flicker.txt")
                       for kind in MODELS})
        for table in tables.values():
            if table.corner != name:
                raise TableError(f"{table.path} holds corner {table.corner}, not {name}")
        mos[name] = (tables, corner["vdd"])
        cmim[name] = read_cmim(folder / f"{name}_cmim.txt", name)
    pelgrom = read_pelgrom(folder / f"{ota.OFFSET_CORNER}_pelgrom.txt", ota.OFFSET_CORNER)
    return mos, cmim, pelgrom


def size(folder, limits):
    """Sizes, figures at every corner and the misses of the checks."""
    corner_list = corners(limits)
    rows = checks.spec_rows(limits)
    mos, cmim, pelgrom = load(folder, corner_list)

    # Size at the typical corner and search over the corners
    # The crossings are left out of the search, because each shares a corner's MOS tables.
    searched = {name: mos[name] for name in corner_list if name not in CROSSINGS}
    print(f"sizing the OTA at tt for σ(Vos) and searching the cascode-bias diodes over "
          f"{len(searched)} corners")
    sizes = ota.size_for_offset(searched, pelgrom, ota.OFFSET_CORNER)
    units = ctia.units_per_capacitor(*cmim["tt"])
    figures = {}
    for name, corner in corner_list.items():
        tables, vdd = mos[name]
        values = ota.evaluate(tables, sizes, vdd, corner["temp"])
        values.update(ctia.evaluate(*cmim[name], units, values, corner["temp"]))
        figures[name] = values

    # Judge σ(Vos) at the corner of the Pelgrom coefficients
    tables, vdd = mos[ota.OFFSET_CORNER]
    offset = offset_values(sizes, ota.operating_point(tables, sizes, vdd, ota.VREF), pelgrom)
    misses = checks.all_misses(figures, rows) + checks.offset(offset["sigma_uv"], offset["limit_uv"])

    # Choose the switches from their own tables against the loop's figures
    switch_tables, leak = switches.load(folder, corner_list)
    switch_values, report, switch_misses, budgets = switches.choose(switch_tables, leak, figures)
    return (sizes, units, figures, corner_list, offset, (switch_values, report, budgets),
            misses + switch_misses)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the OTA, its bias and the CTIA capacitors.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--limits", default="signoff/ctia.limits.toml")
    parser.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    try:
        found = size(args.tables, args.limits)
        sizes, units, figures, corner_list, offset, (switch_values, report, budgets), misses = found
    except (TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Write both files, then report every corner
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "ota_folded_cascode.toml").write_text(ota_text(sizes, figures, corner_list, offset))
    (out / "ctia.toml").write_text(ctia_text(units, figures, corner_list, switch_values, budgets))
    print(f"wrote {out / 'ota_folded_cascode.toml'} and {out / 'ctia.toml'}")
    print(f"{'corner':<14}{'gain':>8}{'edge':>8}{'ugbw':>8}{'pm':>7}{'noise':>9}{'dr':>8}")
    for name, values in figures.items():
        print(f"{name:<14}{values['gain_db']:>8.2f}{values['gain_edge_db']:>8.2f}"
              f"{values['ugbw_mhz']:>8.3f}{values['pm_deg']:>7.1f}{values['noise_uv']:>9.1f}"
              f"{values['dr_db']:>8.2f}")
    for key, what in (("gain_edge_db", "edge gain"), ("dr_db", "dynamic range")):
        corner, value = checks.worst(figures, key)
        print(f"lowest {what}: {value:.2f} dB at {corner}")
    parts = ", ".join(f"{name} {offset[f'{name}_uv'] / 1e3:.3f} mV on {offset[f'{name}_area_um2']:.1f} um2"
                      for name in ota.OFFSET_GROUPS)
    print(f"σ(Vos) at {ota.OFFSET_CORNER}: {offset['sigma_uv'] / 1e3:.3f} mV ({parts})")
    for line in report:
        print(line)

    # List the design budgets that the switches go over, which signoff/pending must name
    for key, text in budgets.items():
        print(f"over budget ({key}): {text}")
    for miss in misses:
        print(f"miss: {miss}", file=sys.stderr)
    if misses:
        print(f"error: {len(misses)} sizing checks missed", file=sys.stderr)
        return 1
    print("every sizing check holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
