"""CTIA frame schedule"""

import argparse
import math
import numbers
from pathlib import Path
from typing import NamedTuple

GENERATOR = "python -m manhattan.ctia.schedule"
HEADER = f"* Written by {GENERATOR}; do not edit"

LINES = ("pos_int", "neg_int", "sel1", "sel2", "pd_en")
PARITIES = ("odd", "even")

# Set the phase lengths and the control edges, in seconds
T_HALF = 10e-6
READOUT = 1e-6
RESET = 1e-6
POWER_UP = 1e-6
GAP = 20e-9
EDGE = 5e-9

# Read the readout sample this long before the end of the readout phase
# A readout phase shorter than twice this is sampled at its middle.
READOUT_MARGIN = 0.1e-6
STORE_FRACTION = 0.9

# Keep ngspice lines short
POINTS_PER_LINE = 4


class Phase(NamedTuple):
    """One row of the frame schedule table."""

    name: str
    parity: str | None
    length: str
    pos_int: int
    neg_int: int
    sel1: int
    sel2: int
    pd_en: int

    def levels(self):
        return {line: getattr(self, line) for line in LINES}


# List the frame schedule, the single source of the control levels
# The length names a keyword of Schedule. Frames alternate odd, even, odd, ... after
# the power-up reset.
TABLE = (
    #      name              parity  length      pos_int neg_int sel1 sel2 pd_en
    Phase("power-up reset", None,   "power_up", 1,      1,      1,   1,   1),
    Phase("store",          "odd",  "t_half",   1,      0,      1,   0,   1),
    Phase("subtract",       "odd",  "t_half",   1,      0,      0,   1,   1),
    Phase("readout",        "odd",  "readout",  1,      0,      0,   1,   0),
    Phase("reset",          "odd",  "reset",    1,      1,      0,   1,   1),
    Phase("store",          "even", "t_half",   0,      1,      0,   1,   1),
    Phase("subtract",       "even", "t_half",   0,      1,      1,   0,   1),
    Phase("readout",        "even", "readout",  0,      1,      1,   0,   0),
    Phase("reset",          "even", "reset",    1,      1,      1,   0,   1),
)

# Hold both capacitors before the power-up reset, for a bench that starts them charged
# The OTA sits in unity feedback on a and b, and both top plates float with their charge.
HOLD_LEVELS = {"pos_int": 1, "neg_int": 1, "sel1": 0, "sel2": 0, "pd_en": 1}


class Slot(NamedTuple):
    """One phase placed in time."""

    frame: int
    parity: str | None
    name: str
    start: float
    stop: float
    levels: dict

    @property
    def length(self):
        return self.stop - self.start


class Sample(NamedTuple):
    """The sample times of one frame."""

    frame: int
    parity: str
    store: float
    readout: float


def number(name, value):
    """A finite float, or a ValueError that names the input."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def checked_table(table):
    """The table's rows, after a check of their form."""
    table = tuple(table)
    for row in table:
        if row.parity not in (None, *PARITIES):
            raise ValueError(f"row {row.name!r} has parity {row.parity!r}, not odd, even or None")
        if row.length not in ("power_up", "t_half", "readout", "reset"):
            raise ValueError(f"row {row.name!r} has an unknown length {row.length!r}")
        for line, level in row.levels().items():
            if level not in (0, 1) or isinstance(level, bool):
                raise ValueError(f"row {row.name!r} gives {line} the level {level!r}, not 0 or 1")
    if [row.parity for row in table].count(None) != 1:
        raise ValueError("the table must have exactly one power-up row (parity None)")
    for parity in PARITIES:
        names = [row.name for row in table if row.parity == parity]
        if names.count("store") != 1 or names.count("readout") != 1:
            raise ValueError(f"the {parity} rows need one store and one readout phase, got {names}")
    return table


