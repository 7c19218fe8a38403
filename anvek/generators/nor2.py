"""Two-input NOR, Y = !(A | B). an_nor2_x1, nine sites wide (template study, design review R5).

NMOS: A and B in parallel, W 0.9 / L 0.45 each, as one Activ VSS|A|Y|B|VSS with a gate contact
above each finger. PMOS: A and B in series; the stack doubles W (each series device 3.6, as two
fingers of 1.8 / L 0.40), folded VDD|A|n1|B|Y|B|n2|A|VDD: the two internal nodes are uncontacted
shared diffusion, so the fold is two A-B stacks in parallel sharing Y. Gate contacts lie below
the PMOS: one pad joins the inner B fingers, with its contact right of the Y column, which
crosses the pad's poly going down; the outer A fingers have a pad each, joined over the top of
the PMOS by Metal1 (one leg over each A finger and a strip M1.e below the VDD rail), so that Y
and B reach the channel between the rings without crossing A. The Y column leaves out its top
contact for that strip. A, Y and B run straight down the channel on Metal1 across the two inner
ring bars; each pin holds a Via1 landing (0.21) centred on a Metal2 track x = 0.48 k.
"""
from .. import template as T
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

_r = T.snap

X1 = {"sites": 9, "wn": 0.9, "ln": "0.45u", "wp": 1.8, "lp": "0.4u"}
LAND = 0.105          # half the Via1 landing on Metal1: 0.19 + 2 x 0.01 (technology LEF)
M1E = R["M1.e"]       # the strip over the PMOS runs more than 1 um beside the wide VDD rail


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    """wn: width of each NMOS (one finger); wp: width of each PMOS finger (two per series device)."""
    cv = frame.draw(layout, cell, sites)
    W = frame.width_of(sites)
    H = T.HEIGHT
    n = hv_mos.parse("sg13_hv_nmos", f"{_r(2 * wn)}u", ln, ng="2", pads="0 1", gate_contact="top")
    p = hv_mos.parse("sg13_hv_pmos", f"{_r(4 * wp)}u", lp, ng="4", contacts="source",
                     pads="0 1-2:2 3", short="2", gate_contact="bottom")
    frame.check_fingers(n, p)
    nw, pw = hv_mos.region_widths(n), hv_mos.region_widths(p)

    # x: the Y columns of both devices share their right edge, which is LAND right of the Metal2
    # track k = 4; the Y pin reaches LAND left of the track above the NMOS gate contacts
    ky = 4
    y_right = _r(T.track_x(ky) + LAND)
    px0 = _r(y_right - (pw[0] + p["l"] + pw[1] + p["l"] + R["Cnt.f"] + R["Cnt.a"]))
    nx0 = _r(y_right - (nw[0] + n["l"] + R["Cnt.f"] + R["Cnt.a"]))
    for x0, wds, least in ((px0, pw, T.PMOS_ACTIV_X0), (nx0, nw, T.NMOS_ACTIV_X0)):
        if x0 < least or x0 + wds[0] < T.GATE_X0:
            raise ValueError("device too near the left ring bar")

    gn = hv_mos.draw(layout, cell, n, nx0, _r(T.NMOS_WIN[1] - n["wf"]), implants=False)
    gp = hv_mos.draw(layout, cell, p, px0, T.PMOS_WIN[0], implants=False)
    for g in (gn, gp):
        if g["activ"][2] > W - T.NMOS_ACTIV_X0 + 1e-9:
            raise ValueError("device runs into the right ring bar; widen the cell")

    na, nb = gn["pads"][0]["m1"], gn["pads"][1]["m1"]
    pa0, pb, pa3 = gp["pads"][0], gp["pads"][1], gp["pads"][2]
    n_y, p_y = gn["sd_m1"][1], gp["sd_m1"][2]

    # Y: one straight column from the NMOS drain to the PMOS drain; the pin widens it to the
    # left above the NMOS gate contacts and below the PMOS gate contacts
    if abs(n_y[2] - p_y[2]) > 1e-9:
        raise ValueError("the Y columns do not line up")
    cv.box("Metal1.drawing", n_y[0], n_y[1], n_y[2], p_y[3])
    if n_y[0] - na[2] < R["M1.b"] - 1e-9 or pb["m1"][0] - y_right < R["M1.b"] - 1e-9:
        raise ValueError("Y column too near a gate contact")
    cv.pin("Y", _r(T.track_x(ky) - LAND), _r(na[3] + R["M1.b"]), y_right, pb["m1"][1])

    # A: the NMOS A contact runs left to a straight strip on track k = 2 up to the PMOS A pad of
    # finger 0; fingers 0 and 3 are joined over the PMOS
    ka = 2
    a0, a1 = _r(T.track_x(ka) - LAND), _r(T.track_x(ka) + LAND)
    if not (a0 < pa0["m1"][2] and a1 > pa0["m1"][0]):
        raise ValueError("A strip misses the PMOS A pad")
    cv.box("Metal1.drawing", a0, na[1], na[2], _r(na[1] + R["Cnt.a"]))
    cv.pin("A", a0, na[1], a1, pa0["m1"][3])
    strip1 = _r(H - T.RAIL_W / 2 - M1E)
    strip0 = _r(strip1 - R["M1.a"])
    if strip0 - p_y[3] < R["M1.b"] - 1e-9:
        raise ValueError("the strip over the PMOS runs into the Y column")
    (l0x0, l0x1), (l3x0, l3x1) = pa0["conts"][0], pa3["conts"][0]
    cv.box("Metal1.drawing", l0x0, gp["pad_cont"][0], l0x1, strip1)
    cv.box("Metal1.drawing", l3x0, gp["pad_cont"][0], l3x1, strip1)
    cv.box("Metal1.drawing", l0x0, strip0, l3x1, strip1)

    # B: straight from the NMOS B contact to the PMOS B pad, its pin on track k = 5
    kb = 5
    b0, b1 = min(nb[0], pb["m1"][0]), max(nb[2], pb["m1"][2], _r(T.track_x(kb) + LAND))
    if _r(T.track_x(kb) - LAND) < b0 or b0 - n_y[2] < R["M1.b"] - 1e-9:
        raise ValueError("B strip misses its Via1 landing or runs into Y")
    cv.pin("B", b0, nb[1], b1, pb["m1"][3])

    # sources to the rails
    for i in (0, 2):
        s = gn["sd_m1"][i]
        cv.box("Metal1.drawing", s[0], 0, s[2], s[3])
    for i in (0, 4):
        s = gp["sd_m1"][i]
        cv.box("Metal1.drawing", s[0], s[1], s[2], H)
    return cv
