"""Fake switch tables for the tests"""

# Run as: build/venv/bin/python tests/cases/switches/fake_tables.py, from the repository root

import math
from pathlib import Path

from manhattan.sizing import switches

FOLDER = Path(__file__).parent
CANDIDATES = ((0.5, 2), (1.0, 2))
CORNERS = {"tt": ("tt", 27, 1.2, 1.0), "slow": ("ss", 85, 1.14, 2.0), "fast": ("ff", -40, 1.26, 0.5)}

# Set plausible shapes: R peaks above vref, injection scales with the switch and the corner
R_PEAK = {"commutator": 0.72, "select": 0.72, "photodiode": 0.59}
R_BASE = {"commutator": 3.0, "select": 9.0, "photodiode": 2.5}
DUMMY_MV = (0.45, -0.10, -0.60)
BARE_MV = (-0.90, 1.80, 9.50)
PLATE_FF = 1.5
LEAK_NA = (0.70, 0.69, 0.68)


def lines(name, process, temp, vdd, role, rows):
    p_l = switches.ROLES["select" if role == "leak" else role].p_l
    text = [f"# {role} switch table written by tests/cases/switches/fake_tables.py with fake figures; do not edit",
            f"# corner {name} process {process} temp {temp} vdd {vdd} role {role} n_l_um 0.13 p_l_um {p_l}",
            " ".join(switches.COLUMNS)]
    text += [f"{figure} {w:g} {nf:d} {v:g} {value:.6g}" for figure, w, nf, v, value in rows]
    return "\n".join(text) + "\n"


def role_rows(role, scale):
    rows = []
    for k, (w, nf) in enumerate(CANDIDATES):
        size = w * nf
        for v in switches.node_range(role):
            bump = 1 + 2 * math.exp(-((v - R_PEAK[role]) / 0.12) ** 2)
            rows.append(("r_kohm", w, nf, v, R_BASE[role] * scale * bump / size))
        for offset, dummy, bare in zip(switches.ROLES[role].injection, DUMMY_MV, BARE_MV):
            v = round(switches.VREF + offset, 4)
            rows.append(("dummy_injection_mv", w, nf, v, dummy * (0.8 + 0.2 / scale) * (1 + 1.2 * k)))
            rows.append(("bare_injection_mv", w, nf, v, bare * (0.8 + 0.2 / scale) * (1 + 0.9 * k)))
        if role == "select":
            rows.append(("plate_ff", w, nf, round(switches.VREF + switches.PLATE_OFFSET, 4), PLATE_FF * size))
    return rows


def main():
    for name, (process, temp, vdd, scale) in CORNERS.items():
        for role in switches.ROLES:
            path = FOLDER / f"{name}_switch_{role}.txt"
            path.write_text(lines(name, process, temp, vdd, role, role_rows(role, scale)))
            print(f"wrote {path}")
    rows = [("leak_na", w, nf, round(switches.VREF + offset, 4), leak * w * nf)
            for w, nf in CANDIDATES for offset, leak in zip(switches.LEAK_OFFSETS, LEAK_NA)]
    path = FOLDER / "ff_hot_low_switch_leak.txt"
    path.write_text(lines("ff_hot_low", "ff", 85, 1.14, "leak", rows))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
