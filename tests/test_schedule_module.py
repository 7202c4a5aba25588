"""CTIA frame schedule and its PWL sources"""

import math
import re

import numpy as np
import pytest

from manhattan.ctia import schedule as module
from manhattan.ctia.schedule import (EDGE, GAP, LINES, T_HALF, Schedule, control_sources,
                                     photocurrent_source)

# Give the plan's table once more, to catch an edited row
PLAN = {
    (None, "power-up reset"): (1, 1, 1, 1, 1),
    ("odd", "store"): (1, 0, 1, 0, 1),
    ("odd", "subtract"): (1, 0, 0, 1, 1),
    ("odd", "readout"): (1, 0, 0, 1, 0),
    ("odd", "reset"): (1, 1, 0, 1, 1),
    ("even", "store"): (0, 1, 0, 1, 1),
    ("even", "subtract"): (0, 1, 1, 0, 1),
    ("even", "readout"): (0, 1, 1, 0, 0),
    ("even", "reset"): (1, 1, 1, 0, 1),
}
LENGTHS_US = {"power-up reset": 1, "store": 10, "subtract": 10, "readout": 1, "reset": 1}
LEVELS = {"{vdd}": 1.0, "0": 0.0}
SOURCE = re.compile(r"^(\S+) (\S+) (\S+) pwl\((.*)\)$")


def parse_time(text):
    if text == "0":
        return 0.0
    if not text.endswith("n"):
        raise ValueError(f"unparsed time {text!r}")
    return float(text[:-1]) * 1e-9


def parse_sources(text, value=LEVELS.__getitem__):
    """Each source's name, nodes and points, from ngspice text with continuation lines."""
    statements = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    sources = {}
    for statement in statements:
        match = SOURCE.match(statement)
        assert match, f"unparsed line {statement!r}"
        name, plus, minus, body = match.groups()
        tokens = body.split()
        assert tokens and len(tokens) % 2 == 0, f"odd number of PWL values in {name}"
        times = [parse_time(token) for token in tokens[0::2]]
        values = [value(token) for token in tokens[1::2]]
        assert all(b > a for a, b in zip(times, times[1:])), f"{name} has times out of order"
        sources[name] = (plus, minus, np.array(times), np.array(values))
    return sources


def level(sources, line, time):
    _, _, times, values = sources[f"v{line}"]
    return np.interp(time, times, values)


def probe_times(sources):
    """Every breakpoint and the midpoint of every interval between breakpoints.

    Each line is linear and at least 0 between breakpoints, so two lines that are both
    above 0 anywhere in an interval are both above 0 at its midpoint.
    """
    points = np.unique(np.concatenate([times for _, _, times, _ in sources.values()]))
    return np.concatenate([points, (points[1:] + points[:-1]) / 2])


@pytest.fixture(scope="module")
def sources():
    return parse_sources(control_sources(Schedule(4)))


def test_table_holds_the_plan():
    print(f"checking {len(module.TABLE)} table rows against the plan")
    rows = {(row.parity, row.name): tuple(row.levels()[line] for line in LINES) for row in module.TABLE}
    assert rows == PLAN


def test_phases_are_placed_in_order():
    schedule = Schedule(3)
    print("placing the phases of three frames")
    expected = [(0, None, "power-up reset")]
    for frame, parity in ((1, "odd"), (2, "even"), (3, "odd")):
        expected += [(frame, parity, name) for name in ("store", "subtract", "readout", "reset")]
    assert [(slot.frame, slot.parity, slot.name) for slot in schedule.slots] == expected
    for before, after in zip(schedule.slots, schedule.slots[1:]):
        assert after.start == before.stop
    for slot in schedule.slots:
        assert slot.length == pytest.approx(LENGTHS_US[slot.name] * 1e-6, rel=1e-9)
        assert tuple(slot.levels[line] for line in LINES) == PLAN[(slot.parity, slot.name)]
    assert schedule.stop == pytest.approx(1e-6 + 3 * 22e-6, rel=1e-12)


def test_power_up_can_be_left_out():
    print("placing two frames without the power-up reset")
    schedule = Schedule(2, power_up=None)
    assert schedule.slots[0].name == "store" and schedule.slots[0].start == 0.0
    assert schedule.stop == pytest.approx(44e-6, rel=1e-12)
    assert schedule.frame_starts() == pytest.approx((0.0, 22e-6), abs=1e-15)


