"""Folded-cascode OTA and bias sizing"""

import itertools
import math
from dataclasses import dataclass
from fractions import Fraction

from .tables import TableError

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

# Set the design currents in A
# The tail and each folding source carry 3 and 7/3 times the reference, so that each bias copy
# is a count of equal fingers. The kit's ID/W moves by up to 40 % between finger widths of 0.3
# and 1 um, and a ratio of unequal widths would copy that error. The folding sources sit at
# about 0.1 V of VSD against their diode's 0.38 V and lose about 6 %. Each output branch then
# carries about 0.45 I_1 instead of the nominal I_F - I_1.
I_REF = 250e-9
I_1 = 375e-9
I_F = 7 * I_REF / 3
I_B = I_F - I_1
I_TAIL = 2 * I_1

# Set the signal range and loads
VREF = 0.57
SWING = 0.3
C_LOAD = 0.5e-12
EDGE_GAIN_DB = 50.0

# Set the finger limits and the layout grid in um
# The MOS template needs a finger of 0.3 um for a contact.
FINGER_MAX = 2.0
FINGER_MIN = 0.3
GRID = 0.01

# Match the top of the tables' VDS grid
VDS_TOP = 1.2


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


# Pick gm/ID and L for each device group of the OTA
# The folding sources and the mirror are long, so that they reach the gate area of the offset
# budget at a low gm.
GROUPS = {
    "pair": Group("nmos", I_1, 22.0, 2.0, vds=0.6, vsb=0.3, even=True),
    "tail": Group("nmos", I_TAIL, 12.0, 2.0, vds=0.3),
    "fold": Group("pmos", I_F, 22.0, 3.0, vds=0.15),
    "pmos_cascode": Group("pmos", I_B, 24.0, 1.0, vds=0.3, vsb=0.13, even=True),
    "nmos_cascode": Group("nmos", I_B, 24.0, 2.0, vds=0.3, vsb=0.13, even=True),
    "mirror": Group("nmos", I_B, 16.0, 6.0, vds=0.15),
}

# Hold σ(Vos) at tt to its budget, and aim the area search lower
# A 30-sample σ scatters by about 13 %, and the stretch row takes 3σ about the mean.
OFFSET_LIMIT = 1.5e-3
OFFSET_TARGET = 1.3e-3
OFFSET_CLOSE = 0.03
OFFSET_GROUPS = ("pair", "fold", "mirror")
OFFSET_CORNER = "tt"
OFFSET_ROUNDS = 8

# Grow only the pair and the folding sources for the offset
# The mirror's gate capacitance sets the mirror pole, a few MHz above the unity-gain frequency.
# Grown with the others at L = 8 um, the mirror left ota_loop 63 degrees of phase margin at
# the fast corner, against 70 degrees at its gm/ID size at L = 6 um.
OFFSET_GROWN = ("pair", "fold")

# Grow an area at most fourfold a round
# The first round reads the other groups' parts at the small pair's gm, which overstates
# them. One step to the pair's full share then found no cascode-bias diodes that bias the
# cascodes on the tables' VDS grid.
OFFSET_STEP = 4.0

# Copy each bias device from a group with equal fingers
# The reference is drawn from diode_vbp, and PMOS copies feed the NMOS diodes. A copy sits at a
# VDS far from its diode's, and sg13_lv_nmos carries about 30 % more at 0.8 V than at 0.3 V.
MIRRORED = {"diode_vbp": ("fold", I_REF), "source_vbn": ("fold", I_REF),
            "source_vcn": ("fold", 2 * I_REF), "diode_vbn": ("tail", I_REF),
            "sink_vcp": ("tail", I_REF)}

# Search the cascode-bias diodes over these widths
# The vcn branch carries twice the reference, which gains about 0.6 dB of edge gain at the
# slow corner over a diode at the reference alone.
CASCODE_BIAS = {"diode_vcp": ("pmos", 4.0, I_REF), "diode_vcn": ("nmos", 4.0, 2 * I_REF)}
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


