"""CTIA switch tables and sizes"""

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from manhattan.sizing import switches
from manhattan.sizing.tables import TableError, corners, run_ngspice

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "switches"
LIMITS = ROOT / "signoff" / "ctia.limits.toml"
CANDIDATES = ((0.5, 2), (1.0, 2))
SMALL, LARGE = CANDIDATES

# Give the sizing's CTIA figures of each corner, close to the committed ones
FIGURES = {
    "tt": {"c_ff": 200.0, "beta": 0.575, "crossover_mhz": 1.9},
    "slow": {"c_ff": 220.0, "beta": 0.6, "crossover_mhz": 1.6},
    "fast": {"c_ff": 180.0, "beta": 0.545, "crossover_mhz": 2.3},
    "slow_cap_bcs": {"c_ff": 182.0, "beta": 0.55, "crossover_mhz": 1.5},
}


def copy_cases(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(CASES, folder, ignore=shutil.ignore_patterns("*.py"))
    return folder


def set_value(folder, corner, role, figure, candidate, v, value):
    """Rewrite one row of a copied table."""
    path = folder / f"{corner}_switch_{role}.txt"
    lines = path.read_text().splitlines()
    w, nf = candidate
    start = f"{figure} {w:g} {nf} {v:g} "
    hits = [k for k, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, start
    lines[hits[0]] = start + f"{value:.6g}"
    path.write_text("\n".join(lines) + "\n")


def sized(folder, figures=FIGURES):
    tables, leak = switches.load(folder, figures, CANDIDATES)
    return switches.choose(tables, leak, figures, CANDIDATES)


# Loop-pole limits and the choice

def test_loop_limit_matches_hand_calculation():
    print("the R limit at tt is 1 / (2 pi 5 f_c C (1 - beta)) / 3, and 1 / (2 pi 5 f_c c_pd) for sw0")
    bounds = switches.limits(FIGURES)["tt"]
    assert bounds["commutator"] == pytest.approx(65.72, abs=0.05)
    assert bounds["select"] == bounds["commutator"]
    assert bounds["photodiode"] == pytest.approx(167.5, abs=0.1)


def test_cases_choose_smallest_without_misses(tmp_path):
    print("the fake tables choose 0.5 um x 2 in every role with no miss")
    chosen, report, misses, budgets = sized(copy_cases(tmp_path))
    assert misses == [] and budgets == {}
    for role in switches.ROLES:
        assert (chosen[role]["n_w_um"], chosen[role]["n_nf"]) == SMALL
    assert chosen["select"]["p_l_um"] == 1.0 and chosen["commutator"]["p_l_um"] == 0.13
    assert chosen["select"]["leak_error_mv"] == pytest.approx(0.70 * 1e-9 * 10e-6 / 182e-15 * 1e3)
    print("\n".join(report))


@pytest.mark.parametrize("factor, expected", [(1.01, LARGE), (0.99, SMALL)], ids=["just over", "just under"])
def test_resistance_just_past_limit(tmp_path, factor, expected):
    print(f"a select R of {factor} times the slow limit chooses {expected[0]} um x {expected[1]}")
    folder = copy_cases(tmp_path)
    limit = switches.limits(FIGURES)["slow"]["select"]
    set_value(folder, "slow", "select", "r_kohm", SMALL, 0.5183, limit * factor)
    chosen, report, _, _ = sized(folder)
    assert (chosen["select"]["n_w_um"], chosen["select"]["n_nf"]) == expected
    assert any("refused 0.5 um x 2" in line for line in report) == (factor > 1)


def test_no_candidate_meets_resistance(tmp_path):
    print("a photodiode R over the limit for both candidates is a miss")
    folder = copy_cases(tmp_path)
    limit = switches.limits(FIGURES)["fast"]["photodiode"]
    for candidate in CANDIDATES:
        set_value(folder, "fast", "photodiode", "r_kohm", candidate, 0.52, limit * 1.01)
    chosen, _, misses, _ = sized(folder)
    assert "photodiode" not in chosen
    assert misses == ["no photodiode candidate meets the on-resistance limit"]


@pytest.mark.parametrize("value, missed", [(-1.01, True), (-0.99, False)], ids=["just over", "just under"])
def test_injection_just_past_limit(tmp_path, value, missed):
    print(f"an injection with dummies of {value} mV at fast is {'over budget' if missed else 'within 1 mV'}")
    folder = copy_cases(tmp_path)
    set_value(folder, "fast", "commutator", "dummy_injection_mv", SMALL, 0.87, value)
    chosen, _, misses, budgets = sized(folder)
    assert chosen["commutator"]["dummy_injection_mv"] == value
    assert misses == []
    assert budgets == ({"commutator_injection": "the commutator switch injects -1.010 mV at fast "
                                                "at 0.87 V, over 1.0 mV"} if missed else {})


@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)], ids=["just over", "just under"])
def test_plate_just_past_limit(tmp_path, share, missed):
    print(f"a plate capacitance of {share} % of C at tt is {'over budget' if missed else 'within 1 %'}")
    folder = copy_cases(tmp_path)
    set_value(folder, "tt", "select", "plate_ff", SMALL, 0.87, share / 100 * FIGURES["tt"]["c_ff"])
    chosen, _, misses, budgets = sized(folder)
    assert chosen["select"]["plate_limit_ff"] == pytest.approx(2.0)
    assert misses == [] and ("select_plate" in budgets) == missed


