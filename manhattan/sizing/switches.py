"""CTIA switch sizes from ngspice"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..ctia.schedule import EDGE
from ..netlist import circuits
from .ctia import C_PD, T_HALF
from .lookup import read_header
from .ota import VREF
from .tables import CROSSINGS, TableError, corners, run_ngspice

GENERATOR = "python -m manhattan.sizing.switches"


@dataclass(frozen=True)
class Role:
    switches: str
    p_l: float
    low: float
    high: float
    injection: tuple
    p_w: float | None = None

    def p_width(self, w):
        """The PMOS finger width beside an NMOS finger of w um."""
        return w if self.p_w is None else self.p_w


# Set each role's PMOS length, its node range when on and its injection points, as offsets from
# vref in V. The NMOS stays at minimum length in every role, because sg13_lv_nmos at L = 1 um
# leaks more at ff, 85 °C (reverse short-channel effect).
N_L = 0.13

# Give the select switches' PMOS the template's narrowest finger
# Its dummy is on while the switch holds the plate, with its gate at 0 V and its channel at the
# plate, which rises to about 1.12 V at ff, 85 °C, 1.14 V. The dummy's gate current (107 pA for
# 0.5 um by 1 um there) and the switch's subthreshold current then discharge the held plate, and
# both shrink with the finger. Leaving the dummy out cuts the loss further, but the switch's
# injection then moves a stored full scale by more than the capacitor swap row allows.
SELECT_P_W = 0.3
ROLES = {
    "commutator": Role("sw1 to sw4", 0.13, -0.31, 0.31, (-0.3, 0.0, 0.3)),
    "select": Role("sw5, sw6", 1.0, -0.31, 0.31, (-0.3, 0.0, 0.3), SELECT_P_W),
    "photodiode": Role("sw0", 0.13, -0.12, 0.02, (-0.12, 0.0, 0.02)),
}

# List the candidates as finger width in um and finger count, NMOS and PMOS alike, smallest first
CANDIDATES = ((0.5, 2), (1.0, 2), (1.0, 4), (2.0, 4))

# Set the grids of the runs
SWITCH_CORNERS = ("tt", "slow", "fast")
R_POINTS = 13
R_STEP = 1e-3
HOLD_C = 200e-15
EDGE_START = 0.5e-6
SETTLE = 1e-6
PLATE_OFFSET = 0.3
PLATE_HZ = 1e6

# Tighten the transient tolerances, because the default reltol of 1e-3 leaves about 0.9 mV of
# error on a 0.87 V node, as large as the injection limit. Each candidate runs in its own deck,
# because the shared time steps of several candidates moved each result by up to 0.1 mV.
TOLERANCES = ".option reltol=1e-5 vntol=1e-8"

# Hold the floating plate at vref + 0.6 V at the fast, hot, low-supply corner of the sign-off
LEAK_CORNER = "ff_hot_low"
LEAK_PLATE_OFFSET = 0.6
LEAK_OFFSETS = (-0.3, 0.0, 0.3)
CONFIG_FILE = "signoff/ctia.toml"

# Set the limits of the choice
POLE_RATIO = 5
LOOP_SWITCHES = 3
INJECTION_LIMIT_MV = 1.0
PLATE_SHARE = 0.01
PLATE_CORNER = "tt"

# Take the held capacitor of the leakage error from the sizing's corner with cap bcs at 85 °C
LEAK_CAP_CORNER = "slow_cap_bcs"

FIGURES = {
    "commutator": ("r_kohm", "dummy_injection_mv", "bare_injection_mv"),
    "select": ("r_kohm", "dummy_injection_mv", "bare_injection_mv", "plate_ff"),
    "photodiode": ("r_kohm", "dummy_injection_mv", "bare_injection_mv"),
    "leak": ("leak_na",),
}
COLUMNS = ("figure", "w_um", "nf", "v", "value")
SIZE_KEYS = ("n_w_um", "n_l_um", "n_nf", "p_w_um", "p_l_um", "p_nf")


def node_range(role):
    """The node voltages of the on-resistance sweep of one role, in V."""
    spec = ROLES[role]
    return [round(v, 4) for v in np.linspace(VREF + spec.low, VREF + spec.high, R_POINTS)]


def switch_lines(tag, a, b, en, en_b, w, nf, role, dummies=True):
    """The devices of cmos_switch from a to b at one candidate size of a role, with or without
    its dummies."""
    spec = ROLES[role]
    size = {"n_w": round(w * 1000), "n_l": round(N_L * 1000), "n_nf": nf,
            "p_w": round(spec.p_width(w) * 1000), "p_l": round(spec.p_l * 1000), "p_nf": nf}
    switch = circuits.cmos_switch(f"switch_{tag}", size)
    nets = {"a": a, "b": b, "en": en, "en_b": en_b, "vdd": "vdd", "vss": "vss"}
    kept = [device for device in switch.devices if dummies or device.name in ("MN", "MP")]
    return [replace(device, name=f"{device.name}{tag}",
                    nets={terminal: nets[net] for terminal, net in device.nets.items()}).line()
            for device in kept]


def deck(corner, role, w, nf):
    """On-resistance, charge injection and, for select, the plate capacitance of one candidate."""
    spec = ROLES[role]
    vdd = corner["vdd"]
    lines = [f"{role} switch {w} um x {nf} at corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]

    # Hold the resistance switch on with 1 mV across it
    lines += [f"von en_on 0 {vdd}", "vonb enb_on 0 0", f"vr ra 0 {VREF}", f"vab rb ra {R_STEP}"]
    lines += switch_lines("r", "ra", "rb", "en_on", "enb_on", w, nf, role)

    # Open the injection switches on the schedule's edge into the hold capacitor
    stop = EDGE_START + EDGE
    lines += [f"vt en_t 0 pwl(0 {vdd} {EDGE_START} {vdd} {stop} 0)",
              f"vtb enb_t 0 pwl(0 0 {EDGE_START} 0 {stop} {vdd})"]
    for j, offset in enumerate(spec.injection):
        for dummies in (1, 0):
            tag = f"i{j}_{dummies}"
            lines.append(f"v{tag} a{tag} 0 {VREF + offset:.4g}")
            lines += switch_lines(tag, f"a{tag}", f"b{tag}", "en_t", "enb_t", w, nf, role, dummies)
            lines.append(f"c{tag} b{tag} 0 {HOLD_C}")

    # Drive the floating plate of the open select switch with a small signal
    if role == "select":
        lines += ["voff en_off 0 0", f"voffb enb_off 0 {vdd}", f"vpa pa 0 {VREF}",
                  f"vp pb 0 dc {VREF + PLATE_OFFSET:.4g} ac 1"]
        lines += switch_lines("p", "pa", "pb", "en_off", "enb_off", w, nf, role)

    lines += [TOLERANCES, ".control", "set num_threads=1", "option numdgt=8"]
    for v in node_range(role):
        lines += [f"alter vr dc = {v}", "op", "print i(vab)"]
    lines.append(f"tran 0.1n {stop + SETTLE + 50e-9:.4g} 0 1n")
    for j in range(len(spec.injection)):
        for dummies in (1, 0):
            tag = f"i{j}_{dummies}"
            lines += [f"meas tran before{tag} find v(b{tag}) at={EDGE_START:.4g}",
                      f"meas tran after{tag} find v(b{tag}) at={stop + SETTLE:.4g}"]
    if role == "select":
        lines += [f"ac lin 1 {PLATE_HZ:g} {PLATE_HZ:g}", "print imag(i(vp))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_deck(corner, w, nf):
    """Off current out of the floating plate of one select candidate, a at three voltages."""
    lines = [f"select switch {w} um x {nf} leakage at corner {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0",
             "voff en_off 0 0", f"voffb enb_off 0 {corner['vdd']}"]
    for j, offset in enumerate(LEAK_OFFSETS):
        lines += [f"vla{j} la{j} 0 {VREF + offset:.4g}",
                  f"vlb{j} lb{j} 0 {VREF + LEAK_PLATE_OFFSET:.4g}"]
        lines += switch_lines(str(j), f"la{j}", f"lb{j}", "en_off", "enb_off", w, nf, "select")
    currents = " ".join(f"i(vlb{j})" for j in range(len(LEAK_OFFSETS)))
    lines += [".control", "set num_threads=1", "option numdgt=8", "op", f"print {currents}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(stdout, names):
    """The values that ngspice printed for the given names, by name in order of printing."""
    found = {}
    for line in stdout.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        try:
            found.setdefault(words[0].strip(), []).append(float(words[1].split()[0]))
        except (IndexError, ValueError):
            raise TableError(f"ngspice printed a garbled line: {line!r}") from None
    return found


def one_each(stdout, names):
    """Exactly one printed value of each name, in order of the names."""
    found = printed(stdout, set(names))
    missing = [name for name in names if len(found.get(name, ())) != 1]
    if missing:
        raise TableError(f"ngspice did not print exactly one {missing[0]}")
    return [found[name][0] for name in names]


def deck_rows(stdout, role, w, nf):
    """Table rows of figure, finger width, finger count, node voltage and value."""
    rows = []

    # Read 1 mV over the on-switch current
    voltages = node_range(role)
    currents = printed(stdout, {"i(vab)"}).get("i(vab)", [])
    if len(currents) != len(voltages):
        raise TableError(f"ngspice printed {len(currents)} of {len(voltages)} on-switch currents")
    for v, current in zip(voltages, currents):
        # Take the current out of the source's minus side, which flows from b to a
        if not -current > 0:
            raise TableError(f"the on-switch current {current:.3g} A at {v} V is not positive")
        rows.append(("r_kohm", w, nf, v, R_STEP / -current / 1e3))

    # Read the step on the hold capacitor over the edge
    for j, offset in enumerate(ROLES[role].injection):
        for dummies, figure in ((1, "dummy_injection_mv"), (0, "bare_injection_mv")):
            before, after = one_each(stdout, [f"beforei{j}_{dummies}", f"afteri{j}_{dummies}"])
            rows.append((figure, w, nf, round(VREF + offset, 4), (after - before) * 1e3))

    # Turn the plate's small-signal current into a capacitance
    if role == "select":
        capacitance = -one_each(stdout, ["imag(i(vp))"])[0] / (2 * math.pi * PLATE_HZ)
        if not capacitance > 0:
            raise TableError(f"the plate capacitance {capacitance:.3g} F is not positive")
        rows.append(("plate_ff", w, nf, round(VREF + PLATE_OFFSET, 4), capacitance * 1e15))
    return rows


def leak_rows(stdout, w, nf):
    """Rows of the current out of the floating plate in nA, positive when the plate loses charge."""
    values = one_each(stdout, [f"i(vlb{j})" for j in range(len(LEAK_OFFSETS))])
    return [("leak_na", w, nf, round(VREF + offset, 4), -value * 1e9)
            for offset, value in zip(LEAK_OFFSETS, values)]


def header(corner, role):
    spec = ROLES["select" if role == "leak" else role]
    p_w = "" if spec.p_w is None else f" p_w_um {spec.p_w}"
    return [f"# {role} switch table written by {GENERATOR} --corner {corner['name']} --role {role}; "
            "do not edit",
            f"# corner {corner['name']} process {corner['process']} temp {corner['temp']} "
            f"vdd {corner['vdd']} role {role} n_l_um {N_L} p_l_um {spec.p_l}{p_w}"]


def write(path, corner, role, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = header(corner, role) + [" ".join(COLUMNS)]
    text += [f"{figure} {w:g} {nf:d} {v:g} {value:.6g}" for figure, w, nf, v, value in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def leak_corner(config=CONFIG_FILE):
    """The leakage corner of the sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"the configuration {path} is missing")
    found = {c["name"]: c for c in tomllib.loads(path.read_text()).get("corner", [])}
    if LEAK_CORNER not in found:
        raise TableError(f"{path} has no corner {LEAK_CORNER}")
    return found[LEAK_CORNER]