def size_group(tables, group, area=0.0):
    """Width of a group from ID/W at its gm/ID target at the typical corner, or wider to reach
    a gate area in um2."""
    table = tables[group.kind]
    vgs = table.vgs_for("gm_id", group.gm_id, group.l, group.vds, group.vsb)
    width = group.current / table("id_w", group.l, vgs, group.vds, group.vsb)
    return fingers(group.kind, max(width, area / group.l), group.l, group.even)


def read(table, size, current, vds, vsb=0.0):
    """VGS and the small-signal values of a device that carries a current."""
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


def current(table, size, vgs, vds, vsb=0.0):
    """Drain current of a device at its terminal voltages."""
    return size.total * table("id_w", size.l, vgs, vds, vsb)


def bias_point(tables, sizes, vdd):
    """Bias voltages (as VGS magnitudes from their rails) and the branch currents of ota_bias."""
    nmos, pmos = tables["nmos"], tables["pmos"]
    vbp = diode_vgs(pmos, sizes["diode_vbp"], I_REF)

    # Solve each branch where a copy feeds a diode, since the copy's VDS hangs on the diode
    def branch(copy_table, copy, copy_vgs, diode_table, diode_size, start):
        flow = start
        for _ in range(30):
            vgs = diode_vgs(diode_table, diode_size, flow)
            flow, previous = current(copy_table, copy, copy_vgs, vdd - vgs), flow
            if abs(flow - previous) < 1e-12:
                return diode_vgs(diode_table, diode_size, flow), flow
        raise TableError(f"the bias branch of the {diode_size.kind} diode does not settle")

    vbn, i_bn = branch(pmos, sizes["source_vbn"], vbp, nmos, sizes["diode_vbn"], I_REF)
    vcn, i_cn = branch(pmos, sizes["source_vcn"], vbp, nmos, sizes["diode_vcn"], CASCODE_BIAS["diode_vcn"][2])
    vcp, i_cp = branch(nmos, sizes["sink_vcp"], vbn, pmos, sizes["diode_vcp"], CASCODE_BIAS["diode_vcp"][2])
    return {"vbn": vbn, "vbp": vbp, "vcp": vcp, "vcn": vcn, "i_bias": i_bn + i_cn + i_cp}


def operating_point(tables, sizes, vdd, vout):
    """Currents, node voltages and gain of the OTA at one output voltage, from the tables."""
    nmos, pmos = tables["nmos"], tables["pmos"]
    bias = bias_point(tables, sizes, vdd)

    # Solve the tail, folding and branch currents with the feet and the pair's source
    source, i_1, i_f = 0.3, I_1, I_F
    for _ in range(40):
        i_b = i_f - i_1
        if i_b <= 0:
            raise TableError(f"the folding sources carry {i_f * 1e9:.0f} nA, no more than "
                             f"the input device's {i_1 * 1e9:.0f} nA")
        foot_p = cascode_foot(pmos, sizes["pmos_cascode"], bias["vcp"], i_b, vdd - vout)
        pair = read(nmos, sizes["pair"], i_1, vdd - foot_p - source, source)
        source = VREF - pair["vgs"]
        i_tail = current(nmos, sizes["tail"], bias["vbn"], source)
        i_f, previous = current(pmos, sizes["fold"], bias["vbp"], foot_p), (i_1, i_f)
        i_1 = i_tail / 2
        if abs(i_1 - previous[0]) < 1e-12 and abs(i_f - previous[1]) < 1e-12:
            break
    else:
        raise TableError(f"the OTA's currents do not settle at an output of {vout:.3f} V")
    i_b = i_f - i_1
    foot_n = cascode_foot(nmos, sizes["nmos_cascode"], bias["vcn"], i_b, vout)
    if vdd - foot_p - vout < 0.05 or vout - foot_n < 0.05:
        raise TableError(f"a cascode leaves saturation at an output of {vout:.3f} V")

    # Read both halves of the output stage
    pair = read(nmos, sizes["pair"], i_1, vdd - foot_p - source, source)
    fold = read(pmos, sizes["fold"], i_f, foot_p)
    upper_cascode = read(pmos, sizes["pmos_cascode"], i_b, vdd - foot_p - vout, foot_p)
    mirror = read(nmos, sizes["mirror"], i_b, foot_n)
    lower_cascode = read(nmos, sizes["nmos_cascode"], i_b, vout - foot_n, foot_n)
    up = cascode_resistance(upper_cascode, fold["gds"] + pair["gds"])
    down = cascode_resistance(lower_cascode, mirror["gds"])
    gain = pair["gm"] * up * down / (up + down)

    # Find the foot of the mirror's input cascode
    input_foot = cascode_foot(nmos, sizes["nmos_cascode"], bias["vcn"], i_b, mirror["vgs"])
    return {"gain_db": 20 * math.log10(gain), "gm1": pair["gm"], "gm_id1": pair["gm_id"],
            "i_1": i_1, "i_f": i_f, "i_b": i_b, "i_tail": i_tail, "i_bias": bias["i_bias"],
            "source": source, "foot_p": foot_p, "foot_n": foot_n, "cin": pair["cgg"],
            "mirror_vgs": mirror["vgs"], "input_cascode_vds": mirror["vgs"] - input_foot,
            "r_up": up, "r_down": down, "mirror": mirror, "pmos_cascode": upper_cascode,
            "fold": fold, "pair": pair}


