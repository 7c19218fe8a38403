"""AND-OR-invert, Y = !((A1 & A2) | B1). an_aoi21_x1, twelve sites wide (template study, design
review R5).

NMOS (L 0.45): the series pair A1-A2 doubles W (each 1.8, as two fingers of 0.9), folded on one
Activ VSS|A1|n1|A2|Y|A2|n2|A1|VSS: two stacks in parallel sharing Y, their internal nodes
uncontacted shared diffusion. B1 (0.9) has an Activ of its own to the right, Y'|B1|VSS. The
inner A2 fingers share one gate pad, contacted left of the Y column, which crosses the pad's
poly going up; the outer A1 fingers are joined under the NMOS by Metal1 (one leg over each A1
finger and a strip M1.e above the VSS rail).
PMOS (L 0.40): (A1 || A2) in series with B1, folded VDD|A1|m|B1|Y|B1|m|A2|VDD, fingers of 1.8:
A1 1.8, A2 1.8, B1 3.6. Both m columns rise to a Metal1 strip M1.e below the VDD rail, which
joins them over the B1 fingers; the Y column leaves out its top contact for that strip. The
inner B1 fingers share one gate pad, contacted right of the Y column.

Between the rings, Y joins Y' on Metal1; A1, Y and B1 run up to the PMOS on Metal1; A2, whose
PMOS finger lies right of Y and B1 and whose NMOS finger lies left of them, crosses under both
on a GatPoly jumper between the inner ring bars, in the NWell, clear of every Activ. Every pin
holds a Via1 landing (0.21) centred on a Metal2 track x = 0.48 k.
"""
from .. import template as T
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

_r = T.snap

X1 = {"sites": 12, "wn": 0.9, "ln": "0.45u", "wp": 1.8, "lp": "0.4u"}
LAND = 0.105          # half the Via1 landing on Metal1: 0.19 + 2 x 0.01 (technology LEF)
M1E = R["M1.e"]       # strips beside the wide rails over more than 1 um


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def _span(track):
    return _r(T.track_x(track) - LAND), _r(T.track_x(track) + LAND)


