"""Inverter, Y = !A: an_inv_x1. The NMOS gate contact lies above the NMOS and the PMOS gate
contact below the PMOS, joined on Metal1 across the inner ring bars."""
from .. import template as T
from ..geom import snap
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

# wn and wp put VP near VDD/2 (char/benches/inv_vp.sp)
X1 = {"sites": 4, "wn": "0.65u", "ln": "0.45u", "wp": "1.84u", "lp": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    canvas = frame.draw(layout, cell, sites)
    width = frame.width_of(sites)
    height = T.HEIGHT
    nmos_params = hv_mos.parse("sg13_hv_nmos", wn, ln, gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", wp, lp, gate_contact="bottom")

    # x: NMOS source side clear of the left ring bar, drain columns in line
    n_x0 = T.NMOS_ACTIV_X0
    n_gate_x0 = n_x0 + hv_mos.region_widths(nmos_params)[0]
    if n_gate_x0 < T.GATE_X0:
        n_x0 = snap(n_x0 + T.GATE_X0 - n_gate_x0)
    n_widths, p_widths = hv_mos.region_widths(nmos_params), hv_mos.region_widths(pmos_params)
    n_drain = snap(n_x0 + n_widths[0] + nmos_params["l"] + R["Cnt.f"])
    p_x0 = snap(n_drain - R["Cnt.f"] - pmos_params["l"] - p_widths[0])
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, n_x0, p_x0)

    # pins A and Y, each with a Via1 landing on a track
    land = T.VIA1_LAND
    a_x0 = min(nmos["pad_m1"][0], pmos["pad_m1"][0])
    a_x1 = max(nmos["pad_m1"][2], pmos["pad_m1"][2])
    y_x0 = min(nmos["sd"][1][0], pmos["sd"][1][0])
    y_x1 = max(nmos["sd"][1][1], pmos["sd"][1][1])
    a_track = round((a_x0 + a_x1) / 2 / T.SITE_W)
    a_x0 = min(a_x0, snap(T.track_x(a_track) - land))
    a_x1 = max(a_x1, snap(T.track_x(a_track) + land))
    y_track = int((y_x0 + 1e-6) // T.SITE_W) + 1
    y_x1 = max(y_x1, snap(T.track_x(y_track) + land))
    if y_x0 - a_x1 < R["M1.b"] - 1e-9 or y_x1 > width - T.SIDE_KEEP:
        raise ValueError("pins A and Y do not fit with their Via1 landings")
    canvas.pin("A", a_x0, nmos["pad_m1"][1], a_x1, pmos["pad_m1"][3])
    canvas.pin("Y", y_x0, nmos["activ"][1] + R["Cnt.c"] - R["M1.c1"], y_x1,
               pmos["activ"][3] - R["Cnt.c"] + R["M1.c1"])

    # sources to the rails
    n_m1_top = nmos["activ"][3] - R["Cnt.c"] + R["M1.c1"]
    p_m1_bottom = pmos["activ"][1] + R["Cnt.c"] - R["M1.c1"]
    source_x0, source_x1 = nmos["sd"][0]
    canvas.box("Metal1.drawing", source_x0, 0, source_x1, n_m1_top)
    source_x0, source_x1 = pmos["sd"][0]
    canvas.box("Metal1.drawing", source_x0, p_m1_bottom, source_x1, height)
    return canvas