def build(corner, role, out):
    """Run the switch deck of one role at one corner and write its table."""
    out = Path(out)
    rows = []
    for w, nf in CANDIDATES:
        folder = out / "runs" / f"{corner['name']}_switch_{role}_{w:g}x{nf}"
        print(f"{role} switch {w:g} um x {nf} at {corner['name']}")
        if role == "leak":
            rows += leak_rows(run_ngspice(leak_deck(corner, w, nf), folder), w, nf)
        else:
            rows += deck_rows(run_ngspice(deck(corner, role, w, nf), folder), role, w, nf)
    return write(out / f"{corner['name']}_switch_{role}.txt", corner, role, rows)


# Read the tables back

def read(path, corner, role, candidates=CANDIDATES):
    """Figure, then candidate, then node voltage and value, from one switch table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the table {path} is missing; run make tables")
    meta, names, body = read_header(path)
    if meta["corner"] != corner or meta.get("role") != role:
        raise TableError(f"{path} holds corner {meta['corner']} role {meta.get('role')}, "
                         f"not {corner} {role}")
    if tuple(names) != COLUMNS:
        raise TableError(f"{path} has columns {' '.join(names)}, not {' '.join(COLUMNS)}")
    table = {figure: {candidate: {} for candidate in candidates} for figure in FIGURES[role]}
    for line in body:
        words = line.split()
        if not words:
            continue
        try:
            figure, w, nf, v, value = words[0], float(words[1]), int(words[2]), float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise TableError(f"{path} has a garbled line: {line!r}") from None
        if len(words) != len(COLUMNS) or figure not in table or (w, nf) not in table[figure] \
                or not math.isfinite(value):
            raise TableError(f"{path} has a garbled line: {line!r}")
        if round(v, 4) in table[figure][(w, nf)]:
            raise TableError(f"{path} repeats a point: {line!r}")
        table[figure][(w, nf)][round(v, 4)] = value

    # Demand every candidate at exactly the node voltages of its run
    for figure, entries in table.items():
        expected = expected_voltages(role, figure)
        for (w, nf), points in entries.items():
            if set(points) != expected:
                raise TableError(f"{path} holds {len(expected & set(points))} of {len(expected)} {figure} "
                                 f"points of {w} um x {nf}, and {len(set(points) - expected)} off its grid")
    return table


def expected_voltages(role, figure):
    """The node voltages of one figure's rows, in V."""
    if figure == "r_kohm":
        return set(node_range(role))
    if figure == "plate_ff":
        offsets = (PLATE_OFFSET,)
    elif figure == "leak_na":
        offsets = LEAK_OFFSETS
    else:
        offsets = ROLES[role].injection
    return {round(VREF + offset, 4) for offset in offsets}


