"""Charge model of the CTIA"""

from typing import NamedTuple

import numpy as np

from .schedule import Schedule, number, positive

NODES = ("in", "out", "a", "b", "t1", "t2", "pd")
GROUND = None

# Map each switch to the nodes it joins and its control line
SWITCHES = (
    ("sw0", "pd", "in", "pd_en"),
    ("sw1", "a", "in", "pos_int"),
    ("sw2", "b", "in", "neg_int"),
    ("sw3", "a", "out", "neg_int"),
    ("sw4", "b", "out", "pos_int"),
    ("sw5", "t1", "b", "sel1"),
    ("sw6", "t2", "a", "sel2"),
)

FIELDS = NODES + ("c1", "c2")

# Settle the OTA's input error to 1 nV
ITERATIONS = 50
SETTLED = 1e-9


class FrameFigures(NamedTuple):
    """The model's figures of one frame at the schedule's sample times."""

    frame: int
    parity: str
    store_time: float
    a_minus_b: float
    readout_time: float
    out: float


def groups(levels):
    """The node groups that closed switches join, as a group index per node."""
    parent = {node: node for node in NODES}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, first, second, line in SWITCHES:
        if levels[line]:
            parent[root(first)] = root(second)
    roots = {}
    return {node: roots.setdefault(root(node), len(roots)) for node in NODES}


def clusters(matrix, count):
    """The groups that capacitors join, as a list of sets."""
    parent = list(range(count))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first, second in zip(*np.nonzero(matrix)):
        parent[root(first)] = root(second)
    found = {}
    for index in range(count):
        found.setdefault(root(index), set()).add(index)
    return list(found.values())


def solve(levels, charges, held, capacitors, vref, time, ota=None):
    """Node voltages for the plate charges of each node under one switch state.

    held gives the voltage that a floating cluster keeps. ota, when given, maps the
    output's distance from vref to the OTA's input error, so that a closed loop holds
    v(in) = vref - ota(v(out) - vref).
    """
    group = groups(levels)
    count = max(group.values()) + 1
    unit = max(value for _, _, value in capacitors)

    # Write the charge equation of each group
    matrix = np.zeros((count, count))
    grounded = set()
    for top, bottom, value in capacitors:
        for end, other in ((top, bottom), (bottom, top)):
            if end is GROUND:
                continue
            matrix[group[end], group[end]] += value / unit
            if other is GROUND:
                grounded.add(group[end])
            else:
                matrix[group[end], group[other]] -= value / unit
    rhs = np.zeros(count)
    for node in NODES:
        rhs[group[node]] += charges[node] / unit

    # Drive the output group, closed loop first
    # A reset group holds in and out and sits at vref. Otherwise the loop is closed
    # when the capacitors let out set in, and open (out held, in floating) when not.
    g_in, g_out = group["in"], group["out"]
    trials = [(g_in, vref)] if g_in == g_out else [(g_in, vref), (g_out, held["out"])]
    for driven, value in trials:
        system, known = matrix.copy(), rhs.copy()
        system[g_out] = 0.0
        system[g_out, driven] = 1.0
        known[g_out] = value

        # Hold a cluster that nothing drives or grounds at its last voltage
        # Such a node has only the parasitics that the model leaves out, and no current.
        anchored = {g_out} | ({g_in} if driven == g_in else set())
        for cluster in clusters(matrix, count):
            if not cluster & (grounded | anchored):
                first = min(cluster)
                node = next(n for n in NODES if group[n] == first)
                system[first] = 0.0
                system[first, first] = 1.0
                known[first] = held[node]
        if np.linalg.matrix_rank(system) == count:
            break
    else:
        raise ValueError(f"the switch state at {time * 1e6:.4f} us leaves the node groups "
                         f"without a solution ({levels})")
    voltages = np.linalg.solve(system, known)

    # Move the virtual ground by the OTA's input error until the output settles
    # The error is a small fraction of the output, so a few passes converge.
    if ota is not None and driven == g_in and g_in != g_out:
        for _ in range(ITERATIONS):
            known[g_out] = vref - ota(voltages[g_out] - vref)
            previous, voltages = voltages, np.linalg.solve(system, known)
            if np.max(np.abs(voltages - previous)) < SETTLED:
                break
        else:
            raise ValueError(f"the OTA's input error does not settle at {time * 1e6:.4f} us")
    return {node: voltages[group[node]] for node in NODES}


