from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

X1 = {"sites": 9, "nmos_width": 0.9, "nmos_length": "0.45u", "pmos_width": 1.8,
      "pmos_length": "0.4u"}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length):
    """nmos_width: width of each NMOS; pmos_width: of each PMOS finger, two to a series device."""
    canvas = frame.draw(layout, cell, sites)
    height = template.HEIGHT
    land = template.VIA1_LAND
    # NMOS VSS|A|Y|B|VSS, PMOS VDD|A|n1|B|Y|B|n2|A|VDD
    # the inner B fingers share one pad, and the Y column leaves out its top contact to pass
    # below the strap that joins the A fingers.
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(2 * nmos_width)}u", nmos_length, ng="2",
                               pads="0 1", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(4 * pmos_width)}u", pmos_length, ng="4",
                               contacts="source", pads="0 1-2:2 3", short="2",
                               gate_contact="bottom")
    nmos_regions = hv_mos.region_widths(nmos_params)
    pmos_regions = hv_mos.region_widths(pmos_params)

    # both Y columns end a landing right of their track
    y_track = 4
    y_right = snap(template.track_x(y_track) + land)
    pmos_x0 = snap(y_right - (pmos_regions[0] + pmos_params["l"] + pmos_regions[1]
                              + pmos_params["l"] + RULES["Cnt.f"] + RULES["Cnt.a"]))
    nmos_x0 = snap(y_right - (nmos_regions[0] + nmos_params["l"] + RULES["Cnt.f"]
                              + RULES["Cnt.a"]))
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0,
                                     pmos_x0)

    nmos_a_pad, nmos_b_pad = nmos["pads"][0]["metal1"], nmos["pads"][1]["metal1"]
    pmos_a_left, pmos_b_pad, pmos_a_right = pmos["pads"][0], pmos["pads"][1], pmos["pads"][2]
    nmos_y, pmos_y = nmos["column_metal1"][1], pmos["column_metal1"][2]

    # Y column from drain to drain, its pin between the gate contacts
    if abs(nmos_y[2] - pmos_y[2]) > TOLERANCE:
        raise ValueError("the Y columns do not line up")
    canvas.box("Metal1.drawing", nmos_y[0], nmos_y[1], nmos_y[2], pmos_y[3])
    if nmos_y[0] - nmos_a_pad[2] < RULES["M1.b"] - TOLERANCE or \
            pmos_b_pad["metal1"][0] - y_right < RULES["M1.b"] - TOLERANCE:
        raise ValueError("Y column too near a gate contact")
    canvas.pin("Y", snap(template.track_x(y_track) - land), snap(nmos_a_pad[3] + RULES["M1.b"]),
               y_right, pmos_b_pad["metal1"][1])

    # A strip on its track, NMOS contact to the left PMOS A pad
    a_track = 2
    a_x0, a_x1 = snap(template.track_x(a_track) - land), snap(template.track_x(a_track) + land)
    if not (a_x0 < pmos_a_left["metal1"][2] and a_x1 > pmos_a_left["metal1"][0]):
        raise ValueError("A strip misses the PMOS A pad")
    canvas.box("Metal1.drawing", a_x0, nmos_a_pad[1], nmos_a_pad[2],
               snap(nmos_a_pad[1] + RULES["Cnt.a"]))
    canvas.pin("A", a_x0, nmos_a_pad[1], a_x1, pmos_a_left["metal1"][3])

    # A strap over the PMOS, M1.e below the wide VDD rail
    strap_y1 = snap(height - template.RAIL_W / 2 - RULES["M1.e"])
    strap_y0 = snap(strap_y1 - RULES["M1.a"])
    if strap_y0 - pmos_y[3] < RULES["M1.b"] - TOLERANCE:
        raise ValueError("the strip over the PMOS runs into the Y column")
    left_x0, left_x1 = pmos_a_left["contacts"][0]
    right_x0, right_x1 = pmos_a_right["contacts"][0]
    canvas.box("Metal1.drawing", left_x0, pmos["contact_row"][0], left_x1, strap_y1)
    canvas.box("Metal1.drawing", right_x0, pmos["contact_row"][0], right_x1, strap_y1)
    canvas.box("Metal1.drawing", left_x0, strap_y0, right_x1, strap_y1)

    # B, NMOS contact to the PMOS B pad
    b_track = 5
    b_x0 = min(nmos_b_pad[0], pmos_b_pad["metal1"][0])
    b_x1 = max(nmos_b_pad[2], pmos_b_pad["metal1"][2], snap(template.track_x(b_track) + land))
    if snap(template.track_x(b_track) - land) < b_x0 or \
            b_x0 - nmos_y[2] < RULES["M1.b"] - TOLERANCE:
        raise ValueError("B strip misses its Via1 landing or runs into Y")
    canvas.pin("B", b_x0, nmos_b_pad[1], b_x1, pmos_b_pad["metal1"][3])

    # sources to the rails
    for index in (0, 2):
        source = nmos["column_metal1"][index]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    for index in (0, 4):
        source = pmos["column_metal1"][index]
        canvas.box("Metal1.drawing", source[0], source[1], source[2], height)
    return canvas