def test_held_start_comes_first():
    print("placing a 0.5 us hold with both capacitors off before the power-up reset")
    schedule = Schedule(2, hold=0.5e-6)
    assert [slot.name for slot in schedule.slots[:2]] == ["hold", "power-up reset"]
    assert schedule.slots[0].levels == {"pos_int": 1, "neg_int": 1, "sel1": 0, "sel2": 0,
                                        "pd_en": 1}
    assert schedule.frame_starts()[0] == pytest.approx(1.5e-6, rel=1e-12)
    assert schedule.waveform("sel1")[:3] == [(0.0, 0), (0.5e-6 + EDGE + GAP, 0),
                                             (0.5e-6 + 2 * EDGE + GAP, 1)]
    with pytest.raises(ValueError, match="hold of .* shorter than two gaps"):
        Schedule(2, hold=2 * (EDGE + GAP) * (1 - 1e-9))


def test_sample_times():
    schedule = Schedule(2)
    samples = schedule.samples()
    print("sample times:", [(s.frame, s.parity, s.store, s.readout) for s in samples])
    assert [(s.frame, s.parity) for s in samples] == [(1, "odd"), (2, "even")]
    assert samples[0].store == pytest.approx(1e-6 + 9e-6, rel=1e-12)
    assert samples[0].readout == pytest.approx(1e-6 + 21e-6 - 0.1e-6, rel=1e-12)
    assert samples[1].store == pytest.approx(23e-6 + 9e-6, rel=1e-12)
    assert samples[1].readout == pytest.approx(23e-6 + 21e-6 - 0.1e-6, rel=1e-12)


def test_first_line_names_the_generator():
    text = control_sources(Schedule(1))
    print("first line:", text.splitlines()[0])
    assert text.splitlines()[0] == "* Written by python -m manhattan.ctia.schedule; do not edit"
    assert max(len(line) for line in text.splitlines()) < 100


def test_every_line_has_an_exact_complement(sources):
    print(f"checking {len(sources)} sources for complements")
    assert set(sources) == {f"v{line}{suffix}" for line in LINES for suffix in ("", "_b")}
    for line in LINES:
        plus, minus, times, values = sources[f"v{line}"]
        plus_b, minus_b, times_b, values_b = sources[f"v{line}_b"]
        assert (plus, minus, plus_b, minus_b) == (line, "0", f"{line}_b", "0")
        assert np.array_equal(times, times_b)
        assert np.array_equal(values + values_b, np.ones_like(values))


def test_levels_at_every_phase_middle(sources):
    schedule = Schedule(4)
    print(f"checking the levels at the middle of {len(schedule.slots)} phases")
    for slot in schedule.slots:
        middle = (slot.start + slot.stop) / 2
        for line in LINES:
            assert level(sources, line, middle) == slot.levels[line], (slot, line)


def test_break_before_make(sources):
    # Judge the lines in their on sense, the complements being exact inverses
    falls, rises = [], []
    for line in LINES:
        _, _, times, values = sources[f"v{line}"]
        for k in range(len(times) - 1):
            if values[k] > values[k + 1]:
                falls.append((times[k], times[k + 1]))
            elif values[k] < values[k + 1]:
                rises.append((times[k], times[k + 1]))
    print(f"checking {len(falls)} falling against {len(rises)} rising edges")
    assert falls and rises
    for fall_start, fall_end in falls:
        assert fall_end - fall_start == pytest.approx(EDGE, rel=1e-6)
        for rise_start, _ in rises:
            if abs(rise_start - fall_start) < 0.5e-6:
                assert rise_start - fall_end >= GAP - 1e-13, (fall_start, rise_start)


def test_selections_never_overlap(sources):
    schedule = Schedule(4)
    times = probe_times(sources)
    both = times[(level(sources, "sel1", times) > 0) & (level(sources, "sel2", times) > 0)]
    print(f"sel1 and sel2 both on at {len(both)} of {len(times)} probe times")
    assert both.size and both.max() <= schedule.power_up + EDGE


def test_directions_overlap_only_in_reset(sources):
    schedule = Schedule(4)
    resets = [(slot.start, slot.stop + EDGE) for slot in schedule.slots if "reset" in slot.name]
    times = probe_times(sources)
    both = times[(level(sources, "pos_int", times) > 0) & (level(sources, "neg_int", times) > 0)]
    print(f"pos_int and neg_int both on at {len(both)} probe times, in {len(resets)} resets")
    assert both.size
    for time in both:
        assert any(start <= time <= stop for start, stop in resets), time


