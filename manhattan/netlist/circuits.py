"""Circuit descriptions"""

from . import Circuit, Device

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
