"""Folded-cascode OTA and bias sizing"""

import itertools
import math
from dataclasses import dataclass

from .tables import TableError

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

# Currents of the design, in A
I_REF = 250e-9
I_1 = 0.4e-6
I_B = 0.2e-6
I_F = I_1 + I_B
I_TAIL = 2 * I_1

# Signal range and loads
VREF = 0.57
SWING = 0.3
C_LOAD = 0.5e-12
EDGE_GAIN_DB = 50.0

# Finger width limits and the layout grid, in um; the MOS template needs 0.3 um for a contact
FINGER_MAX = 2.0
FINGER_MIN = 0.3
GRID = 0.01

# Highest VDS that the tables hold; a larger VDS is read there, which overstates gds
VDS_TOP = 0.6


@dataclass(frozen=True)
class Group:
    """A device group: type, drain current, target gm/ID at tt, length and nominal bias."""

    kind: str
    current: float
    gm_id: float
    l: float
    vds: float = 0.3
    vsb: float = 0.0
    even: bool = False


# Device groups of the OTA, with the gm/ID and L that the design picks
GROUPS = {
    "pair": Group("nmos", I_1, 22.0, 2.0, vds=0.6, vsb=0.3, even=True),
    "tail": Group("nmos", I_TAIL, 12.0, 2.0, vds=0.3),
    "fold": Group("pmos", I_F, 22.0, 1.0, vds=0.15, even=True),
    "casp": Group("pmos", I_B, 24.0, 1.0, vds=0.3, vsb=0.13, even=True),
    "casn": Group("nmos", I_B, 24.0, 2.0, vds=0.3, vsb=0.13, even=True),
    "mirror": Group("nmos", I_B, 16.0, 4.0, vds=0.15, even=True),
}

# Bias devices: the group that each copies and its current, from one reference
MIRRORED = {"bn": ("tail", I_REF), "sink": ("tail", I_REF), "bp": ("fold", I_REF),
            "source": ("fold", 2 * I_REF)}

# Cascode-bias diodes: type, length, current and the widths searched for the best edge gain.
# The vcn branch carries twice the reference, because a 0.3 um wide, 4 um long NMOS diode at
# the reference alone sits too low to lift the NMOS cascode's foot off its mirror device.
CASCODE_BIAS = {"cp": ("pmos", 4.0, I_REF), "cn": ("nmos", 4.0, 2 * I_REF)}
DIODE_WIDTHS = tuple(round(0.3 + 0.05 * k, 2) for k in range(35))
COARSE_WIDTHS = (0.3, 0.6, 1.2, 2.0)


@dataclass(frozen=True)
class Size:
    """A drawn device: finger width and length in um, and finger count."""

    kind: str
    w: float
    l: float
    nf: int

    @property
    def total(self):
        return self.w * self.nf


def snap(value):
    return round(round(value / GRID) * GRID, 2)


def fingers(kind, width, l, even):
    """Split a total width into fingers on the 10 nm grid."""
    if width < FINGER_MIN:
        raise TableError(f"a {kind} width of {width:.3f} um is under the {FINGER_MIN} um minimum")
    nf = math.ceil(width / FINGER_MAX - 1e-9)
    if even and nf % 2:
        nf += 1
    w = max(snap(width / nf), FINGER_MIN)
    return Size(kind, w, l, nf)


def size_group(tables, group):
    """Width of a group from ID/W at its gm/ID target at the typical corner."""
    table = tables[group.kind]
    vgs = table.vgs_for("gm_id", group.gm_id, group.l, group.vds, group.vsb)
    width = group.current / table("id_w", group.l, vgs, group.vds, group.vsb)
    return fingers(group.kind, width, group.l, group.even)


def read(table, size, current, vds, vsb=0.0):
    """VGS and the small-signal values of a device that carries a current."""
    vds = min(vds, VDS_TOP)
    vgs = table.vgs_for("id_w", current / size.total, size.l, vds, vsb)
    values = {q: table(q, size.l, vgs, vds, vsb) for q in ("gm_id", "gds_id", "gmb_id", "cgg_w")}
    return {"vgs": vgs, "gm": values["gm_id"] * current, "gds": values["gds_id"] * current,
            "gmb": values["gmb_id"] * current, "cgg": values["cgg_w"] * size.total,
            "gm_id": values["gm_id"]}


