"""CTIA difference-transfer sequence and INL"""

import argparse
import re
import tomllib
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .schedule import PARITIES, T_HALF, Schedule, control_sources, format_time, number, pwl_source

GENERATOR = "python -m manhattan.ctia.transfer"
HEADER = f"* Written by {GENERATOR}; do not edit"

# Set the output range and the sweep
VREF = 0.57
SWING = 0.3
RANGE = 2 * SWING
POINTS = 31
MIDDLE = 16
STEPS_PER_END = 12
LOW_END = MIDDLE - STEPS_PER_END
HIGH_END = MIDDLE + STEPS_PER_END

# Set the guards of the fit
END_GUARD = 2e-3
GAIN_GUARD = 0.25

# Name the files of a run, the deck's printed values and the waveform columns
WAVES = "ctia_transfer.txt"
LOG = "run.log"
COLUMNS = ("time", "v(out)", "v(xdut.a)", "v(xdut.b)")
PRINTED = ("vref_v", "full_scale_na", "offset_mv", "calibration_kept", "end_low_na", "end_high_na")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Name the bench's parameters, which the control script sets between runs
FULL = "ipd_full"
HIGH = "ipd_high"
LOW = "ipd_low"
LEVEL = "ipd_level"


class Current(NamedTuple):
    """A frame's photocurrent: level·L + high·d_high + low·d_low + full·I_FS.

    L = max(0, −(d_high + d_low)) lifts every frame of the ends and the sweep so
    that no current is negative.
    """

    level: int
    high: Fraction
    low: Fraction
    full: int

    def value(self, full, low, high):
        level = max(0.0, -(high + low))
        return (self.level * level + float(self.high) * high + float(self.low) * low
                + self.full * full)

    def spice(self):
        terms = [f"+ {name}" for name in [LEVEL] * self.level + [FULL] * self.full]
        for name, weight in ((HIGH, self.high), (LOW, self.low)):
            if weight == 1:
                terms.append(f"+ {name}")
            elif weight:
                terms.append(f"{'-' if weight < 0 else '+'} {abs(float(weight))!r}*{name}")
        text = " ".join(terms).removeprefix("+ ")
        return "{" + (text or "0") + "}"


class Frame(NamedTuple):
    """One frame of the sequence with what it measures."""

    number: int
    parity: str
    stage: str
    point: int | None
    current: Current


ZERO = Current(0, Fraction(0), Fraction(0), 0)
FULL_SCALE = Current(0, Fraction(0), Fraction(0), 1)
LEAD = Current(1, Fraction(0), Fraction(0), 0)
UPPER_END = Current(1, Fraction(1), Fraction(0), 0)
BOTH_ENDS = Current(1, Fraction(1), Fraction(1), 0)

# Name the judged stages: the differences from the dark, then on a lit background
SWEEPS = ("sweep", "lit")


def weights(point):
    """The weights of d_high and d_low in difference number point."""
    if not 1 <= point <= POINTS:
        raise ValueError(f"point {point} lies outside 1 to {POINTS}")
    step = Fraction(point - MIDDLE, 2 * STEPS_PER_END)
    return Fraction(1, 2) + step, Fraction(1, 2) - step


def difference(point, low, high):
    """Difference number point in amperes, from the two end differences."""
    high_weight, low_weight = weights(point)
    return float(high_weight) * high + float(low_weight) * low


def sweep_order(last=POINTS):
    """The points of each triple: the middle once, every other pair up to last in both parities."""
    order = [MIDDLE]
    for point in range(MIDDLE + 1, last + 1):
        order += [point, point]
    return order


def lit_triple(point):
    """The lit triple of a point above the middle: (top - d, top, top + d'), top = L + d_high.

    The frame at the upper end's current reads d from a lit frame, and the next one reads
    the mirror point d' down from it, so both frames of each judged pair carry light.
    """
    high_weight, low_weight = weights(point)
    return [(Current(1, 1 - high_weight, -low_weight, 0), "lead", None),
            (UPPER_END, "lit", point),
            (Current(1, 1 + low_weight, high_weight, 0), "lit", 2 * MIDDLE - point)]


