from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

SIZES = {"sites": 4, "nmos_width": "0.65u", "nmos_length": "0.45u", "pmos_width": "1.84u",
         "pmos_length": "0.4u"}
TRACKS = {"LO": 1, "HI": 3}


def draw_tie(layout, cell):
    return draw(layout, cell, **SIZES)


def draw(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length):
    """PMOS from VDD to HI gated by LO, NMOS from VSS to LO gated by HI.

    The NMOS is drawn with its drain (LO) on the left and the PMOS with its drain (HI) on the
    right, so LO rises on the left to the PMOS gate and HI falls on the right to the NMOS gate
    without crossing.
    """
    canvas = frame.draw(layout, cell, sites)
    width = frame.width_of(sites)
    height = template.HEIGHT
    land = template.VIA1_LAND
    space, end_cap = RULES["M1.b"], RULES["M1.c1"]
    nmos_params = hv_mos.parse("sg13_hv_nmos", nmos_width, nmos_length, gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", pmos_width, pmos_length, gate_contact="bottom")

    # gates in line, right contact columns in line
    nmos_regions = hv_mos.region_widths(nmos_params)
    pmos_regions = hv_mos.region_widths(pmos_params)
    nmos_x0 = max(template.NMOS_ACTIV_X0, snap(template.GATE_X0 - nmos_regions[0]))
    right_column = snap(nmos_x0 + nmos_regions[0] + nmos_params["l"] + RULES["Cnt.f"])
    pmos_x0 = snap(right_column - RULES["Cnt.f"] - pmos_params["l"] - pmos_regions[0])
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0,
                                     pmos_x0)
    nmos_pad, pmos_pad = nmos["pad_metal1"], pmos["pad_metal1"]
    lo_column, vss_column = nmos["column_metal1"]
    vdd_column, hi_column = pmos["column_metal1"]

    # LO up the left to the PMOS gate, under the VDD column
    lo_track = template.track_x(TRACKS["LO"])
    lo_x0 = min(lo_column[0], snap(lo_track - land))
    lo_x1 = max(lo_column[2], snap(lo_track + land))
    lo_top = snap(vdd_column[1] - space)
    if lo_top - RULES["M1.a"] < pmos_pad[1] - TOLERANCE or lo_x1 + space > nmos_pad[0] + TOLERANCE:
        raise ValueError("LO does not fit between the NMOS gate pad and the VDD column")
    canvas.pin("LO", lo_x0, lo_column[1], lo_x1, lo_top)
    canvas.box("Metal1.drawing", lo_x1, pmos_pad[1], pmos_pad[2], lo_top)

    # HI down the right to the NMOS gate, over the VSS column
    hi_track = template.track_x(TRACKS["HI"])
    hi_x0 = min(hi_column[0], snap(hi_track - land))
    hi_x1 = max(hi_column[2], snap(hi_track + land))
    hi_bottom = snap(vss_column[3] + space)
    if hi_bottom + RULES["M1.a"] > nmos_pad[3] + TOLERANCE or \
            pmos_pad[2] + space > hi_x0 + TOLERANCE or hi_x1 > width - template.SIDE_KEEP + TOLERANCE:
        raise ValueError("HI does not fit between the PMOS gate pad and the VSS column")
    canvas.pin("HI", hi_x0, hi_bottom, hi_x1, hi_column[3])
    canvas.box("Metal1.drawing", nmos_pad[2], hi_bottom, hi_x0, nmos_pad[3])

    # sources to the rails
    canvas.box("Metal1.drawing", vss_column[0], 0, vss_column[2], vss_column[3])
    canvas.box("Metal1.drawing", vdd_column[0], vdd_column[1], vdd_column[2], height)
    return canvas