# Worst picks in both orders

@pytest.mark.parametrize("order", [(0.8, -0.9), (-0.9, 0.8)], ids=["0.8 first", "-0.9 first"])
def test_worst_injection_over_node_voltages(tmp_path, order):
    print(f"injections of {order[0]} and {order[1]} mV at vref - 0.3 and vref + 0.3 V give -0.9 mV")
    folder = copy_cases(tmp_path)
    for corner in switches.SWITCH_CORNERS:
        for v, value in zip((0.27, 0.87), order):
            set_value(folder, corner, "commutator", "dummy_injection_mv", SMALL, v, value)
        set_value(folder, corner, "commutator", "dummy_injection_mv", SMALL, 0.57, 0.1)
    chosen, report, _, _ = sized(folder)
    assert chosen["commutator"]["dummy_injection_mv"] == -0.9
    where = 0.27 if order[0] == -0.9 else 0.87
    assert any(f"with dummies -0.900 mV at fast at {where} V" in line for line in report)


@pytest.mark.parametrize("order", [(0.7, 0.9), (0.9, 0.7)], ids=["tt lower", "tt higher"])
def test_worst_injection_over_corners(tmp_path, order):
    print(f"worst injections of {order[0]} mV at tt and {order[1]} mV at slow give 0.9 mV")
    folder = copy_cases(tmp_path)
    for corner, value in zip(("tt", "slow"), order):
        set_value(folder, corner, "select", "dummy_injection_mv", SMALL, 0.27, value)
    set_value(folder, "fast", "select", "dummy_injection_mv", SMALL, 0.27, 0.1)
    set_value(folder, "fast", "select", "dummy_injection_mv", SMALL, 0.87, 0.1)
    chosen, report, _, _ = sized(folder)
    assert chosen["select"]["dummy_injection_mv"] == 0.9
    corner = "tt" if order[0] == 0.9 else "slow"
    assert any(f"with dummies 0.900 mV at {corner} at 0.27 V" in line for line in report)


@pytest.mark.parametrize("order", [(30.0, 40.0), (40.0, 30.0)], ids=["30 first", "40 first"])
def test_worst_resistance_over_node_voltages(tmp_path, order):
    print(f"R of {order[0]} and {order[1]} kOhm at two node voltages give a worst of 40 kOhm at tt")
    folder = copy_cases(tmp_path)
    for v, value in zip((0.26, 0.88), order):
        set_value(folder, "tt", "commutator", "r_kohm", SMALL, v, value)
    chosen, _, _, _ = sized(folder)
    assert chosen["commutator"]["r_tt_kohm"] == 40.0


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)], ids=["0.5 first", "0.8 first"])
def test_worst_leak_over_node_voltages(tmp_path, order):
    print(f"leakage of {order[0]} and {order[1]} nA with a at two voltages gives 0.8 nA")
    folder = copy_cases(tmp_path)
    for v, value in zip((0.27, 0.87), order):
        set_value(folder, "ff_hot_low", "leak", "leak_na", SMALL, v, value)
    chosen, _, _, _ = sized(folder)
    assert chosen["select"]["leak_na"] == 0.8


