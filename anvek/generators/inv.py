from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

# widths that put VP near VDD/2 (char/benches/inv_vp.sp); widths are per finger
X1 = {"sites": 4, "nmos_fingers": 1, "nmos_width": "0.65u", "nmos_length": "0.45u",
      "pmos_fingers": 1, "pmos_width": "1.84u", "pmos_length": "0.4u"}
X2 = {"sites": 6, "nmos_fingers": 2, "nmos_width": "0.65u", "nmos_length": "0.45u",
      "pmos_fingers": 2, "pmos_width": "1.84u", "pmos_length": "0.4u"}
# three NMOS fingers of 0.87, because four of 0.65 at L 0.45 need 4.34 um of the 4.32 in 9 sites
X4 = {"sites": 9, "nmos_fingers": 3, "nmos_width": "0.87u", "nmos_length": "0.45u",
      "pmos_fingers": 4, "pmos_width": "1.84u", "pmos_length": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw_x2(layout, cell):
    return draw(layout, cell, **X2)


def draw_x4(layout, cell):
    return draw(layout, cell, **X4)


def device_params(kind, fingers, width, length, gate_contact):
    # one poly pad over every finger, contacted on the first only, so that the drain columns
    # can cross the pad row on Metal1
    total = snap(fingers * float(width.removesuffix("u")))
    return hv_mos.parse(kind, f"{total}u", length, ng=str(fingers), pads=f"0-{fingers - 1}:0",
                        gate_contact=gate_contact)


def draw(layout, cell, sites, nmos_fingers, nmos_width, nmos_length, pmos_fingers, pmos_width,
         pmos_length):
    canvas = frame.draw(layout, cell, sites)
    width = frame.width_of(sites)
    height = template.HEIGHT
    nmos_params = device_params("sg13_hv_nmos", nmos_fingers, nmos_width, nmos_length, "top")
    pmos_params = device_params("sg13_hv_pmos", pmos_fingers, pmos_width, pmos_length, "bottom")

    # first drain columns in line, NMOS source clear of the left ring bar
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

    # further drains up or down to a bar on the Metal1 track mid-way between the pad rows
    nmos_drains = [nmos["column_metal1"][region] for region in range(3, nmos_fingers + 1, 2)]
    pmos_drains = [pmos["column_metal1"][region] for region in range(3, pmos_fingers + 1, 2)]
    if nmos_drains or pmos_drains:
        middle = (nmos["pad_metal1"][3] + pmos["pad_metal1"][1]) / 2
        bar_y = template.track_y(round(middle / template.TRACK_Y))
        bar = (y_x0, snap(bar_y - land), max(column[2] for column in nmos_drains + pmos_drains),
               snap(bar_y + land))
        if bar[1] - nmos["pad_metal1"][3] < RULES["M1.b"] - TOLERANCE or \
                pmos["pad_metal1"][1] - bar[3] < RULES["M1.b"] - TOLERANCE:
            raise ValueError("the Y bar runs into a gate contact")
        canvas.box("Metal1.drawing", *bar)
        for column in nmos_drains:
            canvas.box("Metal1.drawing", column[0], column[1], column[2], bar[3])
        for column in pmos_drains:
            canvas.box("Metal1.drawing", column[0], bar[1], column[2], column[3])

    # sources to the rails
    nmos_metal1_top = nmos["activ"][3] - RULES["Cnt.c"] + RULES["M1.c1"]
    pmos_metal1_bottom = pmos["activ"][1] + RULES["Cnt.c"] - RULES["M1.c1"]
    for region in range(0, nmos_fingers + 1, 2):
        source_x0, source_x1 = nmos["columns"][region]
        canvas.box("Metal1.drawing", source_x0, 0, source_x1, nmos_metal1_top)
    for region in range(0, pmos_fingers + 1, 2):
        source_x0, source_x1 = pmos["columns"][region]
        canvas.box("Metal1.drawing", source_x0, pmos_metal1_bottom, source_x1, height)
    return canvas
