"""The ctia_transfer deck and its post script on an ideal stand-in"""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import benchrun
from manhattan.ctia.transfer import HIGH_END, LOW_END, RANGE, SWEEPS, bench, difference
from manhattan.sizing.tables import TableError, run_ngspice

DECK = benchrun.ROOT / "benches" / "ctia_transfer.sp"
INCLUDE = benchrun.ROOT / "benches" / "ctia_transfer.inc"
STANDIN = benchrun.ROOT / "tests" / "cases" / "ctia_standin.spice"

# Scale the stand-in's capacitors so that its gain is that share of T/(2C), and put
# a capacitance on C1's floating plate
# 0.76 lies just inside the calibration's 25 % guard and 0.74 just outside. The stand-in's
# capacitors are the sizing's at tt, and the deck's nominal current fills 0.3 V in 10 us.
with (benchrun.ROOT / "sizing" / "ctia.toml").open("rb") as file:
    C = tomllib.load(file)["corner"]["tt"]["c_ff"] * 1e-15
NOMINAL_NA = 0.3 * C / 10e-6 * 1e9
NEGLIGIBLE = 1e-18
PLATE = 4e-15
CASES = {"ideal": (1.0, NEGLIGIBLE), "gain_0.76": (1 / 0.76, NEGLIGIBLE),
         "gain_0.74": (1 / 0.74, NEGLIGIBLE), "plate_4ff": (1.0, PLATE)}


# Run the stand-in with ngspice's default solver
# Its ideal switches and behavioural OTA stop KLU, which the deck asks for, on a time step of
# about 1e-18 s in the first transient (test_standin_under_klu_stops below).
KLU = ".options klu\n"


def simulate(name, folder, solver="default"):
    """Run the deck on the stand-in, then the post script on its folder."""
    cells = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    scale, plate = CASES[name]
    cells.write_text(f".param standin_cscale={scale!r} standin_plate={plate!r}\n")
    text = benchrun.compose(DECK, benchrun.corner("tt"), [STANDIN, cells])
    text = text.replace(".include ctia_transfer.inc", f".include {INCLUDE}")
    assert KLU in text, "the deck no longer asks for KLU"
    if solver == "default":
        text = text.replace(KLU, "")
    run = folder / "run"
    deck_output = run_ngspice(text, run, minutes=10)
    (run / "run.log").write_text(deck_output)
    done = subprocess.run([sys.executable, "-m", "benches.ctia_transfer", "--dir", str(run)],
                          cwd=benchrun.ROOT, capture_output=True, text=True, timeout=120)
    return deck_output, done


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctia_transfer")
    print(f"\nrunning ctia_transfer on the stand-in in {len(CASES)} cases in {folder}")
    with ThreadPoolExecutor(len(CASES)) as pool:
        futures = {name: pool.submit(simulate, name, folder / name) for name in CASES}
        return {name: future.result() for name, future in futures.items()}


def numbers(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text)}


@pytest.mark.parametrize("name", ["ideal", "gain_0.76"])
def test_calibration_follows_the_gain(runs, name):
    deck_output, done = runs[name]
    deck, post = numbers(deck_output), numbers(done.stdout)
    share = 1 / CASES[name][0]
    print(f"{name}: full scale {deck['full_scale_na']:.4f} nA, kept {deck['calibration_kept']:g}, "
          f"inl_pct {post['inl_pct']:.4f}, ends {post['end_low_error_mv']:+.4f} and "
          f"{post['end_high_error_mv']:+.4f} mV, swap {post['swap_error_mv']:+.4f} mV")
    assert done.returncode == 0 and "ctia_transfer: guard:" not in done.stdout
    assert deck["calibration_kept"] == 0
    assert deck["full_scale_na"] == pytest.approx(NOMINAL_NA / share, rel=2e-3)
    assert abs(post["end_low_error_mv"]) < 0.05 and abs(post["end_high_error_mv"]) < 0.05
    assert post["inl_pct"] < 0.01
    assert abs(post["swap_error_mv"]) < 0.1
    assert post["slope_odd_mv_per_na"] == pytest.approx(post["slope_even_mv_per_na"], rel=1e-4)


def test_gain_past_the_guard_keeps_the_nominal_current(runs):
    deck_output, done = runs["gain_0.74"]
    deck, post = numbers(deck_output), numbers(done.stdout)
    print(f"gain 0.74: full scale {deck['full_scale_na']:.4f} nA, kept {deck['calibration_kept']:g}, "
          f"inl_pct {post['inl_pct']:.3f}")
    assert deck["calibration_kept"] == 1
    assert deck["end_high_na"] == pytest.approx(NOMINAL_NA, rel=1e-4)
    assert deck["end_low_na"] == pytest.approx(-NOMINAL_NA, rel=1e-4)
    assert "nominal full scale was kept" in done.stdout
    assert post["inl_pct"] == pytest.approx(26 * 0.3 / 0.6, rel=0.02)


def test_swap_error_of_a_plate_capacitance(runs):
    deck_output, done = runs["plate_4ff"]
    post = numbers(done.stdout)

    # Count the plate's charge by hand
    # C1's top plate holds at vref + V while it floats and joins vref at the swap, so the
    # plate's charge C_p V moves onto C1 and its voltage rises by V C_p / C.
    stored = NOMINAL_NA * 1e-9 * 10e-6 / C
    hand = stored * PLATE / C
    print(f"4 fF on C1's floating plate: swap_error_mv {post['swap_error_mv']:+.3f}, "
          f"hand {hand * 1e3:+.3f} mV")
    assert post["swap_error_mv"] == pytest.approx(hand * 1e3, rel=0.05)


def test_plate_capacitance_bends_the_even_frames(runs):
    deck_output, done = runs["plate_4ff"]
    deck, post = numbers(deck_output), numbers(done.stdout)

    # Read back each stored current 1 + C_p/C larger where C1 holds it
    # C1 stores in odd frames and is read back in the even ones, which read the previous
    # frame's current that much larger.
    share = PLATE / C
    low, high = deck["end_low_na"] * 1e-9, deck["end_high_na"] * 1e-9
    frames = bench().frames
    x, y = [], []
    for before, frame in zip(frames, frames[1:]):
        if frame.stage in SWEEPS and LOW_END <= frame.point <= HIGH_END:
            amperes = difference(frame.point, low, high)
            previous = before.current.value(NOMINAL_NA * 1e-9, low, high)
            x.append(amperes)
            y.append(amperes - share * previous * (frame.parity == "even"))
    x, y = np.array(x), np.array(y)
    slope, intercept = np.polyfit(x, y, 1)
    hand = np.max(np.abs(y - slope * x - intercept)) * 10e-6 / C / RANGE * 100
    print(f"4 fF on C1's floating plate: inl_pct {post['inl_pct']:.4f}, hand {hand:.4f}; slopes "
          f"odd {post['slope_odd_mv_per_na']:.4f}, even {post['slope_even_mv_per_na']:.4f} mV/nA")
    assert post["inl_pct"] == pytest.approx(hand, rel=0.1)
    assert post["slope_even_mv_per_na"] > post["slope_odd_mv_per_na"]


@pytest.mark.xfail(strict=True, raises=TableError,
                   reason="the stand-in's ideal switches and behavioural OTA stop KLU on a time "
                          "step of about 1e-18 s at node xdut.core in the first transient")
def test_standin_under_klu_stops(tmp_path):
    print("the deck as it stands, with KLU, on the ideal stand-in")
    simulate("ideal", tmp_path / "klu", solver="klu")