def sequence():
    """Every frame of the bench: calibration, ends, the sweep from the dark and the lit sweep.

    Each stage is made of triples (lead, +d, −d'), whose lead frame is not judged.
    A triple has three frames, so the next triple starts in the other parity, and
    two triples of the same pair measure each difference in both parities. The lit
    sweep takes every point between the ends, whose frames can both carry light.
    """
    currents = []

    # Calibrate with +FS and -FS, then measure the two ends
    for _ in range(2):
        currents += [(ZERO, "lead", None), (FULL_SCALE, "calibration", 1),
                     (ZERO, "calibration", -1)]
    for _ in range(2):
        currents += [(LEAD, "lead", None), (UPPER_END, "ends", HIGH_END),
                     (BOTH_ENDS, "ends", LOW_END)]

    # Sweep each difference and its mirror about the middle
    for point in sweep_order():
        high_weight, low_weight = weights(point)
        currents += [(LEAD, "lead", None),
                     (Current(1, high_weight, low_weight, 0), "sweep", point),
                     (BOTH_ENDS, "sweep", 2 * MIDDLE - point)]

    # Sweep the same differences between lit frames
    for point in sweep_order(HIGH_END - 1):
        currents += lit_triple(point)
    return tuple(Frame(number, PARITIES[(number - 1) % 2], stage, point, current)
                 for number, (current, stage, point) in enumerate(currents, start=1))


def frames_of(frames, *stages):
    return [frame for frame in frames if frame.stage in stages]


class Bench(NamedTuple):
    """The schedule, frames and sample times of the bench."""

    schedule: Schedule
    frames: tuple
    readout: dict
    stops: dict


def bench():
    frames = sequence()
    schedule = Schedule(len(frames))
    readout = {sample.frame: sample.readout for sample in schedule.samples()}

    # Stop each run at the end of its last readout phase
    stops = {}
    for stage, judged in (("calibration", ("calibration",)), ("ends", ("ends",)), ("sweep", SWEEPS)):
        last = frames_of(frames, *judged)[-1].number
        stops[stage] = next(slot.stop for slot in schedule.frame_slots(last) if slot.name == "readout")
    return Bench(schedule, frames, readout, stops)


def spice_number(value):
    return f"{value:.9g}"


def nominal(sizing):
    """The typical corner's capacitance and full-scale current of a sizing file."""
    with Path(sizing).open("rb") as file:
        typical = tomllib.load(file)["corner"]["tt"]
    return typical["c_ff"] * 1e-15, typical["full_scale_na"] * 1e-9


def current_source(schedule, frames, name="ipd", plus="pd", minus="0"):
    """The photocurrent as a PWL of parameter expressions, ramped over one edge."""
    starts = schedule.frame_starts()
    values = [("0", frames[0].current.spice())]
    for start, before, after in zip(starts[1:], frames, frames[1:]):
        values += [(format_time(start), before.current.spice()),
                   (format_time(start + schedule.edge), after.current.spice())]
    values.append((format_time(schedule.stop), frames[-1].current.spice()))
    return pwl_source(name, plus, minus, values)


def bench_sources(sizing):
    """The text of benches/ctia_transfer.inc."""
    c_nominal, full_scale = nominal(sizing)
    setup = bench()
    schedule, frames = setup.schedule, setup.frames
    lines = [
        HEADER,
        f"* CTIA transfer sequence: {len(frames)} frames, nominal full scale "
        f"{full_scale * 1e9:g} nA on {c_nominal * 1e15:g} fF",
        "",
        "* Set the nominal full scale and the end differences that calibration replaces",
        f".param {FULL}={spice_number(full_scale)} {HIGH}={spice_number(full_scale)} "
        f"{LOW}={spice_number(-full_scale)}",
        f".param {LEVEL}={{max(0, -({HIGH} + {LOW}))}}",
        f".csparam tr_full={spice_number(full_scale)}",
        f".csparam tr_ideal={spice_number(T_HALF / c_nominal)}",
        f".csparam tr_swing={spice_number(SWING)}",
        f".csparam tr_guard={spice_number(GAIN_GUARD)}",
        "",
        "* Give the stops of the three runs and the readout samples of calibration and ends",
    ]
    lines += [f".csparam tr_stop_{stage}={spice_number(stop)}" for stage, stop in setup.stops.items()]
    for stage in ("calibration", "ends"):
        for frame in frames_of(frames, stage):
            lines.append(f".csparam tr_read{frame.number}={spice_number(setup.readout[frame.number])}")
    lines += ["", control_sources(schedule).rstrip().split("\n", 1)[1], "",
              "* Draw the photocurrent out of the photodiode node",
              current_source(schedule, frames)]
    return "\n".join(lines) + "\n"


class TransferError(ValueError):
    """A run whose files cannot give the transfer."""


