"""CTIA transfer bench on the charge model against the finite-gain bow by hand"""

import numpy as np
import pytest

from manhattan.ctia.model import frame_figures
from manhattan.ctia.schedule import T_HALF
from manhattan.ctia.transfer import (HIGH_END, LOW_END, RANGE, SWEEPS, SWING, VREF, bench,
                                     difference, transfer)

C = 201.35e-15
C_PD = 100e-15
FULL_SCALE = 6.04e-9
IDEAL = T_HALF / C
BETA = C / (C + C_PD)


def input_error(mid_db, edge_db):
    """An OTA input error x/A0 + k x^3 whose incremental gain falls to edge_db at +-0.3 V."""
    a0, edge = 10 ** (mid_db / 20), 10 ** (edge_db / 20)
    k = (1 / edge - 1 / a0) / (3 * SWING ** 2)
    return lambda x: x / a0 + k * x ** 3


def readouts(setup, ota, low, high):
    currents = [frame.current.value(FULL_SCALE, low, high) for frame in setup.frames]
    figures = frame_figures(setup.schedule, currents, C, C, C_PD, VREF, ota=ota)
    return {figure.frame: figure.out - VREF for figure in figures}, currents


def model_bench(ota):
    """The deck's calibration, end adjustment and sweep, run on the charge model."""
    setup = bench()

    # Calibrate with the +FS and -FS pairs
    out, _ = readouts(setup, ota, -FULL_SCALE, FULL_SCALE)
    plus, minus = (out[2] + out[5]) / 2, (out[3] + out[6]) / 2
    gain, offset = (plus - minus) / (2 * FULL_SCALE), (plus + minus) / 2
    high, low = (SWING - offset) / gain, (-SWING - offset) / gain

    # Adjust each end once
    out, _ = readouts(setup, ota, low, high)
    high += (SWING - (out[8] + out[11]) / 2) / gain
    low += (-SWING - (out[9] + out[12]) / 2) / gain
    out, currents = readouts(setup, ota, low, high)
    sweep = {frame.number: out[frame.number] for frame in setup.frames if frame.stage in SWEEPS}
    return transfer(setup.frames, sweep, low, high, False, IDEAL, 0.0), currents, low, high


def hand_inl(ota, currents, low, high):
    """The INL of the finite-gain readout error, point by point to first order.

    A frame that stores u_prev and integrates u_cur reads
    x = d - G(d)/beta + (C_pd/C)(G(u_prev) + G(u_cur)), where d = u_cur - u_prev and the
    last term is the photodiode's charge moved by the virtual ground at each store.
    """
    x, y = [], []
    for index, frame in enumerate(bench().frames):
        if frame.stage in SWEEPS and LOW_END <= frame.point <= HIGH_END:
            previous, current = (amperes * T_HALF / C for amperes in currents[index - 1:index + 1])
            d = current - previous
            x.append(difference(frame.point, low, high))
            y.append(d - ota(d) / BETA + C_PD / C * (ota(previous) + ota(current)))
    x, y = np.array(x), np.array(y)
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - slope * x - intercept)) / RANGE * 100)


@pytest.mark.parametrize("mid_db, edge_db", [(60, 50), (60, 40)])
def test_finite_gain_bow(mid_db, edge_db):
    ota = input_error(mid_db, edge_db)
    result, currents, low, high = model_bench(ota)
    hand = hand_inl(ota, currents, low, high)
    print(f"OTA gain {mid_db} dB at vref and {edge_db} dB at the ends: model inl_pct "
          f"{result.inl_pct:.4f}, by hand {hand:.4f}, ends {result.end_low_error_mv:+.4f} and "
          f"{result.end_high_error_mv:+.4f} mV")
    assert not result.reasons
    assert result.inl_pct == pytest.approx(hand, rel=0.05)


def test_ideal_ota_is_straight():
    result, _, _, _ = model_bench(None)
    print(f"ideal OTA: inl_pct {result.inl_pct:.2e}, slope {result.slope_mv_per_na:.4f} mV/nA")
    assert result.inl_pct < 1e-6
    assert result.slope_mv_per_na == pytest.approx(IDEAL * 1e-6, rel=1e-9)
