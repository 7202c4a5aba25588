"""The ota_loop bench on a behavioural stand-in"""

import math
import re

import pytest

import benchrun
from manhattan.sizing.tables import TableError, run_ngspice

BENCH = benchrun.ROOT / "benches" / "ota_loop.sp"
STANDIN = benchrun.ROOT / "tests" / "cases" / "ota_standin.spice"
LOAD = 0.5e-12
VREF = 0.57
REFERENCE = 250e-9

# Set the stand-in's shared values, then each case's own
# idd_bias is what the bias cell draws besides its reference.
SHARED = {"half": 0.15, "ro": 60e6, "ri": 60e6, "cin": 50e-15}
CASES = {
    "low_edge_lower": {"gain": 2000, "slope_low": 200, "slope_high": 500, "f2": 20e6,
                       "idd": 1.5e-6, "idd_bias": 0.75e-6, "offset": 3e-3},
    "high_edge_lower": {"gain": 1000, "slope_low": 500, "slope_high": 200, "f2": 8e6,
                        "idd": 3e-6, "idd_bias": 2e-6, "offset": -2e-3},
}
DEAD = {"gain": 0.2, "slope_low": 0.2, "slope_high": 0.2, "f2": 20e6, "idd": 1.5e-6,
        "idd_bias": 0.75e-6, "half": 0.001, "offset": 0.0}
MAY_FAIL = {"ugbw_mhz", "pm_deg"}
LOOP = ["gain_db", "ugbw_mhz", "pm_deg", "idd_ua", "idd_bias_ua", "offset_mv"]
EDGES = ["slope_low", "slope_high", "gain_low_edge_db", "gain_high_edge_db", "gain_edge_db"]


def values(name):
    return dict(SHARED, **(DEAD if name == "dead_loop" else CASES[name]))


def netlist(folder, settings, bias=True, swapped=False):
    """Cells of the names the bench expects, built on the stand-ins."""
    settings = dict(settings)
    draw = settings.pop("idd_bias")
    lines = []
    if bias:
        lines += [".subckt ota_bias vbn vbp vcn vcp vdd vss",
                  f"xstandin vbn vbp vcn vcp vdd vss standin_bias idd={draw:g}", ".ends"]
    listed = " ".join(f"{key}={value:g}" for key, value in settings.items())
    inputs = "inn inp" if swapped else "inp inn"
    lines += [".subckt ota_folded_cascode inp inn out vbn vbp vcn vcp vdd vss",
              f"xstandin {inputs} out vdd vss standin_ota {listed}", ".ends"]
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(folder, settings, bias=True, swapped=False):
    paths = [STANDIN, netlist(folder, settings, bias, swapped)]
    return benchrun.compose(BENCH, benchrun.corner("tt"), paths)


def attempt(folder, settings, bias=True, swapped=False):
    """Run the bench where it may fail; whether the harness raised, and ngspice's log."""
    try:
        run_ngspice(deck(folder, settings, bias, swapped), folder / "run")
    except TableError:
        return True, (folder / "run" / "ngspice.log").read_text()
    return False, (folder / "run" / "ngspice.log").read_text()


def hand(settings):
    """Loop gain at 1 Hz, unity-gain frequency and phase margin in closed form."""
    ro, ri, f2 = settings["ro"], settings["ri"], settings["f2"]

    # Load the output with ri to AC ground in the closed loop
    dc = settings["gain"] * ri / (ro + ri)
    pole = (1 / ro + 1 / ri) / (2 * math.pi * (LOAD + settings["cin"]))

    # Solve |T| = 1 as a quadratic in f squared
    a, b, c = (pole * f2) ** -2, pole ** -2 + f2 ** -2, 1 - dc ** 2
    square = (math.sqrt(b * b - 4 * a * c) - b) / (2 * a)
    crossing = math.sqrt(square) if square > 0 else math.nan
    phase = math.degrees(math.atan(crossing / pole) + math.atan(crossing / f2))
    magnitude = dc / abs(complex(1, 1 / pole) * complex(1, 1 / f2))

    # Solve the output's DC shift, with ri loading the output in the loop
    shift = settings["gain"] * settings["offset"] / (1 + settings["gain"] + ro / ri)
    return {"gain_db": 20 * math.log10(magnitude), "ugbw_mhz": crossing / 1e6,
            "pm_deg": 180 - phase, "idd_ua": settings["idd"] * 1e6,
            "idd_bias_ua": (settings["idd_bias"] + REFERENCE) * 1e6, "offset_mv": shift * 1e3}


def edges(settings):
    """Open-loop slopes at out = 0.26 V and 0.88 V and their gains in dB."""
    low, high = 20 * math.log10(settings["slope_low"]), 20 * math.log10(settings["slope_high"])
    return {"slope_low": settings["slope_low"], "slope_high": settings["slope_high"],
            "gain_low_edge_db": low, "gain_high_edge_db": high, "gain_edge_db": min(low, high)}


def compared(found, expected, names):
    return ", ".join(f"{key} {found[key]:.4g} against {expected[key]:.4g}" for key in names)