def diode_vgs(table, size, current):
    """VGS of a diode-connected device, by bisection on VGS = VDS."""
    low, high = 0.05, VDS_TOP
    for _ in range(30):
        middle = 0.5 * (low + high)
        if table("id_w", size.l, middle, middle) * size.total < current:
            low = middle
        else:
            high = middle
    if high >= VDS_TOP - 1e-6:
        raise TableError(f"a {size.kind} diode of {size.total:.2f}/{size.l} um needs VGS above {VDS_TOP} V")
    return 0.5 * (low + high)


def cascode_foot(table, cascode, bias_vgs, current, vds_total):
    """The VDS under a cascode whose gate sits bias_vgs above the rail."""
    def excess(foot):
        vgs = table.vgs_for("id_w", current / cascode.total, cascode.l,
                            min(max(vds_total - foot, 0.05), VDS_TOP), foot)
        return foot + vgs - bias_vgs

    low, high = 0.0, 0.4
    if excess(low) > 0 or excess(high) < 0:
        raise TableError(f"the cascode bias of {bias_vgs:.3f} V leaves no VDS between 0 and 0.4 V "
                         f"under the {cascode.kind} cascode")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def cascode_resistance(cascode, foot_conductance):
    """Output resistance of a cascode over a source conductance."""
    r = 1 / cascode["gds"]
    return r + (1 + (cascode["gm"] + cascode["gmb"]) * r) / foot_conductance


def operating_point(tables, sizes, vdd, vout):
    """Gain and node voltages of the OTA at one output voltage, from the tables."""
    nmos, pmos = tables["nmos"], tables["pmos"]

    # Bias voltages from the diodes
    vcp = diode_vgs(pmos, sizes["cp"], CASCODE_BIAS["cp"][2])
    vcn = diode_vgs(nmos, sizes["cn"], CASCODE_BIAS["cn"][2])

    # Feet of the two cascodes at this output
    foot_p = cascode_foot(pmos, sizes["casp"], vcp, I_B, vdd - vout)
    foot_n = cascode_foot(nmos, sizes["casn"], vcn, I_B, vout)
    top = vdd - foot_p
    if vdd - foot_p - vout < 0.05 or vout - foot_n < 0.05:
        raise TableError(f"a cascode leaves saturation at an output of {vout:.3f} V")

    # Input device with its source found by iteration
    source = 0.3
    for _ in range(20):
        pair = read(nmos, sizes["pair"], I_1, top - source, source)
        if abs(VREF - pair["vgs"] - source) < 1e-5:
            break
        source = VREF - pair["vgs"]

    # Upper and lower halves of the output stage
    fold = read(pmos, sizes["fold"], I_F, foot_p)
    casp = read(pmos, sizes["casp"], I_B, vdd - foot_p - vout, foot_p)
    mirror = read(nmos, sizes["mirror"], I_B, foot_n)
    casn = read(nmos, sizes["casn"], I_B, vout - foot_n, foot_n)
    up = cascode_resistance(casp, fold["gds"] + pair["gds"])
    down = cascode_resistance(casn, mirror["gds"])
    gain = pair["gm"] * up * down / (up + down)

    # Input cascode of the wide-swing mirror, whose foot follows the mirror gate
    input_foot = cascode_foot(nmos, sizes["casn"], vcn, I_B, mirror["vgs"])
    return {"gain_db": 20 * math.log10(gain), "gm1": pair["gm"], "gm_id1": pair["gm_id"],
            "source": source, "foot_p": foot_p, "foot_n": foot_n, "cin": pair["cgg"],
            "mirror_vgs": mirror["vgs"], "input_cascode_vds": mirror["vgs"] - input_foot,
            "r_up": up, "r_down": down, "mirror": mirror, "casp": casp, "fold": fold}


def diode(kind, width, l):
    return Size(kind, width, l, 1)


def edge_gains(tables_by_corner, sizes):
    """Both edge gains at every corner, as a list of (corner, output, dB)."""
    gains = []
    for name, (tables, vdd) in tables_by_corner.items():
        for vout in (VREF - SWING, VREF + SWING):
            gains.append((name, vout, operating_point(tables, sizes, vdd, vout)["gain_db"]))
    return gains


def least_edge_gain(tables_by_corner, sizes):
    """The lowest edge gain over all corners, or None where the stage cannot bias."""
    try:
        return min(gain for _, _, gain in edge_gains(tables_by_corner, sizes))
    except TableError:
        return None


