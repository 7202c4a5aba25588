"""Charge model of the CTIA against hand calculations"""

import math

import pytest

from manhattan.ctia import schedule as module
from manhattan.ctia.model import frame_figures, simulate
from manhattan.ctia.schedule import EDGE, GAP, READOUT, T_HALF, Schedule

C = 201e-15
C_PD = 100e-15
VREF = 0.57
I_A = 5.4e-9
I_B = 1.2e-9

# Hold figures that the model integrates exactly to 1 uV
EXACT = 1e-6


def held_output(schedule, frame, currents, c1=C, c2=C):
    """v(out) - vref in the gap after the store phase, where the output holds."""
    store = next(slot for slot in schedule.frame_slots(frame) if slot.name == "store")
    time = store.stop + EDGE + GAP / 2
    result = simulate(schedule, currents, c1, c2, C_PD, VREF, times=[time])
    return result["out"][0] - VREF, result


def test_one_frame_store():
    schedule = Schedule(1)
    out, result = held_output(schedule, 1, [I_A])
    hand = I_A * T_HALF / C
    print(f"store output {out * 1e3:.4f} mV, hand I T/C = {hand * 1e3:.4f} mV")
    assert out == pytest.approx(hand, abs=EXACT)
    assert result["c1"][0] == pytest.approx(hand, abs=EXACT)

    # Check the virtual ground mid-store
    middle = schedule.frame_starts()[0] + T_HALF / 2
    mid = simulate(schedule, [I_A], C, C, C_PD, VREF, times=[middle])
    print(f"v(in) mid-store {mid['in'][0]:.9f} V, v(out) - vref {(mid['out'][0] - VREF) * 1e3:.4f} mV")
    assert mid["in"][0] == pytest.approx(VREF, abs=1e-12)
    assert mid["out"][0] - VREF == pytest.approx(I_A * (T_HALF / 2 - EDGE / 2) / C, abs=EXACT)