# Missing and garbled inputs

def test_missing_table_fails(tmp_path):
    print("a tables folder without slow_switch_select.txt fails and names it")
    folder = copy_cases(tmp_path)
    (folder / "slow_switch_select.txt").unlink()
    with pytest.raises(TableError, match=r"slow_switch_select\.txt is missing"):
        sized(folder)


@pytest.mark.parametrize("garble", ["0.5 2 0.57 O.6", "r_kohm 0.5 2 0.57", "r_ohm 0.5 2 0.57 1.0",
                                    "r_kohm 0.7 2 0.57 1.0", "r_kohm 0.5 2 0.57 nan"])
def test_garbled_line_fails(tmp_path, garble):
    print(f"a table line {garble!r} fails")
    folder = copy_cases(tmp_path)
    path = folder / "tt_switch_commutator.txt"
    path.write_text(path.read_text() + garble + "\n")
    with pytest.raises(TableError, match="garbled line"):
        sized(folder)


def test_missing_point_fails(tmp_path):
    print("a table without one node voltage of the R sweep fails")
    folder = copy_cases(tmp_path)
    path = folder / "fast_switch_photodiode.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("r_kohm 1 2 0.52 ")))
    with pytest.raises(TableError, match="12 of 13 r_kohm points of 1.0 um x 2, and 0 off its grid"):
        sized(folder)


@pytest.mark.parametrize("line, message", [("r_kohm 0.5 2 0.57 8.0", "repeats a point"),
                                           ("dummy_injection_mv 0.5 2 0.58 0.1", "1 off its grid")])
def test_repeated_or_stray_point_fails(tmp_path, line, message):
    print(f"a table with the extra line {line!r} fails")
    folder = copy_cases(tmp_path)
    path = folder / "tt_switch_commutator.txt"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(TableError, match=message):
        sized(folder)


def test_missing_corner_fails(tmp_path):
    print("a sizing corner that no switch table covers fails")
    figures = dict(FIGURES, warm=FIGURES["tt"])
    with pytest.raises(TableError, match="no switch table covers corner warm"):
        sized(copy_cases(tmp_path), figures)


def test_table_of_another_corner_fails(tmp_path):
    print("a slow table that holds the tt corner fails")
    folder = copy_cases(tmp_path)
    shutil.copy(folder / "tt_switch_select.txt", folder / "slow_switch_select.txt")
    with pytest.raises(TableError, match="holds corner tt role select, not slow select"):
        sized(folder)


@pytest.mark.parametrize("stdout, message", [
    ("i(vab) = -1.0e-07\n" * 12, "printed 12 of 13"),
    ("i(vab) = -1.0e-07\n" * 12 + "i(vab) = -1.O-07\n", "garbled line"),
    ("i(vab) = -1.0e-07\n" * 12 + "i(vab) = 1.0e-07\n", "is not positive"),
    ("i(vab) = -1.0e-07\n" * 13, "exactly one beforei0_1"),
])
def test_garbled_ngspice_output_fails(stdout, message):
    print(f"ngspice output with {message!r} fails")
    with pytest.raises(TableError, match=message):
        switches.deck_rows(stdout, "commutator", 0.5, 2)


def test_unknown_corner_exits_2(capsys):
    print("the table command at corner nokit exits 2")
    with pytest.raises(SystemExit) as exit:
        switches.main(["--corner", "nokit", "--role", "select", "--out", "unused"])
    assert exit.value.code == 2
    assert "unknown corner nokit" in capsys.readouterr().err


# Second calculations at one point with ngspice

