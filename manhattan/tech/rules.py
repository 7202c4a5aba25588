"""SG13G2 rule values"""

# Values in nm from "SG13G2 Layout Rules", by rule name. Only the rules that
# the generators draw to are listed; the kit's DRC deck judges the rest.
RULES = {
    "Act.a": 150,    # Activ width
    "Act.b": 210,    # Activ space
    "Act.c": 230,    # Activ source and drain extension
    "Gat.a": 130,    # GatPoly width
    "Gat.b": 180,    # GatPoly space
    "Gat.c": 180,    # GatPoly end cap over Activ
    "Gat.d": 70,     # GatPoly space to Activ
    "Cnt.a": 160,    # Cont size
    "Cnt.b": 180,    # Cont space
    "Cnt.c": 70,     # Activ enclosure of Cont
    "Cnt.d": 70,     # GatPoly enclosure of Cont
    "Cnt.e": 140,    # Cont on GatPoly space to Activ
    "Cnt.f": 110,    # Cont on Activ space to GatPoly
    "M1.a": 160,     # Metal1 width
    "M1.b": 180,     # Metal1 space
    "M1.c1": 50,     # Metal1 end cap enclosure of Cont
    "M1.d": 90000,   # Metal1 area in nm2
    "Mn.a": 200,     # Metal2 to Metal5 width
    "Mn.b": 210,     # Metal2 to Metal5 space
    "Mn.c": 5,       # Metal(n) enclosure of Via(n-1)
    "Mn.c1": 50,     # Metal(n) end cap enclosure of Via(n-1)
    "Mn.d": 144000,  # Metal2 to Metal5 area in nm2
    "Mn.e": 240,     # Metal2 to Metal5 space beside a line wider than 0.39 um over a 1 um run
    "V1.a": 190,     # Via1 size
    "V1.b": 220,     # Via1 space
    "V1.c": 10,      # Metal1 enclosure of Via1
    "V1.c1": 50,     # Metal1 end cap enclosure of Via1
    "Vn.a": 190,     # Via2 to Via4 size
    "Vn.b": 220,     # Via2 to Via4 space
    "NW.a": 620,     # NWell width
    "NW.c": 310,     # NWell enclosure of P+Activ
    "NW.d": 310,     # NWell space to N+Activ
    "NW.e": 240,     # NWell enclosure of an NWell tie
    "NW.f": 240,     # NWell space to a substrate tie
    "pSD.a": 310,    # pSD width
    "pSD.c": 180,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,    # pSD enclosure of P+Activ in PWell
    "pSD.d": 180,    # pSD space to unrelated N+Activ in PWell
    "pSD.i": 300,    # pSD enclosure of a PFET gate
    "pSD.j": 300,    # pSD space to an NFET gate
    "pSD.k": 250000,  # pSD area in nm2
    "MIM.a": 1140,   # MIM width
    "MIM.b": 600,    # MIM space
    "MIM.c": 600,    # Metal5 enclosure of MIM
    "TM1.a": 1640,   # TopMetal1 width
    "TM1.b": 1640,   # TopMetal1 space
}


def rule(name):
    """Return a rule value in nm, failing loudly on an unknown name."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule {name!r} in the SG13G2 rule table") from None
