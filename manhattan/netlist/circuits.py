"""Circuit descriptions"""

from . import Capacitor, Circuit, Device, Instance

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BODY = {"nmos": "vss", "pmos": "vdd"}


def half_fingers(nf):
    """Fingers of a half-W dummy: half as many, or as many at half width."""
    return nf // 2 if nf % 2 == 0 else nf


def cmos_switch(name, params):
    """Transmission gate from a to b with half-W dummies on b."""
    n_w, p_w = params["n_w"] * params["n_nf"], params["p_w"] * params["p_nf"]
    devices = [
        Device("MN", MODELS["nmos"], {"d": "b", "g": "en", "s": "a", "b": "vss"},
               n_w, params["n_l"], params["n_nf"]),
        Device("MP", MODELS["pmos"], {"d": "b", "g": "en_b", "s": "a", "b": "vdd"},
               p_w, params["p_l"], params["p_nf"]),
        Device("MND", MODELS["nmos"], {"d": "b", "g": "en_b", "s": "b", "b": "vss"},
               n_w // 2, params["n_l"], half_fingers(params["n_nf"])),
        Device("MPD", MODELS["pmos"], {"d": "b", "g": "en", "s": "b", "b": "vdd"},
               p_w // 2, params["p_l"], half_fingers(params["p_nf"])),
    ]
    return Circuit(name, ["a", "b", "en", "en_b", "vdd", "vss"], devices)


def mos_in_ring(name, params):
    """One device with a shorted dummy finger at each row end."""
    kind, w, l, nf = params["type"], params["w"], params["l"], params["nf"]
    body = BODY[kind]
    devices = [Device("M1", MODELS[kind], {"d": "d", "g": "g", "s": "s", "b": body}, w * nf, l, nf)]

    # Tie each end dummy to the column beside it
    dummies = params.get("dummies", 0)
    end = "s" if nf % 2 == 0 else "d"
    if dummies:
        for side, net in (("L", "s"), ("R", end)):
            devices.append(Device(f"MD{side}", MODELS[kind],
                                  {"d": net, "g": net, "s": net, "b": body}, w * dummies, l, dummies))
    return Circuit(name, ["d", "g", "s", body], devices)


def end_dummies(kind, w, l, nets, prefix):
    """One off dummy finger beside each row end, with both sides on the end column's net."""
    body = BODY[kind]
    return [Device(f"{prefix}{side}", MODELS[kind], {"d": net, "g": body, "s": net, "b": body}, w, l)
            for side, net in zip("LR", nets)]


def diff_pair(name, params):
    """Pair from d1 and d2 to s, ABBA in one row or ABBA over BAAB in two, with an off dummy at
    each row end."""
    kind, w, l, nf = params["type"], params["w"], params["l"], params["nf"]
    body = BODY[kind]
    devices = [
        Device("MA", MODELS[kind], {"d": "d1", "g": "g1", "s": "s", "b": body}, w * nf, l, nf),
        Device("MB", MODELS[kind], {"d": "d2", "g": "g2", "s": "s", "b": body}, w * nf, l, nf),
    ]

    # Both ends of the ABBA row are A's drain columns, and of the BAAB row B's
    devices += end_dummies(kind, w, l, ("d1", "d1"), "MD")
    if params.get("rows", 1) == 2:
        devices += end_dummies(kind, w, l, ("d2", "d2"), "MDB")
    return Circuit(name, ["d1", "d2", "g1", "g2", "s", body], devices)


def cascode_mirror(name, params):
    """Cascode mirror from in to out, wide-swing with cascode gates on vc, or with diodes."""
    kind, wide = params["type"], params["wide_swing"]
    body = BODY[kind]
    mirror, cascode = params["mirror"], params["cascode"]
    mirror_gate = "in" if wide else "z1"
    cascode_gate = "vc" if wide else "in"

    def device(label, size, d, g, s):
        return Device(label, MODELS[kind], {"d": d, "g": g, "s": s, "b": body},
                      size["w"] * size["nf"], size["l"], size["nf"])

    devices = [
        device("M1", mirror, "z1", mirror_gate, body),
        device("M2", mirror, "z2", mirror_gate, body),
        device("M3", cascode, "in", cascode_gate, "z1"),
        device("M4", cascode, "out", cascode_gate, "z2"),
    ]

    # Mirror row ends: z1 on the left, and on the right z1 after ABBA or z2 after AB
    right = "z2" if mirror["nf"] % 2 else "z1"
    devices += end_dummies(kind, mirror["w"], mirror["l"], ("z1", right), "MDM")

    # Each cascode row starts on its drain and ends on its source after an odd count
    for side, drain, source in (("I", "in", "z1"), ("O", "out", "z2")):
        end = source if cascode["nf"] % 2 else drain
        devices += end_dummies(kind, cascode["w"], cascode["l"], (drain, end), f"MDC{side}")
    ports = ["in", "out"] + (["vc"] if wide else []) + [body]
    return Circuit(name, ports, devices)


def cap_array(name, params):
    """Two matched MIM capacitors, t1 to b1 and t2 to b2, in columns A B B A with a ring of dummies on vss."""
    w, l, columns, rows, dummy = (params[key] for key in ("w", "l", "columns", "rows", "dummy"))
    devices = []

    # List the active units column by column, each capacitor on its own bottom plate
    counts = {"t1": 0, "t2": 0}
    for column in range(columns):
        plate = "t1" if column % 4 in (0, 3) else "t2"
        for _ in range(rows):
            counts[plate] += 1
            devices.append(Capacitor(f"C{plate[1]}_{counts[plate]}", "cap_cmim",
                                     {"plus": plate, "minus": f"b{plate[1]}"}, w, l))

    # List the dummies: two sides, two ends and four corners
    sizes = [(dummy, l)] * (2 * rows) + [(w, dummy)] * (2 * columns) + [(dummy, dummy)] * 4
    for number, (dummy_w, dummy_l) in enumerate(sizes, start=1):
        devices.append(Capacitor(f"CD_{number}", "cap_cmim", {"plus": "vss", "minus": "vss"},
                                 dummy_w, dummy_l))
    return Circuit(name, ["t1", "t2", "b1", "b2", "vss"], devices)


def embed(circuit, prefix, nets):
    """A circuit's devices under a name prefix, its ports on the given nets and its inner nets
    named after the circuit."""
    missing = [port for port in circuit.ports if port not in nets]
    if missing:
        raise ValueError(f"{circuit.name}: no net for ports {', '.join(missing)}")
    devices = []
    for device in circuit.devices:
        placed = {terminal: nets[net] if net in circuit.ports else f"{circuit.name}_{net}"
                  for terminal, net in device.nets.items()}
        devices.append(type(device)(**{**vars(device), "name": f"{prefix}{device.name}",
                                       "nets": placed}))
    return devices


def mos(name, size, d, g, s):
    """One device of a sized group, its body on the rail of its type."""
    return Device(name, MODELS[size["type"]], {"d": d, "g": g, "s": s, "b": BODY[size["type"]]},
                  size["w"] * size["nf"], size["l"], size["nf"])


def row_ends(letters, drains, source):
    """The nets before the first and after the last finger of a row of devices with a shared
    source, walked from the first device's drain or else from the source."""
    for start in (drains[letters[0]], source):
        net = start
        for letter in letters:
            if net == drains[letter]:
                net = source
            elif net == source:
                net = drains[letter]
            else:
                break
        else:
            return start, net
    raise ValueError(f"the row {letters} puts two drains side by side")


def shared_rows(nf, patterns):
    """Check rows of two devices A and B with a shared source, nf fingers each, and return them."""
    if (not isinstance(patterns, (list, tuple)) or not patterns
            or any(not isinstance(row, str) or not row or set(row) - set("AB") for row in patterns)):
        raise ValueError(f"the rows {patterns!r} must be strings of the letters A and B")
    counts = ["".join(patterns).count(letter) for letter in "AB"]
    if counts != [nf, nf]:
        raise ValueError(f"the rows {list(patterns)} hold {counts[0]} and {counts[1]} fingers, "
                         f"not {nf} each")
    for row in patterns:
        row_ends(row, {"A": "d1", "B": "d2"}, "s")
    return list(patterns)


def ota_folded_cascode(name, params):
    """Folded-cascode OTA: NMOS pair, PMOS folding sources and cascodes, wide-swing NMOS mirror.

    inp drives the side that folds into the mirror's diode (y1), and inn the output side, so
    out rises with inp. The pair (ABBA over BAAB) and the mirror are the diff_pair and
    cascode_mirror descriptions. Every other row of the layout has an off dummy at each end,
    both sides on the column beside it.
    """
    pair = diff_pair("pair", {**params["pair"], "type": "nmos", "rows": 2})
    mirror = cascode_mirror("mirror", {"type": "nmos", "wide_swing": True,
                                       "mirror": params["mirror"], "cascode": params["nmos_cascode"]})
    tail, fold, cascode = params["tail"], params["fold"], params["pmos_cascode"]

    # List the tail, its row ending on vss after an odd finger count
    devices = [mos("MT", tail, "tail", "vbn", "vss")]
    devices += end_dummies("nmos", tail["w"], tail["l"],
                           ("tail", "vss" if tail["nf"] % 2 else "tail"), "MTD")
    devices += embed(pair, "P", {"d1": "x1", "d2": "x2", "g1": "inp", "g2": "inn", "s": "tail",
                                 "vss": "vss"})

    # List the folding sources in their rows, ABBA... from x1 and BAAB... from x2 in turn
    devices += [mos("MF1", fold, "x1", "vbp", "vdd"), mos("MF2", fold, "x2", "vbp", "vdd")]
    for row, letters in enumerate(shared_rows(fold["nf"], params["fold_rows"])):
        ends = row_ends(letters, {"A": "x1", "B": "x2"}, "vdd")
        devices += end_dummies("pmos", fold["w"], fold["l"], ends, f"MFD{row}")

    # List the PMOS cascodes, each in its own row from its drain
    devices += [mos("MC1", cascode, "y1", "vcp", "x1"), mos("MC2", cascode, "out", "vcp", "x2")]
    for side, drain, source in (("1", "y1", "x1"), ("2", "out", "x2")):
        end = source if cascode["nf"] % 2 else drain
        devices += end_dummies("pmos", cascode["w"], cascode["l"], (drain, end), f"MCD{side}")

    devices += embed(mirror, "N", {"in": "y1", "out": "out", "vc": "vcn", "vss": "vss"})
    return Circuit(name, ["inp", "inn", "out", "vbn", "vbp", "vcn", "vcp", "vdd", "vss"], devices)


def ota_bias(name, params):
    """Bias of the OTA from one reference current drawn out of vbp.

    The PMOS diode at vbp copies the reference into the NMOS diodes of vbn and vcn. An NMOS
    sink at vbn feeds the PMOS diode of vcp. The cascode-bias diodes are long replicas, so
    vcn and vcp follow the process and the temperature of the OTA's cascodes.
    """
    devices = [mos("MDP", params["diode_vbp"], "vbp", "vbp", "vdd"),
               mos("MSN", params["source_vbn"], "vbn", "vbp", "vdd"),
               mos("MDN", params["diode_vbn"], "vbn", "vbn", "vss"),
               mos("MSC", params["source_vcn"], "vcn", "vbp", "vdd"),
               mos("MDC", params["diode_vcn"], "vcn", "vcn", "vss"),
               mos("MKP", params["sink_vcp"], "vcp", "vbn", "vss"),
               mos("MDK", params["diode_vcp"], "vcp", "vcp", "vdd")]

    # List the off dummies at the row ends of the layout
    # The PMOS copies share two rows, vbp P vdd C vcn C vdd N vbn N vdd C vcn and
    # vcn C vdd P vbp P vdd C vcn C vdd N vbn. The NMOS diode and sink share vbn A vss B vcp.
    rows = [("pmos", params["diode_vbp"], ("vbp", "vcn"), "MDX"),
            ("pmos", params["diode_vbp"], ("vcn", "vbn"), "MDY"),
            ("pmos", params["diode_vcp"], ("vcp", "vdd"), "MDKD"),
            ("nmos", params["diode_vbn"], ("vbn", "vcp"), "MDND"),
            ("nmos", params["diode_vcn"], ("vcn", "vss"), "MDCD")]
    for kind, size, ends, prefix in rows:
        devices += end_dummies(kind, size["w"], size["l"], ends, prefix)
    return Circuit(name, ["vbn", "vbp", "vcn", "vcp", "vdd", "vss"], devices)


# Name the ports of the CTIA cell
CTIA_PORTS = ["in", "out", "vref", "vbn", "vbp", "vcn", "vcp",
              "pos_int", "pos_int_b", "neg_int", "neg_int_b", "sel1", "sel1_b", "sel2", "sel2_b",
              "vdd", "vss"]

# Join each switch from its driven side (a) to its compensated side (b), with its control pair
# The dummies of sw1 and sw2 sit on in, whose charge reaches the output. Those of sw3 and sw4
# sit on the capacitor side, which stays on in when they open, and those of sw5 and sw6 on the
# floating top plates.
CTIA_SWITCHES = {
    "SW1": ("commutator", "a", "in", "pos_int"),
    "SW2": ("commutator", "b", "in", "neg_int"),
    "SW3": ("commutator", "out", "a", "neg_int"),
    "SW4": ("commutator", "out", "b", "pos_int"),
    "SW5": ("select", "b", "t1", "sel1"),
    "SW6": ("select", "a", "t2", "sel2"),
}


def ctia(name, params):
    """Frame-difference CTIA: the OTA, two mirrored capacitors and six switches.

    C1 has its bottom plate on a and its top plate t1 selected onto b by sw5. C2 has its bottom
    plate on b and its top plate t2 selected onto a by sw6. sw1 and sw4 set the positive
    direction (a on in, b on out), sw2 and sw3 the negative one.
    """
    ota, capacitors = params["ota"], params["capacitors"]
    supplies = {"vdd": "vdd", "vss": "vss"}
    instances = [
        Instance("OTA", ota.name, ota.ports,
                 {"inp": "vref", "inn": "in", "out": "out", "vbn": "vbn", "vbp": "vbp",
                  "vcn": "vcn", "vcp": "vcp", **supplies}),
        Instance("CAP", capacitors.name, capacitors.ports,
                 {"t1": "t1", "t2": "t2", "b1": "a", "b2": "b", "vss": "vss"}),
    ]
    for label, (role, driven, compensated, control) in CTIA_SWITCHES.items():
        switch = params[role]
        instances.append(Instance(label, switch.name, switch.ports,
                                  {"a": driven, "b": compensated, "en": control,
                                   "en_b": f"{control}_b", **supplies}))
    return Circuit(name, list(CTIA_PORTS), instances)
