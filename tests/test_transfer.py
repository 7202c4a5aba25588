"""CTIA transfer sequence and the INL post script on synthetic runs"""

import os
import re
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from manhattan.ctia import transfer as module
from manhattan.ctia.schedule import T_HALF
from manhattan.ctia.transfer import (HIGH_END, LOW_END, MIDDLE, POINTS, RANGE, SWEEPS, SWING, VREF,
                                     bench, bench_sources, difference, nominal, sequence,
                                     swap_frames, swap_times)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "ctia.toml"
COMMITTED = ROOT / "benches" / "ctia_transfer.inc"
LIMITS = ROOT / "signoff" / "ctia.limits.toml"

C_NOMINAL, FULL_SCALE = nominal(SIZING)
IDEAL = T_HALF / C_NOMINAL

# Mark the post script's guard lines
GUARD = "ctia_transfer: guard:"

# Put the ends where a calibrated run puts them
LOW = -SWING / IDEAL
HIGH = SWING / IDEAL


def inl_limit():
    with LIMITS.open("rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    return rows["ctia_inl"]["max"]


def straight(point, parity, amperes):
    return SWING * (point - MIDDLE) / (HIGH_END - MIDDLE)


def write_run(folder, shape=straight, swap=0.0, low=LOW, high=HIGH, kept=0, drop=(), lit_shift=0.0,
              lit_shape=None):
    """A run folder as the deck leaves it, with outputs given by shape(point, parity, d), and
    the lit sweep's by lit_shape or lit_shift higher."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = bench()
    printed = {"vref_v": VREF, "full_scale_na": SWING / IDEAL * 1e9, "offset_mv": 0.0,
               "calibration_kept": kept, "end_low_na": low * 1e9, "end_high_na": high * 1e9}
    lines = ["Circuit: ctia_transfer"] + [f"{name:<20}=  {value:.9e}" for name, value in printed.items()
                                          if name not in drop]
    (folder / "run.log").write_text("\n".join(lines) + "\n")

    # Hold each sample's value for 100 ns around its time
    # C1 reads b - a: full scale where it is stored, and that plus swap where it is read back.
    stored_at, read_at = swap_times(setup)
    samples = {stored_at: (VREF, VREF, VREF + SWING)}
    for frame in setup.frames:
        out = VREF
        if frame.stage in SWEEPS:
            given = lit_shape if frame.stage == "lit" and lit_shape else shape
            out += given(frame.point, frame.parity, difference(frame.point, low, high))
            out += lit_shift if frame.stage == "lit" else 0.0
        time = setup.readout[frame.number]
        samples[time] = (out, VREF, VREF + (SWING + swap if time == read_at else 0.0))
    rows = [(time + edge, *values) for time, values in sorted(samples.items())
            for edge in (-50e-9, 50e-9)]
    text = ["time v(out) v(xdut.a) v(xdut.b)"] + [" ".join(f"{v:.12e}" for v in row) for row in rows]
    (folder / "ctia_transfer.txt").write_text("\n".join(text) + "\n")
    return folder


def post(folder):
    """Run the post script as signoff does and return its figures and output."""
    done = subprocess.run([sys.executable, "-m", "benches.ctia_transfer"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    print(done.stdout + done.stderr)
    return done, figures


def judged(stages=SWEEPS):
    """The judged frames of the given sweeps between the ends."""
    return [frame for frame in bench().frames
            if frame.stage in stages and LOW_END <= frame.point <= HIGH_END]


def lstsq_inl(shape, lit_shift=0.0, stages=SWEEPS, lit_shape=None):
    """The INL of shape over both ends, fitted by numpy's lstsq."""
    x, y = [], []
    for frame in judged(stages):
        amperes = difference(frame.point, LOW, HIGH)
        given = lit_shape if frame.stage == "lit" and lit_shape else shape
        x.append(amperes)
        y.append(given(frame.point, frame.parity, amperes) + lit_shift * (frame.stage == "lit"))
    x, y = np.array(x), np.array(y)
    (slope, intercept), *_ = np.linalg.lstsq(np.column_stack([x, np.ones_like(x)]), y, rcond=None)
    return float(np.max(np.abs(y - slope * x - intercept)) / RANGE * 100)


def bow(inl_pct, stages=SWEEPS):
    """A calibrated transfer bowed by a parabola whose INL over the ends is inl_pct, fitted over
    the judged points of the given sweeps."""
    fitted = np.array([(frame.point - MIDDLE) / (HIGH_END - MIDDLE) for frame in judged(stages)])
    depth = inl_pct / 100 * RANGE / (1 - np.mean(fitted ** 2))

    def shape(point, parity, amperes):
        u = (point - MIDDLE) / (HIGH_END - MIDDLE)
        return SWING * u + depth * (u ** 2 - 1)
    return shape


def test_sequence_measures_every_point_in_both_parities():
    frames = sequence()
    sweep = [(frame.point, frame.parity) for frame in frames if frame.stage == "sweep"]
    lit = [(frame.point, frame.parity) for frame in frames if frame.stage == "lit"]
    print(f"{len(frames)} frames, {len(sweep)} judged frames from the dark and {len(lit)} lit")
    assert sorted(sweep) == sorted((point, parity) for point in range(1, POINTS + 1)
                                   for parity in ("odd", "even"))
    assert sorted(lit) == sorted((point, parity) for point in range(LOW_END + 1, HIGH_END)
                                 for parity in ("odd", "even"))
    assert [frame.stage for frame in frames[:6]] == ["lead", "calibration", "calibration"] * 2


@pytest.mark.parametrize("offset", [-0.02, 0.0, 0.02])
def test_sweeps_differ_by_their_background(offset):
    low, high = (-SWING - offset) / IDEAL, (SWING - offset) / IDEAL
    frames = sequence()
    top = max(0.0, -(low + high)) + high
    lit_frames = dark_frames = 0
    for before, frame in zip(frames, frames[1:]):
        if frame.stage not in SWEEPS:
            continue
        previous, current = (f.current.value(FULL_SCALE, low, high) for f in (before, frame))

        # Read each judged frame's difference from the currents of its pair
        assert current - previous == pytest.approx(difference(frame.point, low, high), abs=1e-21)
        if frame.stage == "lit":
            lit_frames += 1
            assert min(previous, current) > 0 and max(previous, current) >= top * (1 - 1e-12)
        else:
            dark_frames += 1
            assert min(previous, current) <= abs(low + high) + 1e-21
    print(f"offset {offset * 1e3:+.0f} mV: {dark_frames} pairs with a dark frame, {lit_frames} "
          f"with both frames lit and one at the upper end's {top * 1e9:.4f} nA")
    assert (dark_frames, lit_frames) == (2 * POINTS, 2 * (HIGH_END - LOW_END - 1))


def test_points_four_and_twenty_eight_are_the_ends():
    low, high = -6.2e-9, 5.9e-9
    print(f"d_4 {difference(LOW_END, low, high)!r}, d_28 {difference(HIGH_END, low, high)!r}")
    assert difference(LOW_END, low, high) == low
    assert difference(HIGH_END, low, high) == high
    middle = (low + high) / 2
    steps = np.diff([difference(point, low, high) for point in range(1, POINTS + 1)])
    assert difference(1, low, high) == pytest.approx(middle - 1.25 * (high - low) / 2)
    assert difference(POINTS, low, high) == pytest.approx(middle + 1.25 * (high - low) / 2)
    assert np.allclose(steps, steps[0])


@pytest.mark.parametrize("offset", [-0.02, 0.0, 0.02])
def test_currents_are_never_negative(offset):
    low, high = (-SWING - offset) / IDEAL, (SWING - offset) / IDEAL
    values = [frame.current.value(FULL_SCALE, low, high) for frame in sequence()]
    print(f"offset {offset * 1e3:+.0f} mV: currents from {min(values) * 1e9:.4f} to "
          f"{max(values) * 1e9:.4f} nA")
    assert min(values) >= 0
    assert max(values) <= (1.25 * SWING + abs(offset)) / IDEAL * (1 + 1e-12)


def test_deck_reads_the_frames_of_the_sequence():
    deck = (ROOT / "benches" / "ctia_transfer.sp").read_text()
    found = re.findall(r"(?m)^meas tran (cal|end)_(high|low)_(odd|even) find v\(out\) at=\$&tr_read(\d+)$",
                       deck)
    print(f"the deck reads {len(found)} frames before the sweep")
    assert len(found) == 8
    frames = sequence()
    for stage, end, parity, number in found:
        frame = frames[int(number) - 1]
        expected = {("cal", "high"): 1, ("cal", "low"): -1, ("end", "high"): HIGH_END,
                    ("end", "low"): LOW_END}[stage, end]
        assert frame.stage == {"cal": "calibration", "end": "ends"}[stage]
        assert frame.point == expected and frame.parity == parity, (stage, end, parity, number)


def test_swap_is_carried_across_an_even_edge():
    frames = sequence()
    stored, reread = swap_frames(frames)
    stored_at, read_at = swap_times(bench())
    print(f"full scale stored in frame {stored} until {stored_at * 1e6:.2f} us, read back in "
          f"frame {reread} at {read_at * 1e6:.2f} us")
    assert (stored, reread) == (5, 6)
    assert frames[stored - 1].parity == "odd" and frames[reread - 1].parity == "even"

    # Count the times by hand: power-up 1 us, frames of 22 us, store 10 us, readout 20 to 21 us
    assert stored_at == pytest.approx(1e-6 + 4 * 22e-6 + 10e-6, abs=1e-12)
    assert read_at == pytest.approx(1e-6 + 5 * 22e-6 + 21e-6 - 0.1e-6, abs=1e-12)
    assert frames[stored - 1].current.value(FULL_SCALE, LOW, HIGH) == FULL_SCALE
    assert frames[reread - 1].current.value(FULL_SCALE, LOW, HIGH) == 0


def evaluate(expression, values):
    text = expression.strip("{}")
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", repr(value), text)
    return eval(text, {"max": max})


def test_photocurrent_source_follows_the_sequence():
    low, high = -6.1e-9, 5.95e-9
    values = {"ipd_full": FULL_SCALE, "ipd_high": high, "ipd_low": low,
              "ipd_level": max(0.0, -(high + low))}
    text = bench_sources(SIZING)
    body = text[text.index("ipd pd 0 pwl("):].replace("\n+", " ")
    tokens = re.findall(r"\{[^}]*\}|\S+", body[body.index("(") + 1:body.rindex(")")])
    times = [0.0 if token == "0" else float(token[:-1]) * 1e-9 for token in tokens[0::2]]
    amperes = [evaluate(token, values) for token in tokens[1::2]]
    setup = bench()
    print(f"{len(times)} PWL points over {times[-1] * 1e6:.0f} us")
    for frame in setup.frames:
        middle = setup.readout[frame.number] - 5e-6
        assert np.interp(middle, times, amperes) == pytest.approx(
            frame.current.value(FULL_SCALE, low, high), rel=1e-12, abs=1e-24)


def test_committed_include_is_fresh():
    print("benches/ctia_transfer.inc equals a fresh write from sizing/ctia.toml")
    assert COMMITTED.read_text() == bench_sources(SIZING), (
        "benches/ctia_transfer.inc differs from python -m manhattan.ctia.transfer; run make schedule")


def test_include_weights_are_exact():
    for frame in sequence():
        assert isinstance(frame.current.high, Fraction) and isinstance(frame.current.low, Fraction)
    assert module.weights(LOW_END) == (0, 1) and module.weights(HIGH_END) == (1, 0)
    with pytest.raises(ValueError, match="point 32"):
        module.weights(32)


@pytest.mark.parametrize("inl_pct", [0.45, 0.55])
def test_known_bow(tmp_path, inl_pct):
    done, figures = post(write_run(tmp_path, bow(inl_pct)))
    limit = inl_limit()
    verdict = "meets" if figures["inl_pct"] <= limit else "misses"
    print(f"bow of {inl_pct} %: inl_pct {figures['inl_pct']:.4f}, {verdict} the {limit} % row")
    assert done.returncode == 0 and GUARD not in done.stdout
    assert figures["inl_pct"] == pytest.approx(inl_pct, abs=1e-4)
    assert (figures["inl_pct"] <= limit) == (inl_pct < limit)


def test_straight_transfer(tmp_path):
    done, figures = post(write_run(tmp_path))
    assert done.returncode == 0
    assert figures["inl_pct"] < 1e-6
    assert figures["slope_mv_per_na"] == pytest.approx(IDEAL * 1e-6, rel=1e-6)
    assert figures["end_low_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case, shape, expected", [
    ("flat", lambda point, parity, amperes: 0.0, 50.0),
    ("half slope", lambda point, parity, amperes: straight(point, parity, amperes) / 2, 25.0),
    ("dead odd parity", lambda point, parity, amperes:
        straight(point, parity, amperes) if parity == "even" else 0.5e-3, 50.0),
])
def test_broken_transfer_fails_on_a_number(tmp_path, case, shape, expected):
    done, figures = post(write_run(tmp_path, shape))
    print(f"{case}: inl_pct {figures.get('inl_pct')}")
    assert done.returncode == 0
    assert GUARD in done.stdout and GUARD in (tmp_path / "run.log").read_text()
    assert figures["inl_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["inl_pct"] > inl_limit()


def test_kept_calibration_is_named(tmp_path):
    done, figures = post(write_run(tmp_path, kept=1))
    assert "nominal full scale was kept" in done.stdout
    assert figures["inl_pct"] < 1e-6


@pytest.mark.parametrize("off_mv, trips", [(1.9, False), (2.1, True)])
@pytest.mark.parametrize("end", ["low", "high"])
def test_end_guard(tmp_path, end, off_mv, trips):
    def shape(point, parity, amperes):
        value = straight(point, parity, amperes)
        if (end == "high" and point == HIGH_END) or (end == "low" and point == LOW_END):
            value += off_mv * 1e-3
        return value

    done, figures = post(write_run(tmp_path, shape))
    error = figures[f"end_{end}_error_mv"]
    state = "tripped" if GUARD in done.stdout else "held"
    print(f"{end} end {off_mv} mV off: end error {error:.3f} mV, guard {state}")
    assert error == pytest.approx(off_mv, abs=1e-6)
    assert (GUARD in done.stdout) == trips
    expected = off_mv * 1e-3 / RANGE * 100 if trips else lstsq_inl(shape)
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1.5e-3, -2.5e-3), (-2.5e-3, 1.5e-3)])
@pytest.mark.parametrize("parity", ["odd", "even"])
def test_largest_deviation_is_taken_in_either_order(tmp_path, first, second, parity):
    bumps = {(10, parity): first, (20, "even" if parity == "odd" else "odd"): second}

    def shape(point, frame_parity, amperes):
        return straight(point, frame_parity, amperes) + bumps.get((point, frame_parity), 0.0)

    done, figures = post(write_run(tmp_path, shape))
    expected = lstsq_inl(shape)
    print(f"bumps {first * 1e3:+.1f} and {second * 1e3:+.1f} mV: inl_pct {figures['inl_pct']:.5f}, "
          f"lstsq {expected:.5f}")
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["inl_pct"] > 2.3e-3 / RANGE * 100