def ratio(copy, source):
    """A current ratio as a small fraction."""
    return Fraction(copy / source).limit_denominator(12)


def diode(kind, width, l):
    return Size(kind, width, l, 1)


def edge_points(tables_by_corner, sizes):
    """Operating points at both range ends of every corner, as (corner, output, point)."""
    points = []
    for name, (tables, vdd) in tables_by_corner.items():
        for vout in (VREF - SWING, VREF + SWING):
            points.append((name, vout, operating_point(tables, sizes, vdd, vout)))
    return points


def least_edge_gain(tables_by_corner, sizes):
    """The lowest edge gain over all corners and None, or None and the reason why the stage
    cannot bias or why the mirror's input cascode drops under 4 U_T."""
    try:
        points = edge_points(tables_by_corner, sizes)
    except TableError as error:
        return None, str(error)
    for name, vout, point in points:
        floor = 4 * K_BOLTZMANN * (tables_by_corner[name][0]["nmos"].temp + 273.15) / Q_ELECTRON
        if point["input_cascode_vds"] < floor:
            return None, (f"the mirror's input cascode has {point['input_cascode_vds'] * 1e3:.1f} mV "
                          f"at {name} and an output of {vout:.2f} V")
    return min(point["gain_db"] for _, _, point in points), None


def size_ota(tables_by_corner, typical="tt", areas=None):
    """Sizes of the OTA groups at the typical corner and of its bias devices, with the least
    gate area of some groups in um2."""
    tables = tables_by_corner[typical][0]
    areas = areas or {}
    sizes = {name: size_group(tables, group, areas.get(name, 0.0)) for name, group in GROUPS.items()}

    # Give each copied group a finger count that every copy divides, then copy its fingers
    for copied in dict.fromkeys(group for group, _ in MIRRORED.values()):
        group, size = GROUPS[copied], sizes[copied]
        step = math.lcm(*(ratio(current, group.current).denominator
                          for name, (source, current) in MIRRORED.items() if source == copied))
        if group.even:
            step = math.lcm(step, 2)
        count = step * math.ceil(size.nf / step)
        sizes[copied] = Size(size.kind, max(snap(size.total / count), FINGER_MIN), size.l, count)
    for name, (copied, current) in MIRRORED.items():
        source = sizes[copied]
        count = source.nf * ratio(current, GROUPS[copied].current)
        if count.denominator != 1:
            raise TableError(f"{name} would need {count} fingers of {copied}")
        sizes[name] = Size(source.kind, source.w, source.l, int(count))

    # Start the cascode-bias diodes from the best point of a coarse joint grid
    coarse = []
    for widths in itertools.product(COARSE_WIDTHS, repeat=len(CASCODE_BIAS)):
        trial = dict(sizes, **{name: diode(kind, w, l)
                               for (name, (kind, l, _)), w in zip(CASCODE_BIAS.items(), widths)})
        score, reason = least_edge_gain(tables_by_corner, trial)
        if score is not None:
            coarse.append((round(score, 3), tuple(-w for w in widths)))
    if not coarse:
        raise TableError(f"no pair of cascode-bias diodes biases the cascodes at every corner; "
                         f"the last pair failed because {reason}")
    start = max(coarse)[1]
    for (name, (kind, l, _)), width in zip(CASCODE_BIAS.items(), start):
        sizes[name] = diode(kind, -width, l)

    # Refine each diode in turn, twice
    for _ in range(2):
        for name, (kind, l, _) in CASCODE_BIAS.items():
            scores = []
            for width in DIODE_WIDTHS:
                trial = dict(sizes, **{name: diode(kind, width, l)})
                score, reason = least_edge_gain(tables_by_corner, trial)
                if score is not None:
                    scores.append((round(score, 3), -width))
            if not scores:
                raise TableError(f"no width of the {name} diode biases the cascodes at every corner; "
                                 f"the last width failed because {reason}")
            sizes[name] = diode(kind, -max(scores)[1], l)
    return sizes


