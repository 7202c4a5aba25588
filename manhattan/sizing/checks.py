"""Checks of the sizing figures"""

import tomllib
from pathlib import Path

from .ota import EDGE_GAIN_DB, SWING
from .tables import TableError

# Map each estimated specification row to its figure
ROWS = {
    "ota_gain": "gain_db",
    "ota_ugbw": "ugbw_mhz",
    "ota_phase_margin": "pm_deg",
    "ota_supply_current": "idd_ua",
    "ctia_dynamic_range": "dr_db",
}


def spec_rows(limits):
    """The binding rows of the specification, by name."""
    path = Path(limits)
    if not path.is_file():
        raise TableError(f"the limits file {path} is missing")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    missing = [name for name in (*ROWS, "ctia_inl") if name not in rows]
    if missing:
        raise TableError(f"{path} has no row {', '.join(missing)}")
    unbounded = [name for name in (*ROWS, "ctia_inl") if "min" not in rows[name] and "max" not in rows[name]]
    if unbounded or "max" not in rows["ctia_inl"]:
        raise TableError(f"{path} gives no bound for {', '.join(unbounded) or 'the ctia_inl maximum'}")
    return rows


def worst(figures, key, lowest=True):
    """The corner with the lowest (or highest) value of one figure, and that value."""
    if not figures:
        raise ValueError(f"no corner holds {key}")
    for corner, values in figures.items():
        if key not in values:
            raise ValueError(f"corner {corner} has no figure {key}")
    pick = min if lowest else max
    corner = pick(figures, key=lambda name: figures[name][key])
    return corner, figures[corner][key]


def bound(figures, key, low=None, high=None, what=None):
    """Misses of one figure against a lower and an upper bound at every corner."""
    misses = []
    for corner, values in figures.items():
        value = values[key]
        if low is not None and not value >= low:
            misses.append(f"{what or key} is {value:.3f} at {corner}, under {low}")
        if high is not None and not value <= high:
            misses.append(f"{what or key} is {value:.3f} at {corner}, over {high}")
    return misses


def edge_gain(figures, floor=EDGE_GAIN_DB):
    """Misses of the open-loop gain at vref +/- 0.3 V."""
    return bound(figures, "gain_edge_db", low=floor, what="the edge gain")


def edge_error_limit(rows):
    """Half the INL row's error over the output range, in mV."""
    return rows["ctia_inl"]["max"] / 100 * 2 * SWING / 2 * 1e3


def offset(sigma_uv, limit_uv):
    """Misses of σ(Vos) against its budget."""
    if not sigma_uv <= limit_uv:
        return [f"σ(Vos) is {sigma_uv / 1e3:.3f} mV, over the {limit_uv / 1e3:.3f} mV budget"]
    return []


def all_misses(figures, rows):
    """Every check of the sizing at every corner."""
    misses = edge_gain(figures)
    for name, key in ROWS.items():
        row = rows[name]
        misses += bound(figures, key, low=row.get("min"), high=row.get("max"), what=f"{name} ({key})")
    misses += bound(figures, "edge_error_mv", high=edge_error_limit(rows), what="the finite-gain error")
    for corner, values in figures.items():
        if values["input_cascode_vds_mv"] < values["input_cascode_floor_mv"]:
            misses.append(f"the mirror's input cascode has {values['input_cascode_vds_mv']:.1f} mV "
                          f"at {corner}, under 4 U_T ({values['input_cascode_floor_mv']:.1f} mV)")
    return misses