class Transfer(NamedTuple):
    """The figures of one run of the bench."""

    inl_pct: float
    inl_dark_pct: float
    lit_shift_mv: float
    end_low_error_mv: float
    end_high_error_mv: float
    slope_mv_per_na: float
    intercept_mv: float
    slope_odd_mv_per_na: float
    intercept_odd_mv: float
    slope_even_mv_per_na: float
    intercept_even_mv: float
    swap_error_mv: float
    reasons: tuple


class Points(NamedTuple):
    """The judged sweep points: number, parity, lit background, difference (A) and output (V)."""

    point: np.ndarray
    parity: np.ndarray
    lit: np.ndarray
    difference: np.ndarray
    value: np.ndarray


def line_fit(x, y):
    """Slope and intercept of the least-squares line."""
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def readouts(frames, outputs, low, high):
    """The judged points of both sweeps, from the dark and on a lit background."""
    rows = [(frame.point, frame.parity, frame.stage == "lit", difference(frame.point, low, high),
             outputs[frame.number]) for frame in frames_of(frames, *SWEEPS)]
    return Points(*(np.array(column) for column in zip(*rows)))


def largest_deviation(x, y, line, reasons, ideal):
    """The largest deviation from a fitted line, or from the ideal one when a guard trips."""
    slope, intercept = line
    reference = ideal * x if reasons else slope * x + intercept
    return float(np.max(np.abs(y - reference)))


def lit_shift(points):
    """Mean of each lit readout less the dark readout of the same point and parity, in V."""
    dark = {(point, parity): value for point, parity, lit, value in
            zip(points.point, points.parity, points.lit, points.value) if not lit}
    shifts = [value - dark[(point, parity)] for point, parity, lit, value in
              zip(points.point, points.parity, points.lit, points.value) if lit]
    if not shifts:
        raise TransferError("the sequence has no lit point")
    return float(np.mean(shifts))


def transfer(frames, outputs, low, high, kept, ideal, swap):
    """The INL and its companions from the readout outputs, relative to vref.

    outputs maps each frame number to its readout output minus vref, in V. kept says
    that the calibration kept the nominal full scale. ideal is T/(2C) in V/A, and swap
    the change of C1's voltage across the even capacitor swap, in V.
    """
    for name, value in (("low", low), ("high", high), ("ideal", ideal), ("swap", swap)):
        number(name, value)
    missing = [frame.number for frame in frames_of(frames, *SWEEPS) if frame.number not in outputs]
    if missing:
        raise TransferError(f"no readout for frames {missing[:5]}")
    points = readouts(frames, outputs, low, high)
    if not np.all(np.isfinite(points.value)):
        raise TransferError("a readout is not a finite number")

    # Fit the points of both sweeps from one end to the other, chosen by input
    fitted = (points.point >= LOW_END) & (points.point <= HIGH_END)
    x, y = points.difference, points.value
    slope, intercept = line_fit(x[fitted], y[fitted])
    parity_fits = {}
    for parity in PARITIES:
        chosen = fitted & (points.parity == parity)
        parity_fits[parity] = line_fit(x[chosen], y[chosen])
    dark = fitted & ~points.lit
    dark_fit = line_fit(x[dark], y[dark])

    # Check the ends, the slope and the calibration
    ends = {}
    for point, target in ((LOW_END, -SWING), (HIGH_END, SWING)):
        ends[point] = float(np.mean(y[points.point == point])) - target
    reasons = []
    if kept:
        reasons.append("the calibrated gain is more than 25 % off T/(2C), so the nominal "
                       "full scale was kept")
    for point, name in ((LOW_END, "vref - 0.3 V"), (HIGH_END, "vref + 0.3 V")):
        if not abs(ends[point]) <= END_GUARD:
            reasons.append(f"the end at point {point} lies {ends[point] * 1e3:+.2f} mV from {name}")
    if not abs(slope / ideal - 1) <= GAIN_GUARD:
        reasons.append(f"the fitted slope is {slope / ideal:.3f} times T/(2C)")

    # Take the deviations from the fits, or from the ideal line when a guard trips
    deviation = largest_deviation(x[fitted], y[fitted], (slope, intercept), reasons, ideal)
    dark_deviation = largest_deviation(x[dark], y[dark], dark_fit, reasons, ideal)
    return Transfer(
        inl_pct=100 * deviation / RANGE, inl_dark_pct=100 * dark_deviation / RANGE,
        lit_shift_mv=lit_shift(points) * 1e3,
        end_low_error_mv=ends[LOW_END] * 1e3, end_high_error_mv=ends[HIGH_END] * 1e3,
        slope_mv_per_na=slope * 1e-6, intercept_mv=intercept * 1e3,
        slope_odd_mv_per_na=parity_fits["odd"][0] * 1e-6,
        intercept_odd_mv=parity_fits["odd"][1] * 1e3,
        slope_even_mv_per_na=parity_fits["even"][0] * 1e-6,
        intercept_even_mv=parity_fits["even"][1] * 1e3,
        swap_error_mv=swap * 1e3, reasons=tuple(reasons))


