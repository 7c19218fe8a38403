"""Two-input NOR, Y = !(A | B): an_nor2_x1. The NMOS pair lies in parallel on one Activ; the
PMOS series stack is folded on one Activ into two A-B stacks that share Y."""
from .. import template as T
from ..geom import snap
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

X1 = {"sites": 9, "wn": 0.9, "ln": "0.45u", "wp": 1.8, "lp": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    """wn: width of each NMOS; wp: width of each PMOS finger, two to a series device."""
    canvas = frame.draw(layout, cell, sites)
    height = T.HEIGHT
    land = T.VIA1_LAND
    # NMOS VSS|A|Y|B|VSS; PMOS VDD|A|n1|B|Y|B|n2|A|VDD, the inner B fingers on one pad and the
    # Y column without its top contact, below the strap that joins the A fingers
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(2 * wn)}u", ln, ng="2", pads="0 1",
                               gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(4 * wp)}u", lp, ng="4", contacts="source",
                               pads="0 1-2:2 3", short="2", gate_contact="bottom")
    n_widths, p_widths = hv_mos.region_widths(nmos_params), hv_mos.region_widths(pmos_params)

    # x: both Y columns end a landing right of their track
    y_track = 4
    y_right = snap(T.track_x(y_track) + land)
    p_x0 = snap(y_right - (p_widths[0] + pmos_params["l"] + p_widths[1] + pmos_params["l"]
                           + R["Cnt.f"] + R["Cnt.a"]))
    n_x0 = snap(y_right - (n_widths[0] + nmos_params["l"] + R["Cnt.f"] + R["Cnt.a"]))
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, n_x0, p_x0)

    n_a_pad, n_b_pad = nmos["pads"][0]["m1"], nmos["pads"][1]["m1"]
    p_a_left, p_b_pad, p_a_right = pmos["pads"][0], pmos["pads"][1], pmos["pads"][2]
    n_y, p_y = nmos["sd_m1"][1], pmos["sd_m1"][2]

    # Y: one column from drain to drain, its pin between the gate contacts
    if abs(n_y[2] - p_y[2]) > 1e-9:
        raise ValueError("the Y columns do not line up")
    canvas.box("Metal1.drawing", n_y[0], n_y[1], n_y[2], p_y[3])
    if n_y[0] - n_a_pad[2] < R["M1.b"] - 1e-9 or p_b_pad["m1"][0] - y_right < R["M1.b"] - 1e-9:
        raise ValueError("Y column too near a gate contact")
    canvas.pin("Y", snap(T.track_x(y_track) - land), snap(n_a_pad[3] + R["M1.b"]), y_right,
               p_b_pad["m1"][1])

    # A: NMOS contact to a strip on its track, up to the left PMOS A pad
    a_track = 2
    a_x0, a_x1 = snap(T.track_x(a_track) - land), snap(T.track_x(a_track) + land)
    if not (a_x0 < p_a_left["m1"][2] and a_x1 > p_a_left["m1"][0]):
        raise ValueError("A strip misses the PMOS A pad")
    canvas.box("Metal1.drawing", a_x0, n_a_pad[1], n_a_pad[2], snap(n_a_pad[1] + R["Cnt.a"]))
    canvas.pin("A", a_x0, n_a_pad[1], a_x1, p_a_left["m1"][3])
    # A strap over the PMOS, M1.e below the wide VDD rail
    strap_y1 = snap(height - T.RAIL_W / 2 - R["M1.e"])
    strap_y0 = snap(strap_y1 - R["M1.a"])
    if strap_y0 - p_y[3] < R["M1.b"] - 1e-9:
        raise ValueError("the strip over the PMOS runs into the Y column")
    (left_x0, left_x1), (right_x0, right_x1) = p_a_left["conts"][0], p_a_right["conts"][0]
    canvas.box("Metal1.drawing", left_x0, pmos["pad_cont"][0], left_x1, strap_y1)
    canvas.box("Metal1.drawing", right_x0, pmos["pad_cont"][0], right_x1, strap_y1)
    canvas.box("Metal1.drawing", left_x0, strap_y0, right_x1, strap_y1)

    # B: NMOS contact to the PMOS B pad
    b_track = 5
    b_x0 = min(n_b_pad[0], p_b_pad["m1"][0])
    b_x1 = max(n_b_pad[2], p_b_pad["m1"][2], snap(T.track_x(b_track) + land))
    if snap(T.track_x(b_track) - land) < b_x0 or b_x0 - n_y[2] < R["M1.b"] - 1e-9:
        raise ValueError("B strip misses its Via1 landing or runs into Y")
    canvas.pin("B", b_x0, n_b_pad[1], b_x1, p_b_pad["m1"][3])

    # sources to the rails
    for index in (0, 2):
        source = nmos["sd_m1"][index]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    for index in (0, 4):
        source = pmos["sd_m1"][index]
        canvas.box("Metal1.drawing", source[0], source[1], source[2], height)
    return canvas