@pytest.fixture(scope="module", params=["low_edge_lower", "high_edge_lower"])
def live(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return request.param, benchrun.run(deck(folder, values(request.param)), folder / "run",
                                       LOOP + EDGES)


@pytest.fixture(scope="module")
def redrawn(tmp_path_factory):
    """The first case with a bias cell that draws 3 uA besides its reference."""
    settings = dict(values("low_edge_lower"), idd_bias=3e-6)
    folder = tmp_path_factory.mktemp("redrawn")
    return settings, benchrun.run(deck(folder, settings), folder / "run", ["idd_ua", "idd_bias_ua"])


@pytest.fixture(scope="module")
def dead(tmp_path_factory):
    return attempt(tmp_path_factory.mktemp("dead_loop"), values("dead_loop"))


@pytest.fixture(scope="module")
def inverted(tmp_path_factory):
    return attempt(tmp_path_factory.mktemp("inverted"), values("low_edge_lower"), swapped=True)


@pytest.fixture(scope="module")
def unbiased(tmp_path_factory):
    return attempt(tmp_path_factory.mktemp("no_bias"), values("low_edge_lower"), bias=False)


@pytest.mark.parametrize("name", list(CASES))
def test_standin_crosses_both_edges_inside_the_sweep(name):
    settings = values(name)
    middle = settings["half"] / settings["gain"]
    low = VREF + middle + (VREF - settings["half"] - 0.26) / settings["slope_low"] + settings["offset"]
    high = VREF - middle - (0.88 - VREF - settings["half"]) / settings["slope_high"] + settings["offset"]
    print(f"{name}: out crosses 0.26 V at inn = {low:.5f} V and 0.88 V at {high:.5f} V")
    assert 0.54 < high < low < 0.60
    assert settings["half"] < VREF - 0.26


def test_loop_figures_match_hand_values(live):
    name, found = live
    expected = hand(values(name))
    print(f"{name}: {compared(found, expected, LOOP)}")
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.2)
    assert found["ugbw_mhz"] == pytest.approx(expected["ugbw_mhz"], rel=0.03)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=2)
    assert found["idd_ua"] == pytest.approx(expected["idd_ua"], rel=0.01)
    assert found["idd_bias_ua"] == pytest.approx(expected["idd_bias_ua"], rel=0.01)
    assert found["offset_mv"] == pytest.approx(expected["offset_mv"], rel=0.01)


def test_bias_current_follows_the_bias_cell(redrawn):
    settings, found = redrawn
    expected = hand(settings)
    names = ["idd_bias_ua", "idd_ua"]
    print(f"bias cell drawing {settings['idd_bias'] * 1e6:g} uA besides the reference: "
          f"{compared(found, expected, names)}")
    assert found["idd_bias_ua"] == pytest.approx(expected["idd_bias_ua"], rel=0.01)
    assert found["idd_ua"] == pytest.approx(expected["idd_ua"], rel=0.01)


def test_edge_gains_match_hand_values(live):
    name, found = live
    expected = edges(values(name))
    print(f"{name}: {compared(found, expected, EDGES)}")
    assert found["slope_low"] == pytest.approx(expected["slope_low"], rel=0.03)
    assert found["slope_high"] == pytest.approx(expected["slope_high"], rel=0.03)
    for key in EDGES[2:]:
        assert found[key] == pytest.approx(expected[key], abs=0.3)


def test_dead_loop_prints_gain_and_current_but_no_crossing(dead):
    raised, log = dead
    found = benchrun.figures(log, ["gain_db", "idd_ua", "idd_bias_ua"])
    expected = hand(values("dead_loop"))
    print(f"dead loop: gain_db {found['gain_db']:.3f} against {expected['gain_db']:.3f}, "
          f"idd_ua {found['idd_ua']:.4g}, idd_bias_ua {found['idd_bias_ua']:.4g}, "
          f"ugbw_mhz and pm_deg absent, harness raised {raised}")
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.2)
    assert found["idd_ua"] == pytest.approx(expected["idd_ua"], rel=0.01)
    assert found["idd_bias_ua"] == pytest.approx(expected["idd_bias_ua"], rel=0.01)
    assert "ugbw_mhz" not in found and "pm_deg" not in found
    assert "meas ac ugbw_mhz find fmhz when tdb=0 failed!" in log
    assert "meas ac pm_deg find pm when tdb=0 failed!" in log

    # Expect the failed measures on stderr, which run_ngspice takes for an error
    assert "Error: measure  ugbw_mhz  find(AT) : out of interval" in log
    assert raised


def failed_measures(log):
    return set(re.findall(r"(?m)^\s*meas \w+ (\w+) .* failed!", log))


def test_dead_loop_prints_failing_edge_gains(dead):
    _, log = dead
    found = benchrun.figures(log, EDGES[2:])
    failed = failed_measures(log)
    print(f"dead loop: edge gains {[found[key] for key in EDGES[2:]]} dB, failed measures {sorted(failed)}")
    for key in EDGES[2:]:
        assert found[key] == pytest.approx(-60)
    assert failed == MAY_FAIL


def test_inverted_loop_fails_gain_margin_and_edges(inverted):
    _, log = inverted
    found = benchrun.figures(log, ["gain_db", "idd_ua", "offset_mv"] + EDGES[2:])
    failed = failed_measures(log)
    print(f"inputs swapped: gain_db {found['gain_db']:.2f}, pm_deg {found.get('pm_deg', 'absent')}, "
          f"offset_mv {found['offset_mv']:.1f}, edge gains {[found[key] for key in EDGES[2:]]} dB, "
          f"failed measures {sorted(failed)}")
    assert found["gain_db"] < 0

    # Expect the 3 mV offset to latch the loop at a rail, far past the offset row
    assert abs(found["offset_mv"]) > 100
    assert found.get("pm_deg", 0) < 60
    for key in EDGES[2:]:
        assert found[key] == pytest.approx(-60)
    assert failed <= MAY_FAIL


def test_missing_bias_cell_fails(unbiased):
    raised, log = unbiased
    printed = [name for name in LOOP + EDGES if re.search(rf"(?m)^{name}\s*=", log)]
    print(f"no ota_bias: harness raised {raised}, figures printed {printed or 'none'}")
    assert raised
    assert "unknown subckt" in log and "ota_bias" in log
    assert not printed