def size_ota(tables_by_corner, typical="tt"):
    """Sizes of the OTA groups at the typical corner and of its bias devices."""
    tables = tables_by_corner[typical][0]
    sizes = {name: size_group(tables, group) for name, group in GROUPS.items()}

    # Widen a copied group whose scaled bias copy would fall under the finger minimum
    for name, (copied, current) in MIRRORED.items():
        group = GROUPS[copied]
        least = FINGER_MIN * group.current / current
        if sizes[copied].total < least - 1e-9:
            sizes[copied] = fingers(group.kind, least, group.l, group.even)
    for name, (copied, current) in MIRRORED.items():
        source = sizes[copied]
        sizes[name] = fingers(source.kind, source.total * current / GROUPS[copied].current,
                              source.l, False)

    # Start the cascode-bias diodes from the best point of a coarse joint grid
    coarse = []
    for widths in itertools.product(COARSE_WIDTHS, repeat=len(CASCODE_BIAS)):
        trial = dict(sizes, **{name: diode(kind, w, l)
                               for (name, (kind, l, _)), w in zip(CASCODE_BIAS.items(), widths)})
        score = least_edge_gain(tables_by_corner, trial)
        if score is not None:
            coarse.append((round(score, 3), tuple(-w for w in widths)))
    if not coarse:
        raise TableError("no pair of cascode-bias diodes biases the cascodes at every corner")
    start = max(coarse)[1]
    for (name, (kind, l, _)), width in zip(CASCODE_BIAS.items(), start):
        sizes[name] = diode(kind, -width, l)

    # Refine each diode in turn, twice
    for _ in range(2):
        for name, (kind, l, _) in CASCODE_BIAS.items():
            scores = []
            for width in DIODE_WIDTHS:
                trial = dict(sizes, **{name: diode(kind, width, l)})
                score = least_edge_gain(tables_by_corner, trial)
                if score is not None:
                    scores.append((round(score, 3), -width))
            if not scores:
                raise TableError(f"no width of the {name} diode biases the cascodes at every corner")
            sizes[name] = diode(kind, -max(scores)[1], l)
    return sizes


def poles(point):
    """Unity-gain frequency into the load and the two inner poles, in Hz.

    Each inner node counts the gate capacitance on it and leaves out the drain junctions.
    """
    casp, mirror = point["casp"], point["mirror"]
    unity = point["gm1"] / (2 * math.pi * C_LOAD)
    fold = (casp["gm"] + casp["gmb"]) / (2 * math.pi * casp["cgg"])
    mirror_pole = mirror["gm"] / (2 * math.pi * 2 * mirror["cgg"])
    margin = (90 - math.degrees(math.atan(unity / fold)) - math.degrees(math.atan(unity / mirror_pole))
              + math.degrees(math.atan(unity / (2 * mirror_pole))))
    return unity, fold, mirror_pole, margin


def evaluate(tables, sizes, vdd, temp):
    """Figures of the OTA at one corner: gains, poles, margin, noise and headroom."""
    middle = operating_point(tables, sizes, vdd, VREF)
    low = operating_point(tables, sizes, vdd, VREF - SWING)
    high = operating_point(tables, sizes, vdd, VREF + SWING)
    unity, fold, mirror_pole, margin = poles(middle)

    # Input-referred white noise of both halves, every device in weak inversion
    density = math.sqrt(2 * 2 * Q_ELECTRON * (I_1 + I_F + I_B) / middle["gm1"] ** 2)
    thermal = K_BOLTZMANN * (temp + 273.15) / Q_ELECTRON
    return {
        "gain_db": middle["gain_db"],
        "gain_low_edge_db": low["gain_db"],
        "gain_high_edge_db": high["gain_db"],
        "gain_edge_db": min(low["gain_db"], high["gain_db"]),
        "ugbw_mhz": unity / 1e6,
        "fold_pole_mhz": fold / 1e6,
        "mirror_pole_mhz": mirror_pole / 1e6,
        "pm_deg": margin,
        "idd_ua": (2 * I_F) * 1e6,
        "gm1_us": middle["gm1"] * 1e6,
        "gm_id1": middle["gm_id1"],
        "cin_ff": middle["cin"] * 1e15,
        "noise_nv": density * 1e9,
        "foot_p_mv": middle["foot_p"] * 1e3,
        "foot_n_mv": middle["foot_n"] * 1e3,
        "input_cascode_vds_mv": min(p["input_cascode_vds"] for p in (low, middle, high)) * 1e3,
        "input_cascode_floor_mv": 4 * thermal * 1e3,
        "pair_source_mv": middle["source"] * 1e3,
    }