def plate_charges(voltages, capacitors):
    charges = dict.fromkeys(NODES, 0.0)
    for top, bottom, value in capacitors:
        across = voltages[top] - (0.0 if bottom is GROUND else voltages[bottom])
        charges[top] += value * across
        if bottom is not GROUND:
            charges[bottom] -= value * across
    return charges


def breakpoints(schedule, currents):
    """The times at which the switch state or the current changes, with both after it.

    The circuit's current ramps over one edge from the frame's start. A step at half
    the edge carries the same charge from the end of the ramp on.
    """
    currents = schedule.check_currents(currents)
    changes = {}
    for time, levels in schedule.events():
        changes.setdefault(time, {})["levels"] = levels
    for start, amperes in zip(schedule.frame_starts()[1:], currents[1:]):
        changes.setdefault(schedule.fall_time(start), {})["current"] = amperes
    steps = []
    levels, amperes = None, currents[0]
    for time in sorted(changes):
        levels = changes[time].get("levels", levels)
        amperes = changes[time].get("current", amperes)
        steps.append((time, levels, amperes))
    return steps


def simulate(schedule, currents, c1, c2, c_pd, vref, start=(0.0, 0.0), times=None, ota=None):
    """Node and capacitor voltages of the CTIA at the requested times.

    The result maps "time", each node name and "c1", "c2" (v(t1) - v(a), v(t2) - v(b))
    to arrays. start gives those two capacitor voltages before the first phase, and
    the photodiode starts at vref. A time on an event reads the state after it. The
    OTA is ideal unless ota gives its input error as a function of v(out) - vref.
    """
    if not isinstance(schedule, Schedule):
        raise ValueError(f"schedule must be a Schedule, got {schedule!r}")
    capacitors = (("t1", "a", positive("c1", c1)), ("t2", "b", positive("c2", c2)),
                  ("pd", GROUND, positive("c_pd", c_pd)))
    vref = number("vref", vref)
    if isinstance(start, (str, bytes)) or not hasattr(start, "__len__") or len(start) != 2:
        raise ValueError(f"start must hold the voltages of C1 and C2, got {start!r}")
    start = [number(name, value) for name, value in zip(("start of C1", "start of C2"), start)]
    steps = breakpoints(schedule, currents)

    # Check the requested times
    if times is None:
        times = sorted({t for sample in schedule.samples() for t in (sample.store, sample.readout)}
                       | {schedule.stop})
    times = [number("a requested time", t) for t in np.atleast_1d(np.asarray(times, dtype=object))]
    outside = [t for t in times if not 0.0 <= t <= schedule.stop]
    if outside:
        raise ValueError(f"times {outside} lie outside the schedule (0 to {schedule.stop!r} s)")
    times = np.asarray(times, dtype=float)

    # Set the plate charges before the first phase
    voltages = {"t1": start[0], "a": 0.0, "t2": start[1], "b": 0.0, "pd": vref}
    charges = plate_charges(voltages, capacitors)
    held = {node: voltages.get(node, vref) for node in NODES}

    # Solve each interval at its requested times and at its end
    # The photocurrent draws its charge out of the photodiode's plate.
    result = {field: np.full(len(times), np.nan) for field in FIELDS}
    ends = [time for time, _, _ in steps[1:]] + [np.inf]
    for (time, levels, amperes), end in zip(steps, ends):
        def state(at):
            drawn = dict(charges, pd=charges["pd"] - amperes * (at - time))
            return solve(levels, drawn, held, capacitors, vref, at, ota)

        for index in np.flatnonzero((times >= time) & (times < end)):
            voltages = state(times[index])
            for node in NODES:
                result[node][index] = voltages[node]
        if np.isfinite(end):
            held = state(end)
            charges = plate_charges(held, capacitors)
    result["c1"] = result["t1"] - result["a"]
    result["c2"] = result["t2"] - result["b"]
    result["time"] = times
    return result


def frame_figures(schedule, currents, c1, c2, c_pd, vref, start=(0.0, 0.0), ota=None):
    """Each frame's v(a) - v(b) at its store sample and v(out) at its readout sample."""
    samples = schedule.samples()
    times = [t for sample in samples for t in (sample.store, sample.readout)]
    result = simulate(schedule, currents, c1, c2, c_pd, vref, start=start, times=times, ota=ota)
    figures = []
    for index, sample in enumerate(samples):
        store, readout = 2 * index, 2 * index + 1
        figures.append(FrameFigures(sample.frame, sample.parity, sample.store,
                                    float(result["a"][store] - result["b"][store]),
                                    sample.readout, float(result["out"][readout])))
    return figures