def swap_frames(frames):
    """The odd frame that stores full scale on C1 and the even frame that reads it back."""
    for before, after in zip(frames, frames[1:]):
        if (before.stage == after.stage == "calibration" and before.parity == "odd"
                and before.point == 1 and after.point == -1):
            return before.number, after.number
    raise TransferError("the sequence has no odd full-scale frame followed by an even one")


def swap_times(setup):
    """When C1's voltage is read as stored and as read back across the even swap.

    The stored value is read where sel1 starts to fall, which leaves out the last half
    edge of integration (75 uV at full scale).
    """
    stored, reread = swap_frames(setup.frames)
    store = next(slot for slot in setup.schedule.frame_slots(stored) if slot.name == "store")
    return store.stop, setup.readout[reread]


def printed(log):
    """The last value of each name that the deck prints, all of them or a TransferError."""
    if not log.is_file():
        raise TransferError(f"no {log.name} in {log.parent}")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(?:\w+\d+\.)?(\w+)\s*=\s*(\S+)", log.read_text()):
        if name in PRINTED:
            if not re.fullmatch(NUMBER, value):
                raise TransferError(f"{log.name} gives {name} as {value!r}, not a number")
            found[name] = float(value)
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise TransferError(f"{log.name} prints no {', '.join(missing)}")
    return found


def waves(path):
    """Time and the three probes as arrays, from a wrdata file with one time column."""
    if not path.is_file():
        raise TransferError(f"no {path.name} in {path.parent}")
    lines = path.read_text().split("\n")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise TransferError(f"{path.name} has the columns {header}, expected {COLUMNS}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(COLUMNS) for row in rows):
        raise TransferError(f"{path.name} has a row without {len(COLUMNS)} values")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise TransferError(f"{path.name} has a value that is not a number") from None
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise TransferError(f"{path.name} holds no finite waveform with its time in order")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def sample(wave, name, time):
    """One probe at one time, inside the waveform or a TransferError."""
    if not wave["time"][0] <= time <= wave["time"][-1]:
        raise TransferError(f"{WAVES} ends at {wave['time'][-1] * 1e6:.1f} us, before the sample "
                            f"at {time * 1e6:.1f} us")
    return float(np.interp(time, wave["time"], wave[name]))


def read_run(folder, sizing):
    """The transfer figures of one run folder, and its sweep points (see readouts)."""
    folder = Path(folder)
    values = printed(folder / LOG)
    wave = waves(folder / WAVES)
    setup = bench()

    # Read each judged frame's output
    outputs = {frame.number: sample(wave, "v(out)", setup.readout[frame.number]) - values["vref_v"]
               for frame in frames_of(setup.frames, *SWEEPS)}

    # Read C1 on either side of the even swap
    # Its top plate is on b whenever sel1 is closed.
    c1 = [sample(wave, "v(xdut.b)", time) - sample(wave, "v(xdut.a)", time)
          for time in swap_times(setup)]
    if values["calibration_kept"] not in (0.0, 1.0):
        raise TransferError(f"calibration_kept is {values['calibration_kept']!r}, not 0 or 1")
    c_nominal, _ = nominal(sizing)
    low, high = values["end_low_na"] * 1e-9, values["end_high_na"] * 1e-9
    result = transfer(setup.frames, outputs, low, high, bool(values["calibration_kept"]),
                      T_HALF / c_nominal, c1[1] - c1[0])
    return result, readouts(setup.frames, outputs, low, high)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the CTIA transfer bench's sources")
    parser.add_argument("--sizing", type=Path, required=True, help="sizing/ctia.toml")
    parser.add_argument("--out", type=Path, required=True, help="file to write")
    args = parser.parse_args(argv)
    text = bench_sources(args.sizing)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}: {len(sequence())} frames, {POINTS} differences from the dark and "
          f"{HIGH_END - LOW_END - 1} between lit frames, each in both parities")


if __name__ == "__main__":
    main()