@pytest.mark.parametrize("first, second", [(I_A, I_B), (I_B, I_A)])
def test_pair_readout_in_both_parities(first, second):
    schedule = Schedule(3)
    figures = frame_figures(schedule, [first, second, first], C, C, C_PD, VREF)
    for figure, (earlier, later) in zip(figures[1:], ((first, second), (second, first))):
        hand = (later - earlier) * T_HALF / C
        out = figure.out - VREF
        print(f"frame {figure.frame} ({figure.parity}) pair {earlier * 1e9:.1f}, {later * 1e9:.1f} nA: "
              f"readout {out * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
        assert out == pytest.approx(hand, abs=EXACT)


def test_store_difference_alternates_sign():
    schedule = Schedule(4)
    currents = [I_A, I_B, I_B, I_A]
    figures = frame_figures(schedule, currents, C, C, C_PD, VREF)
    for figure, amperes in zip(figures, currents):
        hand = amperes * (0.9 * T_HALF - EDGE / 2) / C
        sign = -1 if figure.parity == "odd" else 1
        print(f"frame {figure.frame} ({figure.parity}): v(a) - v(b) {figure.a_minus_b * 1e3:.4f} mV, "
              f"hand {sign * hand * 1e3:.4f} mV")
        assert figure.a_minus_b == pytest.approx(sign * hand, abs=EXACT)


def test_readout_charge_goes_to_the_reset():
    schedule = Schedule(3)
    current = 6e-9
    reset = next(slot for slot in schedule.frame_slots(1) if slot.name == "reset")
    result = simulate(schedule, [current] * 3, C, C, C_PD, VREF, times=[reset.start])
    drop = VREF - result["pd"][0]
    hand = current * (READOUT - EDGE / 2) / C_PD
    print(f"photodiode drop in readout {drop * 1e3:.4f} mV, hand I t/c_pd = {hand * 1e3:.4f} mV")
    assert drop == pytest.approx(hand, abs=EXACT)
    assert drop == pytest.approx(0.060, abs=0.5e-3)

    # Check that the next store integrates exactly T_HALF
    for frame in (2, 3):
        out, _ = held_output(schedule, frame, [current] * 3)
        print(f"frame {frame} store {out * 1e3:.4f} mV, hand {current * T_HALF / C * 1e3:.4f} mV")
        assert out == pytest.approx(current * T_HALF / C, abs=EXACT)
    figures = frame_figures(schedule, [current] * 3, C, C, C_PD, VREF)
    print("equal-current readouts (mV):", [round((f.out - VREF) * 1e3, 6) for f in figures[1:]])
    for figure in figures[1:]:
        assert figure.out - VREF == pytest.approx(0.0, abs=EXACT)


def test_charged_start_needs_the_power_up_reset():
    currents = [3e-9] * 3
    with_reset = frame_figures(Schedule(3), currents, C, C, C_PD, VREF, start=(0.2, 0.2))
    without = frame_figures(Schedule(3, power_up=None), currents, C, C, C_PD, VREF, start=(0.2, 0.2))
    print(f"second frame with 0.2 V on each capacitor: {(with_reset[1].out - VREF) * 1e3:.4f} mV "
          f"with the power-up reset, {(without[1].out - VREF) * 1e3:.4f} mV without")
    assert with_reset[1].out - VREF == pytest.approx(0.0, abs=EXACT)
    assert without[1].out - VREF == pytest.approx(-0.200, abs=1e-3)


def test_held_start_keeps_the_charge_until_the_power_up_reset():
    schedule = Schedule(2, hold=0.5e-6)
    times = [0.25e-6, schedule.slots[1].stop]
    result = simulate(schedule, [3e-9, 1e-9], C, C, C_PD, VREF, start=(0.2, 0.2), times=times)
    print(f"held start: C1 {result['c1'][0]:.4f} V and C2 {result['c2'][0]:.4f} V in the hold, "
          f"{result['c1'][1]:.4f} V and {result['c2'][1]:.4f} V after the power-up reset")
    assert result["c1"][0] == pytest.approx(0.2, abs=EXACT)
    assert result["c2"][0] == pytest.approx(0.2, abs=EXACT)
    assert result["t1"][0] == pytest.approx(VREF + 0.2, abs=EXACT)
    assert result["out"][0] == pytest.approx(VREF, abs=EXACT)
    assert result["c1"][1] == pytest.approx(0.0, abs=EXACT)
    assert result["c2"][1] == pytest.approx(0.0, abs=EXACT)

    # Judge the second frame as with no hold
    figures = frame_figures(schedule, [3e-9, 1e-9], C, C, C_PD, VREF, start=(0.2, 0.2))
    assert figures[1].out - VREF == pytest.approx(-2e-9 * T_HALF / C, abs=EXACT)


def test_unequal_capacitors():
    c1, c2 = 180e-15, 220e-15
    currents = [I_A, I_B, I_A]
    schedule = Schedule(3)
    figures = frame_figures(schedule, currents, c1, c2, C_PD, VREF)

    # Read the store on its own capacitor and the difference on the other
    hands = [currents[0] * T_HALF / c2,
             (currents[1] - currents[0]) * T_HALF / c1,
             (currents[2] - currents[1]) * T_HALF / c2]
    for figure, hand in zip(figures, hands):
        print(f"frame {figure.frame} ({figure.parity}) readout {(figure.out - VREF) * 1e3:.4f} mV, "
              f"hand {hand * 1e3:.4f} mV")
        assert figure.out - VREF == pytest.approx(hand, abs=EXACT)
    for frame, capacitor in ((1, c1), (2, c2)):
        out, _ = held_output(schedule, frame, currents, c1, c2)
        hand = currents[frame - 1] * T_HALF / capacitor
        print(f"frame {frame} store {out * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
        assert out == pytest.approx(hand, abs=EXACT)


def test_model_follows_a_patched_table(monkeypatch):
    print("swapping pos_int and neg_int in the even rows")
    before = frame_figures(Schedule(2), [I_A, I_B], C, C, C_PD, VREF)
    patched = tuple(row._replace(pos_int=row.neg_int, neg_int=row.pos_int) if row.parity == "even"
                    else row for row in module.TABLE)
    monkeypatch.setattr(module, "TABLE", patched)
    after = frame_figures(Schedule(2), [I_A, I_B], C, C, C_PD, VREF)
    print(f"even store v(a) - v(b): {before[1].a_minus_b * 1e3:.3f} mV before, "
          f"{after[1].a_minus_b * 1e3:.3f} mV after")
    assert before[1].a_minus_b > 0 > after[1].a_minus_b
    assert abs(after[1].out - before[1].out) > 0.1


def test_default_times_are_the_samples():
    schedule = Schedule(2)
    result = simulate(schedule, [I_A, I_B], C, C, C_PD, VREF)
    print("default times (us):", [round(float(t) * 1e6, 4) for t in result["time"]])
    assert len(result["time"]) == 5
    assert result["time"][-1] == schedule.stop
    assert set(result) == {"time", "in", "out", "a", "b", "t1", "t2", "pd", "c1", "c2"}


@pytest.mark.parametrize("change, message", [
    ({"currents": [I_A, math.nan]}, "frame 2 must be finite"),
    ({"currents": ["5.4n", I_B]}, "frame 1 must be a number"),
    ({"currents": [I_A]}, "1 values for 2 frames"),
    ({"c1": 0.0}, "c1 must be positive"),
    ({"c2": -C}, "c2 must be positive"),
    ({"c_pd": 0.0}, "c_pd must be positive"),
    ({"c_pd": "100f"}, "c_pd must be a number"),
    ({"vref": math.nan}, "vref must be finite"),
    ({"start": (0.2,)}, "start must hold"),
    ({"start": (0.2, "x")}, "start of C2 must be a number"),
    ({"times": [-1e-9]}, "outside the schedule"),
    ({"times": [1.0]}, "outside the schedule"),
    ({"times": [math.nan]}, "must be finite"),
    ({"schedule": "2 frames"}, "must be a Schedule"),
])
def test_model_errors(change, message):
    arguments = {"schedule": Schedule(2), "currents": [I_A, I_B], "c1": C, "c2": C, "c_pd": C_PD,
                 "vref": VREF}
    arguments.update(change)
    print(f"expecting {message!r} from {change}")
    with pytest.raises(ValueError, match=message):
        simulate(**arguments)


def test_floating_input_holds_its_voltage(monkeypatch):
    print("opening every switch on in during readout: in and a hold, C1 keeps its charge")
    patched = tuple(row._replace(pos_int=0) if row.name == "readout" and row.parity == "odd"
                    else row for row in module.TABLE)
    monkeypatch.setattr(module, "TABLE", patched)
    schedule = Schedule(1)
    readout = next(slot for slot in schedule.slots if slot.name == "readout")
    times = [readout.start - 0.1e-6, readout.start + 0.5e-6]
    result = simulate(schedule, [I_A], C, C, C_PD, VREF, times=times)
    print(f"in {result['in'][0]:.6f} V before and {result['in'][1]:.6f} V inside the readout")
    assert result["in"][1] == pytest.approx(result["in"][0], abs=EXACT)
    assert result["c1"][1] == pytest.approx(result["c1"][0], abs=EXACT)


def test_finite_gain_store():
    schedule = Schedule(1)
    gain = 1000.0
    store = next(slot for slot in schedule.frame_slots(1) if slot.name == "store")
    time = store.stop - EDGE
    ideal = simulate(schedule, [I_A], C, C, C_PD, VREF, times=[time])["out"][0] - VREF
    result = simulate(schedule, [I_A], C, C, C_PD, VREF, times=[time], ota=lambda x: x / gain)
    finite = result["out"][0] - VREF

    # Divide by 1 + 1/(A beta), with beta = C/(C + C_pd) while sw0 joins the photodiode to in
    hand = ideal / (1 + (C + C_PD) / (C * gain))
    print(f"store output with A = {gain:g}: {finite * 1e3:.6f} mV, hand {hand * 1e3:.6f} mV, "
          f"v(in) {(result['in'][0] - VREF) * 1e6:.3f} uV from vref")
    assert finite == pytest.approx(hand, abs=1e-9)
    assert result["in"][0] - VREF == pytest.approx(-finite / gain, abs=1e-12)


def test_input_error_that_does_not_settle_fails():
    schedule = Schedule(1)
    print("an input error five times the output cannot settle and must raise")
    with pytest.raises(ValueError, match="does not settle"):
        simulate(schedule, [I_A], C, C, C_PD, VREF, times=[5e-6], ota=lambda x: 5 * x)