def gate_area(size):
    """Gate area of one device in um2."""
    return size.total * size.l


def offset(point, sizes, pelgrom):
    """σ(Vos) in V and the part of each offset group, both devices of each counted.

    A device's VTH mismatch moves its drain current by gm ΔVTH and its current-factor mismatch
    by ID Δβ/β, and the pair's gm refers both to the input. The cascodes are left out, because
    the resistance under each one divides their mismatch by their intrinsic gain, and the tail
    moves both sides alike.
    """
    parts = {}
    for name in OFFSET_GROUPS:
        device, size = point[name], sizes[name]
        coefficients = pelgrom[size.kind]
        threshold = device["gm"] * coefficients.sigma_vt(size.total, size.l)
        factor = device["gm"] / device["gm_id"] * coefficients.sigma_beta(size.total, size.l)
        parts[name] = math.sqrt(2 * (threshold ** 2 + factor ** 2)) / point["gm1"]
    return math.sqrt(sum(part ** 2 for part in parts.values())), parts


def spread(parts, areas, floors, target):
    """Gate areas (um2) of the grown groups that bring σ(Vos) to the target with the least
    total area.

    parts holds every group's part at its present area, and floors the least area of each group
    that may change. A part falls as the root of its area, so the least total area gives each
    grown group an area in proportion to its part times the root of its present area. A group
    whose share falls under its floor stays there, and the others share what is left.
    """
    weights = {name: parts[name] * math.sqrt(areas[name]) for name in floors}
    fixed = sum(part ** 2 for name, part in parts.items() if name not in floors)
    kept = set()
    while True:
        free = [name for name in floors if name not in kept]
        room = target ** 2 - fixed - sum(weights[name] ** 2 / floors[name] for name in kept)
        if not free or room <= 0:
            raise TableError(f"no gate area of {', '.join(floors)} brings σ(Vos) to "
                             f"{target * 1e3:.2f} mV")
        total = sum(weights[name] for name in free)
        found = {name: weights[name] * total / room for name in free}
        small = [name for name in free if found[name] < floors[name]]
        if not small:
            return dict(found, **{name: floors[name] for name in kept})
        kept.update(small)


def size_for_offset(tables_by_corner, pelgrom, typical="tt", target=OFFSET_TARGET):
    """Sizes whose σ(Vos) at the typical corner lies just under the target.

    Each round sizes the OTA with the areas of the last one, because every group's gm, and so
    its part, moves with the areas. The search ends within OFFSET_CLOSE under the target, or
    at the groups' gm/ID sizes where those already meet it.
    """
    tables, vdd = tables_by_corner[typical]
    floors = {name: gate_area(size_group(tables, GROUPS[name])) for name in OFFSET_GROWN}
    areas, found = {}, None
    for _ in range(OFFSET_ROUNDS):
        sizes = size_ota(tables_by_corner, typical, areas)
        sigma, parts = offset(operating_point(tables, sizes, vdd, VREF), sizes, pelgrom)
        print(f"σ(Vos) {sigma * 1e3:.3f} mV at gate areas "
              + ", ".join(f"{name} {gate_area(sizes[name]):.1f}" for name in OFFSET_GROUPS) + " um2")
        if sigma <= target:
            found = sizes
            if sigma >= target * (1 - OFFSET_CLOSE) or not areas:
                return sizes
        present = {name: gate_area(sizes[name]) for name in OFFSET_GROUPS}
        areas = {name: min(area, OFFSET_STEP * present[name])
                 for name, area in spread(parts, present, floors, target).items()}
    if found is None:
        raise TableError(f"σ(Vos) stays at {sigma * 1e3:.3f} mV after {OFFSET_ROUNDS} rounds, over "
                         f"the {target * 1e3:.2f} mV aim")
    return found


