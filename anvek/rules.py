"""Layout-rule values that Anvek draws to, in um, named as in the SG13G2 layout rules."""

GRID = 0.005

RULES = {
    "NW.c1": 0.62,   # NWell enclosure of P+Activ inside ThickGateOx
    "NW.d1": 0.62,   # NWell space to external N+Activ inside ThickGateOx
    "NW.e": 0.24,    # NWell enclosure of NWell tie in N+Activ
    "NW.e1": 0.62,   # NWell enclosure of NWell tie in N+Activ inside ThickGateOx
    "NW.f1": 0.62,   # NWell space to substrate tie in P+Activ inside ThickGateOx
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # Activ drain/source extension
    "TGO.a": 0.27,   # ThickGateOx extension over Activ
    "TGO.c": 0.34,   # ThickGateOx extension over GatPoly over Activ
    "TGO.e": 0.86,   # ThickGateOx space
    "TGO.f": 0.86,   # ThickGateOx width
    "Gat.a3": 0.45,  # GatPoly width for channel length of 3.3 V NFET
    "Gat.a4": 0.40,  # GatPoly width for channel length of 3.3 V PFET
    "Gat.b": 0.18,   # GatPoly space
    "Gat.b1": 0.25,  # space between unrelated 3.3 V GatPoly over Activ
    "Gat.c": 0.18,   # GatPoly extension over Activ (end cap)
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area (um2)
    "pSD.a": 0.31,   # pSD width
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i1": 0.40,  # pSD enclosure of PFET gate inside ThickGateOx
    "pSD.j1": 0.40,  # pSD space to NFET gate inside ThickGateOx
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "Cnt.g1": 0.09,  # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,  # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # Metal1 area (um2)
    "M1.e": 0.22,    # Metal1 space of a wide line over a long run
    "LU.d": 6.0,     # extension of an NWell tie (Activ) beyond Cont
    "LU.d1": 6.0,    # extension of a substrate tie (Activ) beyond Cont
}

# M1.e holds for a Metal1 line wider than this
M1E_WIDTH = 0.3


def rule(name):
    return RULES[name]
