"""CTIA capacitor and noise budget"""

import math

from .ota import C_LOAD, K_BOLTZMANN, SWING

# Set the unit plate and its spacing in um, and the array: four columns of two rows of units,
# six columns with the dummy ring
# Two long rows instead of four short ones spend less on the spaces between units, so that the
# columns can be narrower for the same capacitance. The layout's shield between the two bottom
# plates widens each gap between their columns by 0.8 um, which the narrower columns give back.
UNIT_W = 4.30
UNIT_L = 7.66
UNIT_SPACE = 0.60
ARRAY = 6
ROWS = 2
C_TARGET = 200e-15

# Set the frame, the photodiode and the sampling events of a frame difference
T_HALF = 10e-6
C_PD = 100e-15
SAMPLINGS = 3

# Start the noise integral at 1 kHz, as the .noise run of the CTIA benches does
F_LOW = 1e3


def unit_capacitance(area, edge):
    """One cap_cmim unit from the area and edge densities, in F."""
    return area * UNIT_W * UNIT_L + edge * 2 * (UNIT_W + UNIT_L)


def units_per_capacitor(area, edge):
    """Active units for each capacitor: the target rounded to an even count."""
    inner = (ARRAY - 2) * ROWS // 2
    count = 2 * round(C_TARGET / unit_capacitance(area, edge) / 2)
    if count != inner:
        raise ValueError(f"{count} units make {C_TARGET * 1e15:.0f} fF, but the "
                         f"{ARRAY - 2} x {ROWS} array holds {inner} for each capacitor")
    return count


def array_size():
    """Width and height of the active units, in um, without the dummy ring and the layout's
    gaps between the two capacitors' columns."""
    columns = ARRAY - 2
    return (columns * UNIT_W + (columns - 1) * UNIT_SPACE, ROWS * UNIT_L + (ROWS - 1) * UNIT_SPACE)


def evaluate(area, edge, units, ota, temp):
    """Capacitance, full scale, feedback factor, noise and dynamic range at one corner."""
    c = units * unit_capacitance(area, edge)
    c_in = ota["cin_ff"] * 1e-15
    beta = c / (c + C_PD + c_in)
    c_effective = C_LOAD + c * (C_PD + c_in) / (c + C_PD + c_in)
    kt = K_BOLTZMANN * (temp + 273.15)

    # Integrate the OTA's white and flicker noise over the closed-loop bandwidth
    gm1 = ota["gm1_us"] * 1e-6
    density = (ota["noise_nv"] * 1e-9) ** 2
    crossover = beta * gm1 / (2 * math.pi * c_effective)
    v_ota = math.sqrt(density * gm1 / (4 * beta * c_effective))
    flicker = (ota["flicker_1hz_nv"] * 1e-9) ** 2
    v_flicker = math.sqrt(flicker / beta ** 2 * 0.5 * math.log(1 + (crossover / F_LOW) ** 2))
    v_ktc = math.sqrt(SAMPLINGS * kt / c)
    v_total = math.sqrt(v_ota ** 2 + v_flicker ** 2 + v_ktc ** 2)

    # Find the finite-gain error at the range ends
    gain = 10 ** (ota["gain_edge_db"] / 20)
    return {
        "c_ff": c * 1e15,
        "full_scale_na": SWING * c / T_HALF * 1e9,
        "beta": beta,
        "crossover_mhz": crossover / 1e6,
        "edge_error_mv": SWING / (gain * beta) * 1e3,
        "ktc_uv": math.sqrt(kt / c) * 1e6,
        "noise_ktc_uv": v_ktc * 1e6,
        "noise_ota_uv": v_ota * 1e6,
        "noise_flicker_uv": v_flicker * 1e6,
        "noise_uv": v_total * 1e6,
        "dr_db": 20 * math.log10(2 * SWING / v_total),
    }