def poles(point):
    """Unity-gain frequency in unity feedback and the two inner poles, in Hz.

    Each inner node counts the gate capacitance on it and leaves out the drain junctions. The
    output drives the load and the inverting input's gate, and the mirror side of the signal
    current falls away above the mirror pole, so the crossing is solved with both.
    """
    upper_cascode, mirror = point["pmos_cascode"], point["mirror"]
    fold = (upper_cascode["gm"] + upper_cascode["gmb"]) / (2 * math.pi * upper_cascode["cgg"])
    mirror_pole = mirror["gm"] / (2 * math.pi * 2 * mirror["cgg"])
    load = C_LOAD + point["cin"]

    # Bisect |Gm(f)| = 2 pi f C on a log scale, since the doublet only lowers Gm
    def excess(f):
        gm = point["gm1"] * abs(complex(1, f / (2 * mirror_pole)) / complex(1, f / mirror_pole))
        return gm - 2 * math.pi * f * load

    low, high = 1.0, point["gm1"] / (2 * math.pi * load)
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    margin = (90 - math.degrees(math.atan(unity / fold)) - math.degrees(math.atan(unity / mirror_pole))
              + math.degrees(math.atan(unity / (2 * mirror_pole))))
    return unity, fold, mirror_pole, margin


def evaluate(tables, sizes, vdd, temp):
    """Figures of the OTA at one corner: gains, poles, margin, noise and headroom."""
    middle = operating_point(tables, sizes, vdd, VREF)
    low = operating_point(tables, sizes, vdd, VREF - SWING)
    high = operating_point(tables, sizes, vdd, VREF + SWING)
    unity, fold, mirror_pole, margin = poles(middle)

    # Refer the white noise of both halves to the input
    # Each device carries the shot noise 2qI of weak inversion. The cascodes are left out, because
    # the resistance under each one divides its noise by its intrinsic gain, and the tail and the
    # bias cell move both halves alike, which the mirror cancels.
    flow = middle["i_1"] + middle["i_f"] + middle["i_b"]
    density = math.sqrt(2 * 2 * Q_ELECTRON * flow / middle["gm1"] ** 2)

    # Refer the flicker noise at 1 Hz to the input
    flicker = 0.0
    for name, kind in (("pair", "nmos"), ("fold", "pmos"), ("mirror", "nmos")):
        device, size = middle[name], sizes[name]
        gate = tables[f"{kind}_flicker"](size.l, device["vgs"]) / (size.total * size.l)
        flicker += 2 * gate * (device["gm"] / middle["gm1"]) ** 2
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
        "idd_ua": 2 * middle["i_f"] * 1e6,
        "i_tail_ua": middle["i_tail"] * 1e6,
        "i_f_ua": middle["i_f"] * 1e6,
        "i_b_ua": middle["i_b"] * 1e6,
        "i_b_low_ua": min(p["i_b"] for p in (low, middle, high)) * 1e6,
        "bias_ua": middle["i_bias"] * 1e6,
        "gm1_us": middle["gm1"] * 1e6,
        "gm_id1": middle["gm_id1"],
        "cin_ff": middle["cin"] * 1e15,
        "noise_nv": density * 1e9,
        "flicker_1hz_nv": math.sqrt(flicker) * 1e9,
        "noise_1khz_nv": math.sqrt(density ** 2 + flicker / 1e3) * 1e9,
        "foot_p_mv": middle["foot_p"] * 1e3,
        "foot_n_mv": middle["foot_n"] * 1e3,
        "input_cascode_vds_mv": min(p["input_cascode_vds"] for p in (low, middle, high)) * 1e3,
        "input_cascode_floor_mv": 4 * thermal * 1e3,
        "pair_source_mv": middle["source"] * 1e3,
    }