@pytest.fixture(scope="module")
def tt_commutator(tmp_path_factory):
    corner = corners(LIMITS)["tt"]
    folder = tmp_path_factory.mktemp("commutator")
    rows = switches.deck_rows(run_ngspice(switches.deck(corner, "commutator", 0.5, 2), folder),
                              "commutator", 0.5, 2)
    return corner, {(figure, v): value for figure, _, _, v, value in rows}


def one_device(corner, folder, lines, names):
    """Run a small op deck at a corner and give the printed values by name."""
    deck = [f"second calculation at {corner['name']}", f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}", f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0", *lines,
            ".control", "set num_threads=1", "option numdgt=8", "op", f"print {' '.join(names)}",
            ".endc", ".end"]
    return switches.one_each(run_ngspice("\n".join(deck) + "\n", folder), names)


def test_resistance_against_devices_alone(tt_commutator, tmp_path):
    corner, table = tt_commutator
    print("R of the gate at vref at tt equals the parallel of its NMOS and PMOS measured alone")
    lines = [f"von g 0 {corner['vdd']}", "vr a 0 0.57", "vn bn a 1m", "vp bp a 1m",
             "xmn bn g a vss sg13_lv_nmos w=1u l=0.13u ng=2",
             "xmp bp 0 a vdd sg13_lv_pmos w=1u l=0.13u ng=2"]
    n, p = (1e-3 / -i for i in one_device(corner, tmp_path, lines, ["i(vn)", "i(vp)"]))
    parallel = n * p / (n + p) / 1e3
    print(f"NMOS {n / 1e3:.2f} kOhm, PMOS {p / 1e3:.2f} kOhm, parallel {parallel:.2f} kOhm, "
          f"table {table[('r_kohm', 0.57)]:.2f} kOhm")
    assert table[("r_kohm", 0.57)] == pytest.approx(parallel, rel=0.01)


def test_bare_injection_against_half_channel_charge(tt_commutator, tmp_path):
    corner, table = tt_commutator
    print("the bare injection at vref - 0.3 V, where only the NMOS conducts, is near half its channel "
          "charge on 200 fF")
    device = "@n.xmn.nsg13_lv_nmos"
    lines = [f"von g 0 {corner['vdd']}", "va a 0 0.27", "xmn a g a vss sg13_lv_nmos w=1u l=0.13u ng=2"]
    cgg, vth = one_device(corner, tmp_path, lines, [f"{device}[cgg]", f"{device}[vth]"])
    estimate = -cgg * (corner["vdd"] - 0.27 - vth) / 2 / switches.HOLD_C * 1e3
    measured = table[("bare_injection_mv", 0.27)]
    print(f"cgg {cgg * 1e15:.3f} fF, VT {vth:.3f} V, estimate {estimate:.3f} mV, measured {measured:.3f} mV")
    # The 5 ns edge returns part of the charge to the driven side, while the overlap feeds through
    assert 0.7 < measured / estimate < 1.45


def test_plate_capacitance_against_ramp(tmp_path):
    corner = corners(LIMITS)["tt"]
    print("the select plate capacitance of 0.5 um x 2 from the AC run matches a 10 mV ramp in 100 ns")
    rows = switches.deck_rows(run_ngspice(switches.deck(corner, "select", 0.5, 2), tmp_path / "ac"),
                              "select", 0.5, 2)
    plate = next(value for figure, _, _, _, value in rows if figure == "plate_ff")
    lines = ["voff en 0 0", f"voffb en_b 0 {corner['vdd']}", "va a 0 0.57",
             "vb b 0 pwl(0 0.865 100n 0.875)",
             *switches.switch_lines("s", "a", "b", "en", "en_b", 0.5, 2, "select")]
    deck = [f"plate ramp at {corner['name']}", f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}", f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0", *lines,
            switches.TOLERANCES, ".control", "set num_threads=1", "option numdgt=8",
            "tran 0.1n 100n 0 1n", "meas tran current avg i(vb) from=40n to=60n", "print current",
            ".endc", ".end"]
    current = switches.one_each(run_ngspice("\n".join(deck) + "\n", tmp_path / "ramp"), ["current"])[0]
    ramp = -current / (10e-3 / 100e-9) * 1e15
    print(f"AC {plate:.3f} fF, ramp {ramp:.3f} fF")
    assert plate == pytest.approx(ramp, rel=0.05)


