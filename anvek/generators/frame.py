"""What every row cell shares (doc/template.md): the ptap1 ring around the NMOS window, the ntap1
ring around the PMOS window, the Metal1 rails with the ring contacts under them, NWell, the pSD
of the PMOS window, ThickGateOx over the whole cell, the prBoundary and the supply pins.
"""
from .. import template as T
from ..geom import Canvas
from ..primitives import rings
from ..rules import RULES as R

_r = T.snap


def width_of(sites):
    return _r(sites * T.SITE_W)


def check_fingers(*devices):
    """Refuse a parsed hv_mos device whose finger is wider than its device window."""
    for d in devices:
        most = T.WN_MAX if d["kind"] == "sg13_hv_nmos" else T.WP_MAX
        if d["wf"] > most + 1e-9:
            raise ValueError(f"{d['kind']}: a finger of {d['wf']:g} um is wider than its device "
                             f"window ({most:g} um, row template)")


def draw(layout, cell, sites, solid=False):
    """Draw the frame of a row cell `sites` wide. solid=True fills each ring's inside with its
    tie Activ (tap and narrow fill cells). Returns a Canvas on the cell."""
    cv = Canvas(layout, cell)
    W = width_of(sites)
    H = T.HEIGHT
    half = T.BAR / 2
    inner_w = _r(W - T.BAR)

    # ptap1 ring: outer bar under VSS, inner bar above the NMOS window
    pt = rings.parse("ptap1", f"{inner_w}u", f"{_r(T.PTAP_INNER[0] - half)}u", f"{T.BAR}u",
                     gaps="left,right,top,bottom")
    rings.draw(layout, cell, pt, half, half, implants=True, metal=False)
    # ntap1 ring: inner bar below the PMOS window, outer bar under VDD
    nt = rings.parse("ntap1", f"{inner_w}u", f"{_r(T.VDD_BAR[0] - T.NTAP_INNER[1])}u", f"{T.BAR}u",
                     gaps="left,right,top,bottom")
    rings.draw(layout, cell, nt, half, T.NTAP_INNER[1], implants=False, metal=False)

    # The outer bars' contacts, under the rails: one at the middle of each site, so that the cells
    # of the row across a shared rail, placed on the same site grid and flipped, put theirs on
    # exactly the same spots (contacts that partly overlap would form a ContBar).
    a = R["Cnt.a"]
    for k in range(sites):
        cx = _r(k * T.SITE_W + T.SITE_W / 2 - a / 2)
        cv.box("Cont.drawing", cx, -a / 2, _r(cx + a), a / 2)
        cv.box("Cont.drawing", cx, _r(H - a / 2), _r(cx + a), _r(H + a / 2))

    if solid:
        cv.box("Activ.drawing", -half, -half, _r(W + half), T.PTAP_INNER[1])
        e = R["pSD.c1"]
        cv.box("pSD.drawing", -half - e, -half - e, _r(W + half + e), _r(T.PTAP_INNER[1] + e))
        cv.box("Activ.drawing", -half, T.NTAP_INNER[0], _r(W + half), T.VDD_BAR[1])
    else:
        # pSD of the PMOS window: pSD.d1 from the ntap1 bars, pSD.i1 around every PMOS gate
        cv.box("pSD.drawing", T.SIDE_PSD, _r(T.NTAP_INNER[1] + R["pSD.d1"]),
               _r(W - T.SIDE_PSD), _r(T.VDD_BAR[0] - R["pSD.d1"]))

    # NWell: from the middle of the cell to NW.e1 past the ntap1 bars, also past the sides
    n = R["NW.e1"]
    cv.box("NWell.drawing", _r(-half - n), T.NWELL_Y0, _r(W + half + n), T.NWELL_Y1)
    # ThickGateOx over the whole cell, TGO.a past every Activ
    t = T.TGO_EXT
    cv.box("ThickGateOx.drawing", -t, -t, _r(W + t), _r(H + t))
    # rails, which carry the ring contacts under them
    rw = T.RAIL_W / 2
    cv.pin("VSS", 0, -rw, W, rw)
    cv.pin("VDD", 0, _r(H - rw), W, _r(H + rw))
    cv.box("prBoundary.boundary", 0, 0, W, H)
    return cv