class Schedule:
    """The CTIA control schedule of a run of frames.

    Lengths are in seconds. power_up=None leaves out the power-up reset, for the model's
    case of a charged start, and the PWL writer then starts the lines at the first store
    phase. pairs=True asks for whole odd and even pairs. hold puts a phase of that length
    with both capacitors held (HOLD_LEVELS) before everything else.
    """

    def __init__(self, frames, t_half=T_HALF, readout=READOUT, reset=RESET, power_up=POWER_UP,
                 gap=GAP, edge=EDGE, pairs=False, table=None, hold=None):
        # Check the frame count
        if isinstance(frames, bool) or not isinstance(frames, numbers.Real):
            raise ValueError(f"frames must be a number, got {frames!r}")
        if not isinstance(frames, numbers.Integral):
            raise ValueError(f"frames must be a whole number, got {frames!r}")
        if frames < 1:
            raise ValueError(f"frames must be at least 1, got {frames}")
        if pairs and frames % 2:
            raise ValueError(f"frames must be even when pairs=True, got {frames}")
        self.frames = int(frames)

        # Check the edges and the phase lengths
        self.gap = positive("gap", gap)
        self.edge = positive("edge", edge)
        shortest = 2 * (self.edge + self.gap)
        self.lengths = {"t_half": t_half, "readout": readout, "reset": reset, "power_up": power_up,
                        "hold": hold}
        for key, value in self.lengths.items():
            if key in ("power_up", "hold") and value is None:
                continue
            value = positive(key, value)
            if value < shortest:
                raise ValueError(f"{key} of {value!r} s is shorter than two gaps "
                                 f"(2 x (edge + gap) = {shortest!r} s)")
            self.lengths[key] = value
        self.power_up = self.lengths["power_up"]

        # Read TABLE at call time, so that a patched row reaches every user
        self.table = checked_table(TABLE if table is None else table)

        # Place the phases
        rows = [(0, row) for row in self.table if row.parity is None and self.power_up is not None]
        for frame in range(1, self.frames + 1):
            rows += [(frame, row) for row in self.table if row.parity == PARITIES[(frame - 1) % 2]]
        slots = []
        time = 0.0
        if self.lengths["hold"] is not None:
            time = self.lengths["hold"]
            slots.append(Slot(0, None, "hold", 0.0, time, dict(HOLD_LEVELS)))
        for frame, row in rows:
            stop = time + self.lengths[row.length]
            slots.append(Slot(frame, row.parity, row.name, time, stop, row.levels()))
            time = stop
        self.stop = time
        self.slots = tuple(slots)

    def frame_slots(self, frame):
        return [slot for slot in self.slots if slot.frame == frame]

    def frame_starts(self):
        """The start of each frame's store phase."""
        return tuple(slot.start for slot in self.slots if slot.frame and slot.name == "store")

    def samples(self):
        """The store and readout sample times of each frame."""
        found = []
        for frame in range(1, self.frames + 1):
            phases = {slot.name: slot for slot in self.frame_slots(frame)}
            store, readout = phases["store"], phases["readout"]
            margin = min(READOUT_MARGIN, readout.length / 2)
            found.append(Sample(frame, store.parity, store.start + STORE_FRACTION * store.length,
                                readout.stop - margin))
        return tuple(found)

    def waveform(self, line):
        """The PWL points (time, level 0 or 1) of one control line."""
        if line not in LINES:
            raise ValueError(f"unknown control line {line!r}, expected one of {', '.join(LINES)}")
        points = [(0.0, self.slots[0].levels[line])]
        for before, after in zip(self.slots, self.slots[1:]):
            old, new, time = before.levels[line], after.levels[line], after.start

            # Fall at the boundary, rise one edge and one gap later
            if old and not new:
                points += [(time, 1), (time + self.edge, 0)]
            elif new and not old:
                points += [(time + self.edge + self.gap, 0), (time + 2 * self.edge + self.gap, 1)]
        points.append((self.stop, self.slots[-1].levels[line]))
        return points

    def events(self):
        """The ideal switch states, as (time, levels) from each change on.

        A falling line counts as open from half its edge, a rising line as closed from
        half its edge.
        """
        found = [(0.0, dict(self.slots[0].levels))]
        for before, after in zip(self.slots, self.slots[1:]):
            falling = [line for line in LINES if before.levels[line] and not after.levels[line]]
            rising = [line for line in LINES if after.levels[line] and not before.levels[line]]
            if falling:
                levels = dict(found[-1][1])
                levels.update({line: 0 for line in falling})
                found.append((self.fall_time(after.start), levels))
            if rising:
                found.append((self.rise_time(after.start), dict(after.levels)))
        return found

    def fall_time(self, boundary):
        return boundary + self.edge / 2

    def rise_time(self, boundary):
        return boundary + 1.5 * self.edge + self.gap

    def check_currents(self, currents):
        """The photocurrents of the frames as floats, one per frame."""
        if isinstance(currents, (str, bytes)) or not hasattr(currents, "__len__"):
            raise ValueError(f"currents must be a list of numbers, got {currents!r}")
        if len(currents) != self.frames:
            raise ValueError(f"currents has {len(currents)} values for {self.frames} frames")
        checked = []
        for frame, value in enumerate(currents, start=1):
            value = number(f"the current of frame {frame}", value)
            if value < 0:
                raise ValueError(f"the current of frame {frame} is negative ({value!r} A)")
            checked.append(value)
        return tuple(checked)

    def current_points(self, currents):
        """The PWL points (time, amperes) of the photocurrent."""
        currents = self.check_currents(currents)
        points = [(0.0, currents[0])]

        # Ramp each change over one edge from the frame's start
        for start, before, after in zip(self.frame_starts()[1:], currents, currents[1:]):
            if after != before:
                points += [(start, before), (start + self.edge, after)]
        points.append((self.stop, currents[-1]))
        return points