def test_photocurrent_source():
    schedule = Schedule(3)
    currents = [5.4e-9, 1.2e-9, 1.2e-9]
    text = photocurrent_source(schedule, currents)
    print(text.strip())
    parsed = parse_sources(text, value=float)
    plus, minus, times, values = parsed["ipd"]
    assert (plus, minus) == ("pd", "0")
    assert np.interp(0.5e-6, times, values) == 5.4e-9
    for start, amperes in zip(schedule.frame_starts(), currents):
        assert np.interp(start + T_HALF / 2, times, values) == amperes
    second = schedule.frame_starts()[1]
    assert np.interp(second - 1e-12, times, values) == 5.4e-9
    assert np.interp(second + EDGE + 1e-12, times, values) == 1.2e-9
    assert np.interp(second + EDGE / 2, times, values) == pytest.approx(3.3e-9, rel=1e-6)
    renamed = parse_sources(photocurrent_source(schedule, currents, "ilight", "x", "y"), value=float)
    assert renamed["ilight"][:2] == ("x", "y")


def test_patched_row_reaches_the_sources(monkeypatch):
    print("swapping pos_int and neg_int in the even rows")
    patched = tuple(row._replace(pos_int=row.neg_int, neg_int=row.pos_int) if row.parity == "even"
                    else row for row in module.TABLE)
    monkeypatch.setattr(module, "TABLE", patched)
    sources = parse_sources(control_sources(Schedule(2)))
    even_store = Schedule(2).frame_starts()[1] + T_HALF / 2
    assert level(sources, "pos_int", even_store) == 1.0
    assert level(sources, "neg_int", even_store) == 0.0


def test_cli_writes_the_file(tmp_path, capsys):
    path = tmp_path / "controls.spi"
    module.main(["--frames", "2", "--out", str(path)])
    printed = capsys.readouterr().out
    print(printed.strip())
    assert str(path) in printed and "frames 2" in printed
    assert path.read_text() == control_sources(Schedule(2))


def test_limits_just_past():
    shortest = 2 * (EDGE + GAP)
    print(f"phase limit {shortest * 1e9:g} ns, frame count 1, pairs 2, current 0")
    Schedule(1, readout=shortest, reset=shortest, power_up=shortest)
    with pytest.raises(ValueError, match="shorter than two gaps"):
        Schedule(1, readout=shortest * (1 - 1e-9))
    with pytest.raises(ValueError, match="shorter than two gaps"):
        Schedule(1, power_up=shortest * (1 - 1e-9))
    Schedule(2, pairs=True)
    with pytest.raises(ValueError, match="even when pairs=True"):
        Schedule(3, pairs=True)
    assert Schedule(1).check_currents([0]) == (0.0,)
    with pytest.raises(ValueError, match="negative"):
        Schedule(1).check_currents([-1e-18])


@pytest.mark.parametrize("arguments, message", [
    ({"frames": 0}, "at least 1"),
    ({"frames": -2}, "at least 1"),
    ({"frames": 2.5}, "whole number"),
    ({"frames": "4"}, "must be a number"),
    ({"frames": True}, "must be a number"),
    ({"frames": 2, "t_half": 0.0}, "t_half must be positive"),
    ({"frames": 2, "t_half": math.nan}, "t_half must be finite"),
    ({"frames": 2, "reset": "1u"}, "reset must be a number"),
    ({"frames": 2, "gap": -1e-9}, "gap must be positive"),
    ({"frames": 2, "edge": math.inf}, "edge must be finite"),
    ({"frames": 2, "readout": None}, "readout must be a number"),
])
def test_schedule_errors(arguments, message):
    print(f"expecting {message!r} from {arguments}")
    with pytest.raises(ValueError, match=message):
        Schedule(**arguments)


@pytest.mark.parametrize("currents, message", [
    ([1e-9], "1 values for 2 frames"),
    ([1e-9, 2e-9, 3e-9], "3 values for 2 frames"),
    ([1e-9, math.nan], "frame 2 must be finite"),
    ([math.inf, 1e-9], "frame 1 must be finite"),
    ([1e-9, "2n"], "frame 2 must be a number"),
    ([1e-9, -2e-9], "frame 2 is negative"),
    ("1e-9", "list of numbers"),
    (1e-9, "list of numbers"),
])
def test_current_errors(currents, message):
    print(f"expecting {message!r} from {currents!r}")
    with pytest.raises(ValueError, match=message):
        photocurrent_source(Schedule(2), currents)


def test_garbled_table_fails():
    print("giving a row the level 2")
    garbled = tuple(row._replace(sel1=2) if row.name == "subtract" else row for row in module.TABLE)
    with pytest.raises(ValueError, match="level 2"):
        Schedule(2, table=garbled)
    without_readout = tuple(row for row in module.TABLE if row.name != "readout")
    with pytest.raises(ValueError, match="one store and one readout"):
        Schedule(2, table=without_readout)


def test_garbled_source_text_fails():
    print("parsing a source with a broken time")
    text = control_sources(Schedule(1)).replace("1005n", "1005x", 1)
    with pytest.raises(ValueError, match="unparsed time"):
        parse_sources(text)
