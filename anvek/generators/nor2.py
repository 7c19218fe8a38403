from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

X1 = {"sites": 6, "nmos_width": "0.65u", "nmos_length": "0.45u", "pmos_width": "1.84u",
      "pmos_length": "0.4u"}
TRACKS = {"A": 2, "Y": 3, "B": 4}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length):
    """nmos_width, pmos_width: width of every NMOS and PMOS finger."""
    canvas = frame.draw(layout, cell, sites)
    height = template.HEIGHT
    land = template.VIA1_LAND
    contact, space, end_cap = RULES["Cnt.a"], RULES["M1.b"], RULES["M1.c1"]
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{2 * float(nmos_width[:-1]):g}u", nmos_length,
                               ng="2", pads="0 1", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{2 * float(pmos_width[:-1]):g}u", pmos_length,
                               ng="2", contacts="source", pads="0:- 1:-", gate_contact="bottom")
    track = {net: template.track_x(index) for net, index in TRACKS.items()}

    # NMOS drain column and PMOS node on the Y track
    nmos_regions = hv_mos.region_widths(nmos_params)
    pmos_regions = hv_mos.region_widths(pmos_params)
    nmos_x0 = snap(track["Y"] - contact / 2
                   - (nmos_regions[0] + nmos_params["l"] + RULES["Cnt.f"]))
    pmos_x0 = snap(track["Y"] - (pmos_regions[0] + pmos_params["l"] + pmos_regions[1] / 2))
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0,
                                     pmos_x0)

    # PMOS gate contacts, A at the left edge of its gate and B right of the Y riser
    riser, a_contact, b_contact = frame.series_gate_contacts(canvas, pmos, track["Y"], "PMOS")
    row = pmos["contact_row"]
    contact_metal1 = snap(row[1] + end_cap)

    # Y jog under the B gate contact, riser over the node
    y_column = pmos["column_metal1"][2]
    jog_bottom = snap(contact_metal1 + space)
    jog = (riser[0], jog_bottom, y_column[2], snap(jog_bottom + RULES["M1.a"]))
    if jog[3] > y_column[3] + TOLERANCE:
        raise ValueError("the Y jog misses the PMOS drain column")
    canvas.box("Metal1.drawing", *jog)
    nmos_drain = nmos["column_metal1"][1]
    pad_top = max(pad["metal1"][3] for pad in nmos["pads"])
    wide_bottom = snap(pad_top + space)
    canvas.box("Metal1.drawing", riser[0], nmos_drain[1], riser[1], jog[3])
    canvas.pin("Y", snap(track["Y"] - land), wide_bottom, snap(track["Y"] + land), jog[3])

    # A and B, NMOS pad up to the PMOS contact
    for net, x, pad in (("A", a_contact, nmos["pads"][0]), ("B", b_contact, nmos["pads"][1])):
        canvas.box("Metal1.drawing", x, row[0], snap(x + contact), contact_metal1)
        x0, x1 = frame.input_strip(track[net], x, pad["metal1"], track["Y"], net == "A")
        canvas.pin(net, x0, pad["metal1"][3], x1, row[0])
        canvas.box("Metal1.drawing", x0, pad["metal1"][1], x1, row[0])

    # sources to the rails
    for index in (0, 2):
        source = nmos["column_metal1"][index]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    source = pmos["column_metal1"][0]
    canvas.box("Metal1.drawing", source[0], source[1], source[2], height)
    return canvas