def test_leak_against_plate_droop(tmp_path):
    corner = switches.leak_corner(ROOT / switches.CONFIG_FILE)
    print("the select leakage at ff_hot_low matches the droop of a 200 fF plate with the switch over 200 ns")
    rows = switches.leak_rows(run_ngspice(switches.leak_deck(corner, 0.5, 2), tmp_path / "op"), 0.5, 2)
    leak = next(value for _, _, _, v, value in rows if v == 0.57)

    # Add the switch's own capacitance on the plate, from the AC run at the crossing
    rows = switches.deck_rows(run_ngspice(switches.deck(corner, "select", 0.5, 2), tmp_path / "ac"),
                              "select", 0.5, 2)
    plate = 200e-15 + next(value for figure, _, _, _, value in rows if figure == "plate_ff") * 1e-15
    lines = ["voff en 0 0", f"voffb en_b 0 {corner['vdd']}", "va a 0 0.57", "c1 b 0 200f", ".ic v(b)=1.17",
             *switches.switch_lines("s", "a", "b", "en", "en_b", 0.5, 2, "select")]
    deck = [f"plate droop at {corner['name']}", f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}", f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0", *lines,
            switches.TOLERANCES, ".control", "set num_threads=1", "option numdgt=8",
            "tran 1n 200n 0 2n", "meas tran start find v(b) at=0", "meas tran end find v(b) at=200n",
            ".endc", ".end"]
    start, end = switches.one_each(run_ngspice("\n".join(deck) + "\n", tmp_path / "droop"), ["start", "end"])
    droop = (start - end) / 200e-9 * plate * 1e9
    print(f"op {leak:.3f} nA, droop {droop:.3f} nA ({(start - end) * 1e3:.3f} mV in 200 ns on "
          f"{plate * 1e15:.1f} fF)")
    assert leak > 0
    assert leak == pytest.approx(droop, rel=0.03)


# Budgets over which the committed sizes go

def test_every_budget_over_is_pending():
    print("each [budget] entry of sizing/ctia.toml has a library:budget: row in signoff/pending")
    with (ROOT / "sizing" / "ctia.toml").open("rb") as file:
        budgets = tomllib.load(file)["budget"]
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("library:budget:")}
    assert rows == {f"library:budget:{key}" for key in budgets}, (
        f"pending rows {sorted(rows)} differ from the sizing's budgets {sorted(budgets)}")


# The select switches' narrow PMOS

def test_select_pmos_takes_the_narrow_finger(tmp_path):
    chosen, _, _, _ = sized(copy_cases(tmp_path))
    print(f"select PMOS {chosen['select']['p_nf']} x {chosen['select']['p_w_um']} um beside NMOS "
          f"{chosen['select']['n_nf']} x {chosen['select']['n_w_um']} um; commutator PMOS "
          f"{chosen['commutator']['p_w_um']} um")
    assert chosen["select"]["p_w_um"] == switches.SELECT_P_W
    assert chosen["select"]["n_w_um"] == SMALL[0] and chosen["select"]["p_nf"] == SMALL[1]
    assert chosen["commutator"]["p_w_um"] == chosen["commutator"]["n_w_um"]


@pytest.mark.parametrize("role, p_w, dummy_w", [("select", "0.6u", "0.3u"), ("commutator", "1u", "0.5u")])
def test_switch_lines_follow_the_role(role, p_w, dummy_w):
    lines = switches.switch_lines("s", "a", "b", "en", "en_b", 0.5, 2, role)
    print("\n".join(lines))
    pmos = {line.split()[0]: line for line in lines if "sg13_lv_pmos" in line}
    assert f" w={p_w} " in pmos["XMPs"] and f" w={dummy_w} " in pmos["XMPDs"]
    assert all(" w=1u " in line for line in lines if line.startswith("XMNs"))
