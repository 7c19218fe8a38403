"""Inverters, Y = !A. an_inv_x1: one sg13_hv_nmos (W 0.65, L 0.45) and one sg13_hv_pmos
(W 1.84, L 0.40), four sites wide; the widths put VP at 1.649 V, near VDD/2, at the typical
corner and 25 C (`make inv-vp`, char/benches/inv_vp.sp). The NMOS gate contact lies above the NMOS, the PMOS gate
contact below the PMOS; Metal1 joins them across the two inner ring bars, which carry no contact.
The two drains line up under one straight Y strip.
"""
from .. import template as T
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

_r = T.snap

X1 = {"sites": 4, "wn": "0.65u", "ln": "0.45u", "wp": "1.84u", "lp": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    cv = frame.draw(layout, cell, sites)
    W = frame.width_of(sites)
    H = T.HEIGHT
    n = hv_mos.parse("sg13_hv_nmos", wn, ln, gate_contact="top")
    p = hv_mos.parse("sg13_hv_pmos", wp, lp, gate_contact="bottom")
    frame.check_fingers(n, p)

    # x: the NMOS source side keeps pSD.d / pSD.j1 from the left ring bar; the PMOS is placed so
    # that both drain contact columns line up under one straight Y strip
    nx0 = T.NMOS_ACTIV_X0
    ngate = nx0 + hv_mos.region_widths(n)[0]
    if ngate < T.GATE_X0:
        nx0 = _r(nx0 + T.GATE_X0 - ngate)
    nw, pw = hv_mos.region_widths(n), hv_mos.region_widths(p)
    n_drain = _r(nx0 + nw[0] + n["l"] + R["Cnt.f"])
    px0 = _r(n_drain - R["Cnt.f"] - p["l"] - pw[0])
    if px0 < T.PMOS_ACTIV_X0 or px0 + pw[0] < T.GATE_X0:
        raise ValueError("PMOS source side too near the left ring bar")

    # y: each device lies against the inner ring bar on the side of its gate contact
    gn = hv_mos.draw(layout, cell, n, nx0, _r(T.NMOS_WIN[1] - n["wf"]), implants=False)
    gp = hv_mos.draw(layout, cell, p, px0, T.PMOS_WIN[0], implants=False)
    for g in (gn, gp):
        if g["activ"][2] > W - T.NMOS_ACTIV_X0 + 1e-9:
            raise ValueError("device runs into the right ring bar; widen the cell")

    # A: a vertical Metal1 strip joining both gate contact rows; Y: one over both drain columns.
    # Each must hold a Via1 landing (0.21 wide) centred on a Metal2 track x = 0.48 k.
    land = 0.105
    a0 = min(gn["pad_m1"][0], gp["pad_m1"][0])
    a1 = max(gn["pad_m1"][2], gp["pad_m1"][2])
    y0 = min(gn["sd"][1][0], gp["sd"][1][0])
    y1 = max(gn["sd"][1][1], gp["sd"][1][1])
    ka = round((a0 + a1) / 2 / T.SITE_W)
    a0, a1 = min(a0, _r(T.track_x(ka) - land)), max(a1, _r(T.track_x(ka) + land))
    ky = int((y0 + 1e-6) // T.SITE_W) + 1
    y1 = max(y1, _r(T.track_x(ky) + land))
    if y0 - a1 < R["M1.b"] - 1e-9 or y1 > W - T.SIDE_KEEP:
        raise ValueError("pins A and Y do not fit with their Via1 landings")
    cv.pin("A", a0, gn["pad_m1"][1], a1, gp["pad_m1"][3])
    cv.pin("Y", y0, gn["activ"][1] + R["Cnt.c"] - R["M1.c1"], y1, gp["activ"][3] - R["Cnt.c"] + R["M1.c1"])

    # sources to the rails
    s0, s1 = gn["sd"][0]
    cv.box("Metal1.drawing", s0, 0, s1, gn["activ"][3] - R["Cnt.c"] + R["M1.c1"])
    s0, s1 = gp["sd"][0]
    cv.box("Metal1.drawing", s0, gp["activ"][1] + R["Cnt.c"] - R["M1.c1"], s1, H)
    return cv