def format_time(seconds):
    text = f"{seconds * 1e9:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else f"{text}n"


def pwl_source(name, plus, minus, values):
    """An ngspice source with a PWL value, on continuation lines."""
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(values), POINTS_PER_LINE):
        chunk = values[index:index + POINTS_PER_LINE]
        lines.append("+ " + "  ".join(f"{time} {value}" for time, value in chunk))
    lines[-1] += ")"
    return "\n".join(lines)


def control_sources(schedule):
    """The ngspice text of the control lines and their complements."""
    power_up = "none" if schedule.power_up is None else f"{schedule.power_up * 1e6:g} us"
    hold = schedule.lengths["hold"]
    held = "" if hold is None else f"held start {hold * 1e6:g} us, "
    text = [HEADER,
            f"* CTIA control lines: frames {schedule.frames}, {held}power-up reset {power_up}, "
            f"stop {schedule.stop * 1e6:g} us, levels 0 and {{vdd}}"]
    for line in LINES:
        points = schedule.waveform(line)
        for suffix, high in (("", "{vdd}"), ("_b", "0")):
            low = "0" if high != "0" else "{vdd}"
            values = [(format_time(time), high if level else low) for time, level in points]
            text.append(pwl_source(f"v{line}{suffix}", f"{line}{suffix}", "0", values))
    return "\n".join(text) + "\n"


def photocurrent_source(schedule, currents, name="ipd", plus="pd", minus="0"):
    """The ngspice text of the photocurrent, drawn out of plus."""
    values = [(format_time(time), repr(amperes)) for time, amperes in schedule.current_points(currents)]
    return pwl_source(name, plus, minus, values) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the CTIA control sources for ngspice")
    parser.add_argument("--frames", type=int, required=True, help="number of frames")
    parser.add_argument("--out", type=Path, required=True, help="file to write")
    args = parser.parse_args(argv)
    try:
        schedule = Schedule(args.frames)
    except ValueError as error:
        parser.error(str(error))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(control_sources(schedule))
    print(f"wrote {args.out}: {2 * len(LINES)} sources, frames {schedule.frames}, "
          f"stop {schedule.stop * 1e6:g} us")


if __name__ == "__main__":
    main()
