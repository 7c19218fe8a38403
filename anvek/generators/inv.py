from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

# widths that put VP near VDD/2 (char/benches/inv_vp.sp)
X1 = {"sites": 4, "nmos_width": "0.65u", "nmos_length": "0.45u", "pmos_width": "1.84u",
      "pmos_length": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length):
    canvas = frame.draw(layout, cell, sites)
    width = frame.width_of(sites)
    height = template.HEIGHT
    nmos_params = hv_mos.parse("sg13_hv_nmos", nmos_width, nmos_length, gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", pmos_width, pmos_length, gate_contact="bottom")

    # drain columns in line, NMOS source clear of the left ring bar
    nmos_x0 = template.NMOS_ACTIV_X0
    nmos_gate_x0 = nmos_x0 + hv_mos.region_widths(nmos_params)[0]
    if nmos_gate_x0 < template.GATE_X0:
        nmos_x0 = snap(nmos_x0 + template.GATE_X0 - nmos_gate_x0)
    nmos_regions = hv_mos.region_widths(nmos_params)
    pmos_regions = hv_mos.region_widths(pmos_params)
    nmos_drain = snap(nmos_x0 + nmos_regions[0] + nmos_params["l"] + RULES["Cnt.f"])
    pmos_x0 = snap(nmos_drain - RULES["Cnt.f"] - pmos_params["l"] - pmos_regions[0])
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0,
                                     pmos_x0)

    # pins A and Y, each with a Via1 landing on a track
    land = template.VIA1_LAND
    a_x0 = min(nmos["pad_metal1"][0], pmos["pad_metal1"][0])
    a_x1 = max(nmos["pad_metal1"][2], pmos["pad_metal1"][2])
    y_x0 = min(nmos["columns"][1][0], pmos["columns"][1][0])
    y_x1 = max(nmos["columns"][1][1], pmos["columns"][1][1])
    a_track = round((a_x0 + a_x1) / 2 / template.SITE_W)
    a_x0 = min(a_x0, snap(template.track_x(a_track) - land))
    a_x1 = max(a_x1, snap(template.track_x(a_track) + land))
    y_track = int((y_x0 + TOLERANCE) // template.SITE_W) + 1
    y_x1 = max(y_x1, snap(template.track_x(y_track) + land))
    if y_x0 - a_x1 < RULES["M1.b"] - TOLERANCE or y_x1 > width - template.SIDE_KEEP:
        raise ValueError("pins A and Y do not fit with their Via1 landings")
    canvas.pin("A", a_x0, nmos["pad_metal1"][1], a_x1, pmos["pad_metal1"][3])
    canvas.pin("Y", y_x0, nmos["activ"][1] + RULES["Cnt.c"] - RULES["M1.c1"], y_x1,
               pmos["activ"][3] - RULES["Cnt.c"] + RULES["M1.c1"])

    # sources to the rails
    nmos_metal1_top = nmos["activ"][3] - RULES["Cnt.c"] + RULES["M1.c1"]
    pmos_metal1_bottom = pmos["activ"][1] + RULES["Cnt.c"] - RULES["M1.c1"]
    source_x0, source_x1 = nmos["columns"][0]
    canvas.box("Metal1.drawing", source_x0, 0, source_x1, nmos_metal1_top)
    source_x0, source_x1 = pmos["columns"][0]
    canvas.box("Metal1.drawing", source_x0, pmos_metal1_bottom, source_x1, height)
    return canvas