def worst(points):
    """The node voltage of the largest magnitude, and the value there."""
    v = max(points, key=lambda key: abs(points[key]))
    return v, points[v]


def limits(figures):
    """The largest on-resistance of each role at each sizing corner, in kOhm."""
    found = {}
    for name, values in figures.items():
        crossover = values["crossover_mhz"] * 1e6
        series = values["c_ff"] * 1e-15 * (1 - values["beta"])
        loop = 1 / (2 * math.pi * POLE_RATIO * crossover * series)
        photodiode = 1 / (2 * math.pi * POLE_RATIO * crossover * C_PD)
        found[name] = {"commutator": loop / LOOP_SWITCHES / 1e3, "select": loop / LOOP_SWITCHES / 1e3,
                       "photodiode": photodiode / 1e3}
    return found


def load(folder, corner_list, candidates=CANDIDATES):
    """The switch tables of every role at every switch corner, and the leakage table."""
    folder = Path(folder)
    tables = {}
    for name in corner_list:
        source = CROSSINGS[name]["from"] if name in CROSSINGS else name
        if source not in SWITCH_CORNERS:
            raise TableError(f"no switch table covers corner {name}")
    for name in SWITCH_CORNERS:
        tables[name] = {role: read(folder / f"{name}_switch_{role}.txt", name, role, candidates)
                        for role in ROLES}
    leak = read(folder / f"{LEAK_CORNER}_switch_leak.txt", LEAK_CORNER, "leak", candidates)
    return tables, leak