def draw(layout, cell, sites, wn, ln, wp, lp):
    """wn: width of each NMOS finger (B1 has one, A1 and A2 two each); wp: width of each PMOS finger."""
    cv = frame.draw(layout, cell, sites)
    W = frame.width_of(sites)
    H = T.HEIGHT
    a, b, d, f = R["Cnt.a"], R["M1.b"], R["Cnt.d"], R["M1.c1"]
    ns = hv_mos.parse("sg13_hv_nmos", f"{_r(4 * wn)}u", ln, ng="4", contacts="source",
                      pads="0 1-2:1 3", gate_contact="top")
    nb = hv_mos.parse("sg13_hv_nmos", f"{_r(wn)}u", ln, gate_contact="top")
    p = hv_mos.parse("sg13_hv_pmos", f"{_r(4 * wp)}u", lp, ng="4", contacts="both",
                     pads="0 1-2:2 3", short="2", gate_contact="bottom")
    frame.check_fingers(ns, nb, p)
    nsw, pw = hv_mos.region_widths(ns), hv_mos.region_widths(p)
    ns_len = hv_mos.size(ns)[0]

    # x: the NMOS (stack, Act.b, B1) ends at the right ring bar's limit; the PMOS Y column is
    # centred on track k = 5, and both Y columns lie inside the Y pin's Via1 landing there
    ky = 5
    y_pin_x = _span(ky)
    nbx0 = _r(W - T.NMOS_ACTIV_X0 - hv_mos.size(nb)[0])
    nsx0 = _r(nbx0 - R["Act.b"] - ns_len)
    ns_y = _r(nsx0 + nsw[0] + nsw[1] + 2 * ns["l"] + R["Cnt.f"])   # left edge of the NMOS Y contacts
    py_off = _r(pw[0] + pw[1] + 2 * p["l"] + R["Cnt.f"])
    px0 = _r(T.track_x(ky) - a / 2 - py_off)
    if nsx0 < T.NMOS_ACTIV_X0 or nsx0 + nsw[0] < T.GATE_X0 or px0 < T.PMOS_ACTIV_X0:
        raise ValueError("device too near the left ring bar")
    if not (y_pin_x[0] <= ns_y and ns_y + a <= y_pin_x[1]):
        raise ValueError("NMOS Y column off the Y pin's landing")

    ny0 = _r(T.NMOS_WIN[1] - ns["wf"])
    gs = hv_mos.draw(layout, cell, ns, nsx0, ny0, implants=False)
    gb = hv_mos.draw(layout, cell, nb, nbx0, ny0, implants=False)
    gp = hv_mos.draw(layout, cell, p, px0, T.PMOS_WIN[0], implants=False)
    for g in (gs, gb, gp):
        if g["activ"][2] > W - T.NMOS_ACTIV_X0 + 1e-9:
            raise ValueError("device runs into the right ring bar; widen the cell")

    n_a1, n_a2, n_a1r = gs["pads"][0], gs["pads"][1], gs["pads"][2]
    n_b1 = gb["pads"][0]
    p_a1, p_b1, p_a2 = gp["pads"][0], gp["pads"][1], gp["pads"][2]
    n_yc, n_y2c, p_yc = gs["sd_m1"][2], gb["sd_m1"][0], gp["sd_m1"][2]
    n_top = n_a1["m1"][3]           # top of the NMOS gate-contact Metal1
    p_bot = p_a1["m1"][1]           # bottom of the PMOS gate-contact Metal1

    # --- Y: one straight strip over both drain columns, joined to Y' above the NMOS contacts
    y0, y1 = min(n_yc[0], p_yc[0]), max(n_yc[2], p_yc[2])
    cv.box("Metal1.drawing", y0, n_yc[1], y1, p_yc[3])
    if p_b1["m1"][0] - y1 < b - 1e-9 or y0 - n_a2["m1"][2] < b - 1e-9:
        raise ValueError("Y strip too near a gate contact")
    yh = (_r(n_top + b), _r(n_top + b + R["M1.a"]))                  # Y to Y', over the A1 pad
    cv.box("Metal1.drawing", y_pin_x[0], yh[0], n_y2c[2], yh[1])
    cv.box("Metal1.drawing", n_y2c[0], n_y2c[1], n_y2c[2], yh[1])
    # the pin: the landing's width from the NMOS contact row up to M1.b below the B1 pad
    cv.pin("Y", y_pin_x[0], n_a1["m1"][1], y_pin_x[1], _r(p_bot - b))

    # --- A1: one strip from the NMOS pad of finger 0 to the PMOS pad of finger 0 (track k = 3);
    # the NMOS A1 fingers 0 and 3 are joined by a strip M1.e above the VSS rail
    a1x = _span(3)
    for pad in (n_a1["m1"], p_a1["m1"]):
        if not (a1x[0] < pad[2] and a1x[1] > pad[0]):
            raise ValueError("A1 strip misses a gate contact")
    cv.pin("A1", a1x[0], n_a1["m1"][1], a1x[1], p_a1["m1"][3])
    us0 = _r(T.RAIL_W / 2 + M1E)
    us1 = _r(us0 + R["M1.a"])
    if gs["activ"][1] - us1 < 0 or n_yc[1] - us1 < b - 1e-9:
        raise ValueError("the strip under the NMOS runs into the Y column")
    (l0, l0r), (l3, l3r) = n_a1["conts"][0], n_a1r["conts"][0]
    cv.box("Metal1.drawing", l0, us0, l0r, gs["pad_cont"][1])
    cv.box("Metal1.drawing", l3, us0, l3r, gs["pad_cont"][1])
    cv.box("Metal1.drawing", l0, us0, l3r, us1)

    # --- B1: up from its NMOS pad right of Y', left over the Y-Y' strip, up to the PMOS pad
    b1x = _span(6)
    bh = (_r(yh[1] + b), _r(yh[1] + b + R["M1.a"]))
    if n_b1["m1"][0] - n_y2c[2] < b - 1e-9 or b1x[0] - y_pin_x[1] < b - 1e-9:
        raise ValueError("B1 too near Y")
    cv.box("Metal1.drawing", n_b1["m1"][0], n_b1["m1"][1], n_b1["m1"][2], bh[1])
    cv.box("Metal1.drawing", b1x[0], bh[0], n_b1["m1"][2], bh[1])
    if not (b1x[0] < p_b1["m1"][2] and b1x[1] > p_b1["m1"][0]):
        raise ValueError("B1 strip misses its PMOS gate contact")
    cv.pin("B1", b1x[0], bh[0], b1x[1], p_b1["m1"][3])

    # --- A2: down from the PMOS pad of finger 3 (track k = 7), under B1 and Y on a GatPoly
    # jumper, down to the NMOS pad of finger 1. The jumper's contacts lie M1.b + M1.c1 above the
    # B1 strip; its poly stays Gat.d from the ntap1 inner bar and inside the NWell.
    a2x = _span(7)
    if not (a2x[0] < p_a2["m1"][2] and a2x[1] > p_a2["m1"][0]) or a2x[0] - b1x[1] < b - 1e-9:
        raise ValueError("A2 strip misses its PMOS gate contact or runs into B1")
    jc0 = _r(max(bh[1] + b + f, T.NWELL_Y0 + d))          # jumper contacts, lower edge
    jc1 = _r(jc0 + a)
    if jc1 + d > T.NTAP_INNER[0] - R["Gat.d"] + 1e-9:
        raise ValueError("the A2 jumper does not fit between the B1 strip and the ntap1 bar")
    jl = n_a2["conts"][0]                                   # left contact over the NMOS A2 contact
    jr = (_r(T.track_x(7) - a / 2), _r(T.track_x(7) + a / 2))
    cv.box("GatPoly.drawing", _r(jl[0] - d), _r(jc0 - d), _r(jr[1] + d), _r(jc1 + d))
    for x0, x1 in (jl, jr):
        cv.box("Cont.drawing", x0, jc0, x1, jc1)
    lm = (_r(jl[0] - f), _r(jl[1] + f))                    # end caps along x, flush on top
    if y_pin_x[0] - lm[1] < b - 1e-9 or lm[0] - a1x[1] < b - 1e-9:
        raise ValueError("the A2 jumper's left contact runs into A1 or Y")
    cv.box("Metal1.drawing", lm[0], n_a2["m1"][1], lm[1], jc1)
    cv.pin("A2", a2x[0], _r(jc0 - f), a2x[1], p_a2["m1"][3])

    # --- m: both m columns up to a strip M1.e below the VDD rail, over the B1 fingers
    ms1 = _r(H - T.RAIL_W / 2 - M1E)
    ms0 = _r(ms1 - R["M1.a"])
    if ms0 - p_yc[3] < b - 1e-9:
        raise ValueError("the strip over the PMOS runs into the Y column")
    m1c, m3c = gp["sd_m1"][1], gp["sd_m1"][3]
    cv.box("Metal1.drawing", m1c[0], m1c[1], m1c[2], ms1)
    cv.box("Metal1.drawing", m3c[0], m3c[1], m3c[2], ms1)
    cv.box("Metal1.drawing", m1c[0], ms0, m3c[2], ms1)

    # --- sources to the rails
    for s in (gs["sd_m1"][0], gs["sd_m1"][4], gb["sd_m1"][1]):
        cv.box("Metal1.drawing", s[0], 0, s[2], s[3])
    for s in (gp["sd_m1"][0], gp["sd_m1"][4]):
        cv.box("Metal1.drawing", s[0], s[1], s[2], H)
    return cv