def test_parities_are_fitted_apart(tmp_path):
    def shape(point, parity, amperes):
        return straight(point, parity, amperes) * (1.01 if parity == "odd" else 1.0)

    done, figures = post(write_run(tmp_path, shape))
    ratio = figures["slope_odd_mv_per_na"] / figures["slope_even_mv_per_na"]
    print(f"odd slope {figures['slope_odd_mv_per_na']:.4f}, even {figures['slope_even_mv_per_na']:.4f} "
          f"mV/nA, inl_pct {figures['inl_pct']:.4f}")
    assert ratio == pytest.approx(1.01, rel=1e-6)
    assert figures["inl_pct"] == pytest.approx(0.5 * 0.01 * SWING / RANGE * 100, rel=0.01)


@pytest.mark.parametrize("shift_mv", [-3.0, 3.0])
def test_lit_shift_is_read(tmp_path, shift_mv):
    done, figures = post(write_run(tmp_path, lit_shift=shift_mv * 1e-3))
    expected = lstsq_inl(straight, shift_mv * 1e-3)
    print(f"lit sweep {shift_mv:+.1f} mV off: lit_shift_mv {figures['lit_shift_mv']:+.4f}, inl_pct "
          f"{figures['inl_pct']:.4f} against lstsq {expected:.4f}, inl_dark_pct {figures['inl_dark_pct']:.2e}")
    assert done.returncode == 0 and GUARD not in done.stdout
    assert figures["lit_shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["inl_dark_pct"] < 1e-6


@pytest.mark.parametrize("share, meets", [(0.99, True), (1.01, False)])
def test_lit_shift_at_the_row(tmp_path, share, meets):
    # Find the shift of the lit sweep whose INL is the row's limit
    limit = inl_limit()
    edge = 1e-3 * limit / lstsq_inl(straight, 1e-3)
    done, figures = post(write_run(tmp_path, lit_shift=share * edge))
    print(f"lit sweep {share * edge * 1e3:.4f} mV off, {share} of the row's edge: inl_pct "
          f"{figures['inl_pct']:.4f} against {limit} %")
    assert figures["inl_pct"] == pytest.approx(share * limit, rel=1e-4)
    assert (figures["inl_pct"] <= limit) == meets


@pytest.mark.parametrize("dark_bump, lit_bump", [(1.5e-3, -2.5e-3), (-2.5e-3, 1.5e-3)])
def test_dark_inl_leaves_the_lit_sweep_out(tmp_path, dark_bump, lit_bump):
    def dark(point, parity, amperes):
        return straight(point, parity, amperes) + dark_bump * (point == 10 and parity == "odd")

    def lit(point, parity, amperes):
        return straight(point, parity, amperes) + lit_bump * (point == 20 and parity == "even")

    done, figures = post(write_run(tmp_path, dark, lit_shape=lit))
    joint = lstsq_inl(dark, lit_shape=lit)
    alone = lstsq_inl(dark, stages=("sweep",))
    print(f"dark bump {dark_bump * 1e3:+.1f} mV, lit bump {lit_bump * 1e3:+.1f} mV: inl_pct "
          f"{figures['inl_pct']:.5f} (lstsq {joint:.5f}), inl_dark_pct {figures['inl_dark_pct']:.5f} "
          f"(lstsq {alone:.5f})")
    assert figures["inl_pct"] == pytest.approx(joint, rel=1e-4)
    assert figures["inl_dark_pct"] == pytest.approx(alone, rel=1e-4)
    assert figures["lit_shift_mv"] == pytest.approx((lit_bump - dark_bump) * 1e3 / 46, rel=1e-4)


@pytest.mark.parametrize("swap_mv", [-12.5, 3.0])
def test_swap_error(tmp_path, swap_mv):
    done, figures = post(write_run(tmp_path, swap=swap_mv * 1e-3))
    print(f"C1 moved by {swap_mv} mV across the swap: swap_error_mv {figures['swap_error_mv']}")
    assert figures["swap_error_mv"] == pytest.approx(swap_mv, abs=1e-6)


def garble(folder, damage):
    if damage == "no log":
        (folder / "run.log").unlink()
    elif damage == "no waves":
        (folder / "ctia_transfer.txt").unlink()
    elif damage == "header":
        path = folder / "ctia_transfer.txt"
        path.write_text(path.read_text().replace("v(xdut.b)", "v(xdut.t2)", 1))
    elif damage == "text in waves":
        path = folder / "ctia_transfer.txt"
        lines = path.read_text().split("\n")
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "short waves":
        path = folder / "ctia_transfer.txt"
        lines = path.read_text().split("\n")
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif damage == "garbled figure":
        path = folder / "run.log"
        path.write_text(path.read_text().replace("end_high_na", "end_high_na = nan\nx", 1))


@pytest.mark.parametrize("damage, message", [
    ("no log", "no run.log"),
    ("no waves", "no ctia_transfer.txt"),
    ("header", "columns"),
    ("text in waves", "not a number"),
    ("short waves", "before the sample"),
    ("garbled figure", "not a number"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    garble(write_run(tmp_path), damage)
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr and "inl_pct" not in figures


def test_missing_figure_fails(tmp_path):
    done, figures = post(write_run(tmp_path, drop=("end_low_na",)))
    assert done.returncode != 0 and "prints no end_low_na" in done.stderr


def test_plots_of_the_corners(tmp_path):
    from manhattan.datasheet.plots import DatasheetError
    from manhattan.datasheet.transfer import BENCH, draw, read_corners

    spec = tmp_path / "spec"
    for corner, inl_pct in (("tt", 0.2), ("slow", 0.3), ("fast", 0.4), ("ff_hot_low", 0.45)):
        write_run(spec / BENCH / corner, bow(inl_pct))
    corners = read_corners(spec, SIZING)
    paths = draw(corners, tmp_path / "pictures")
    print(f"wrote {', '.join(path.name for path in paths)}")
    assert all(path.stat().st_size > 10_000 for path in paths)
    assert [round(result.inl_pct, 4) for result, _ in corners.values()] == [0.2, 0.3, 0.4, 0.45]

    # Refuse a run folder without one of the corners
    (spec / BENCH / "slow" / "ctia_transfer.txt").unlink()
    with pytest.raises(DatasheetError, match="slow.*no ctia_transfer.txt"):
        read_corners(spec, SIZING)


@pytest.mark.parametrize("share, trips", [(0.76, False), (0.74, True), (1.24, False), (1.26, True)])
def test_slope_guard(tmp_path, share, trips):
    low, high = -SWING / (share * IDEAL), SWING / (share * IDEAL)
    done, figures = post(write_run(tmp_path, low=low, high=high))
    state = "tripped" if GUARD in done.stdout else "held"
    print(f"slope {share} times T/(2C) with both ends in place: guard {state}, "
          f"inl_pct {figures['inl_pct']:.4f}")
    assert ("fitted slope" in done.stdout) == trips
    assert (figures["inl_pct"] > inl_limit()) == trips