def choose(tables, leak, figures, candidates=CANDIDATES):
    """Each role's size and written figures, the report lines, the misses and the budgets
    that the chosen size goes over.

    The on-resistance limit is a miss. The injection and plate budgets are the plan's design
    budgets, whose effect the CTIA benches judge, so a figure over one is listed by its key
    (ROLE_injection, ROLE_plate) and the pending list must name it.
    """
    bounds = limits(figures)
    chosen, report, misses, budgets = {}, [], [], {}
    for role, spec in ROLES.items():
        picked = None
        for candidate in candidates:
            w, nf = candidate
            resistances = {}
            for name in figures:
                source = CROSSINGS[name]["from"] if name in CROSSINGS else name
                resistances[name] = max(tables[source][role]["r_kohm"][candidate].values())
            over = [name for name in figures if not resistances[name] <= bounds[name][role]]
            if over:
                name = over[0]
                report.append(f"{role}: refused {w} um x {nf}, worst R {resistances[name]:.2f} kOhm at "
                              f"{name} over the {bounds[name][role]:.2f} kOhm limit")
                continue
            picked = candidate, resistances
            break
        if picked is None:
            misses.append(f"no {role} candidate meets the on-resistance limit")
            continue
        candidate, resistances = picked
        w, nf = candidate
        values = {"n_w_um": w, "n_l_um": N_L, "n_nf": nf, "p_w_um": spec.p_width(w), "p_l_um": spec.p_l,
                  "p_nf": nf}
        for name in figures:
            values[f"r_{name}_kohm"] = resistances[name]
            values[f"r_limit_{name}_kohm"] = bounds[name][role]
        name = max(figures, key=lambda key: resistances[key] / bounds[key][role])
        report.append(f"{role} ({spec.switches}): chose {w} um x {nf}, worst R {resistances[name]:.2f} "
                      f"kOhm at {name} against {bounds[name][role]:.2f} kOhm")

        # Check the injection with dummies at every corner and node voltage
        for figure in ("dummy_injection_mv", "bare_injection_mv"):
            values[figure] = 0.0
            for name in SWITCH_CORNERS:
                v, error = worst(tables[name][role][figure][candidate])
                if abs(error) >= abs(values[figure]):
                    values[figure], where = error, f"{name} at {v} V"
            kind = "with" if figure == "dummy_injection_mv" else "without"
            report.append(f"{role}: injection {kind} dummies {values[figure]:.3f} mV at {where}")
            if figure == "dummy_injection_mv" and not abs(values[figure]) <= INJECTION_LIMIT_MV:
                budgets[f"{role}_injection"] = (f"the {role} switch injects {values[figure]:.3f} mV "
                                                f"at {where}, over {INJECTION_LIMIT_MV} mV")

        # Check the plate capacitance and report the held-charge leakage
        if role == "select":
            v, current = worst(leak["leak_na"][candidate])
            held = figures[LEAK_CAP_CORNER]["c_ff"] * 1e-15
            values["leak_na"] = current
            values["leak_error_mv"] = current * 1e-9 * T_HALF / held * 1e3
            plate = tables[PLATE_CORNER][role]["plate_ff"][candidate]
            values["plate_ff"] = next(iter(plate.values()))
            values["plate_limit_ff"] = PLATE_SHARE * figures[PLATE_CORNER]["c_ff"]
            if not values["plate_ff"] <= values["plate_limit_ff"]:
                budgets["select_plate"] = (f"the select switch puts {values['plate_ff']:.3f} fF on the "
                                           f"floating plate at {PLATE_CORNER}, over "
                                           f"{values['plate_limit_ff']:.3f} fF")
            report.append(f"select: plate capacitance {values['plate_ff']:.2f} fF at {PLATE_CORNER} against "
                          f"{values['plate_limit_ff']:.2f} fF")
            report.append(f"select leaks {current:.3f} nA at {LEAK_CORNER} with a at {v} V, "
                          f"{values['leak_error_mv']:.2f} mV over {T_HALF * 1e6:g} us")
        chosen[role] = values
    return chosen, report, misses, budgets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build one switch table of the CTIA.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--role", required=True, choices=(*ROLES, "leak"))
    parser.add_argument("--limits", default="signoff/ctia.limits.toml")
    parser.add_argument("--config", default=CONFIG_FILE)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    try:
        if args.role == "leak":
            corner = leak_corner(args.config)
            if args.corner != LEAK_CORNER:
                parser.error(f"the leakage table runs at {LEAK_CORNER} only")
        else:
            found = corners(args.limits)
            if args.corner not in SWITCH_CORNERS:
                parser.error(f"unknown corner {args.corner}; known: {', '.join(SWITCH_CORNERS)}")
            corner = found[args.corner]
        print(f"running the {args.role} switches at {args.corner}")
        path = build(corner, args.role, args.out)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
