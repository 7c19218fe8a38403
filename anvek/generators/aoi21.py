from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import M1E_WIDTH, RULES
from . import frame

X1 = {"sites": 8, "nmos_width": 1.0, "b1_nmos_width": 0.65, "nmos_length": "0.45u",
      "pmos_width": 1.84, "pmos_length": "0.4u"}
TRACKS = {"A1": 2, "A2": 4, "B1": 5, "Y": 6}
NMOS_X0 = 0.69
PMOS_X0 = 0.36


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, nmos_width, b1_nmos_width, nmos_length, pmos_width, pmos_length):
    """nmos_width: width of the A1 and A2 NMOS; pmos_width: of every PMOS, in um."""
    canvas = frame.draw(layout, cell, sites)
    land = template.VIA1_LAND
    contact, space, end_cap = RULES["Cnt.a"], RULES["M1.b"], RULES["M1.c1"]
    enclosure = RULES["Cnt.d"]
    # NMOS VSS|A1|n|A2|Y|B1|VSS, PMOS m|A1|VDD|A2|m|B1|Y
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(2 * nmos_width + b1_nmos_width)}u",
                               nmos_length, ng="3", contacts="0,2,3", pads="0:- 1:- 2:-", trim="2",
                               gate_contact="top",
                               widths=f"{nmos_width}u {nmos_width}u {b1_nmos_width}u")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(3 * pmos_width)}u", pmos_length, ng="3",
                               pads="0 1 2", trim="1", gate_contact="bottom")
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, NMOS_X0,
                                     PMOS_X0)
    track = {net: template.track_x(index) for net, index in TRACKS.items()}
    landing = {net: (snap(x - land), snap(x + land)) for net, x in track.items()}

    # NMOS gate contacts, B1 over the Y region
    (a1_x0, _), (a2_x0, a2_x1), (_, b1_x1) = nmos["gates"]
    row_poly, row = nmos["pad"], nmos["contact_row"]
    b1_poly_x0 = snap(a2_x1 + RULES["Gat.b"])
    gate_contacts = {"A1": snap(a1_x0 + enclosure), "A2": snap(a2_x0 + enclosure),
                     "B1": snap(b1_poly_x0 + enclosure)}
    canvas.box("GatPoly.drawing", b1_poly_x0, row_poly[0], b1_x1, row_poly[1])
    contact_metal1 = snap(row[0] - end_cap)
    for x in gate_contacts.values():
        canvas.box("Cont.drawing", x, row[0], snap(x + contact), row[1])
        canvas.box("Metal1.drawing", x, contact_metal1, snap(x + contact), row[1])

    # Y column across the B1 gate, riser right of the B1 contact
    y_column = nmos["column_metal1"][2]
    riser_x0 = snap(gate_contacts["B1"] + contact + space)
    riser = (riser_x0, snap(riser_x0 + contact))
    vss = nmos["column_metal1"][3]
    if vss[0] - riser[1] < space - TOLERANCE or riser[0] > landing["Y"][1] - contact + TOLERANCE:
        raise ValueError("the Y riser does not fit between the B1 contact and the VSS column")
    jog = (y_column[0], snap(y_column[3] - RULES["M1.a"]), riser[1], y_column[3])
    canvas.box("Metal1.drawing", *jog)

    # channel strips, NMOS contact row to PMOS gate contacts
    strip_y0 = row[1]
    top = {"A1": pmos["pads"][0]["metal1"], "A2": pmos["pads"][1]["metal1"],
           "B1": pmos["pads"][2]["metal1"]}
    strips = {}
    for net in ("A1", "A2", "B1"):
        x0 = min(landing[net][0], gate_contacts[net], top[net][0])
        x1 = max(landing[net][1], snap(gate_contacts[net] + contact), top[net][2])
        strips[net] = (x0, strip_y0, x1, top[net][1])
    y_drain = pmos["column_metal1"][3]
    strips["Y"] = (min(landing["Y"][0], riser[0], y_drain[0]), strip_y0,
                   max(landing["Y"][1], riser[1], y_drain[2]), y_drain[1])
    canvas.box("Metal1.drawing", riser[0], jog[1], riser[1], strip_y0)
    order = ("A1", "A2", "B1", "Y")
    for left, right in zip(order, order[1:]):
        wide = max(strips[net][2] - strips[net][0] for net in (left, right)) > M1E_WIDTH
        least = RULES["M1.e"] if wide else space
        if strips[right][0] - strips[left][2] < least - TOLERANCE:
            raise ValueError(f"channel strips {left} and {right} closer than {least:g} um")
    pad_top = max(pad["metal1"][3] for pad in pmos["pads"])
    for net in order:
        x0, y0, x1, y1 = strips[net]
        canvas.pin(net, x0, y0, x1, y1)
        if net != "Y":
            canvas.box("Metal1.drawing", x0, y1, x1, pad_top)

    # PMOS m strap below the trimmed VDD column
    m_left, m_right = pmos["column_metal1"][0], pmos["column_metal1"][2]
    strap_y0 = snap(pad_top + space)
    strap = (m_left[0], strap_y0, m_right[2], snap(strap_y0 + RULES["M1.a"]))
    if pmos["column_metal1"][1][1] - strap[3] < space - TOLERANCE:
        raise ValueError("the m strap runs into the VDD column")
    canvas.box("Metal1.drawing", *strap)

    # sources to the rails
    source = pmos["column_metal1"][1]
    canvas.box("Metal1.drawing", source[0], source[1], source[2], template.HEIGHT)
    for index in (0, 3):
        source = nmos["column_metal1"][index]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    return canvas
