from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import RULES
from . import frame

X4 = {"sites": 11, "nmos_width": "0.65u", "nmos_length": "0.45u", "pmos_width": "1.84u",
      "pmos_length": "0.4u", "fingers": 4}
NMOS_X0 = 0.41
PMOS_X0 = 0.41
TRACK_A = 1
BAR_TRACKS = (6, 7)


def draw_x4(layout, cell):
    return draw(layout, cell, **X4)


def draw(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length, fingers):
    """nmos_width, pmos_width: finger widths of both stages; fingers: output-stage fingers."""
    canvas = frame.draw(layout, cell, sites)
    land = template.VIA1_LAND
    contact, space, end_cap = RULES["Cnt.a"], RULES["M1.b"], RULES["M1.c1"]
    # Xb|A|S|B|X|B|S|B|X|B|S, S the rail and B the output gates
    gates = fingers + 1
    pads = f"0:- 1-{fingers}:1"
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(gates * float(nmos_width[:-1]))}u",
                               nmos_length, ng=str(gates), pads=pads, trim="0", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(gates * float(pmos_width[:-1]))}u",
                               pmos_length, ng=str(gates), pads=pads, trim="0",
                               gate_contact="bottom")
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, NMOS_X0,
                                     PMOS_X0)

    nets = {}
    for device, top in ((nmos, True), (pmos, False)):
        row_poly, row = device["pad"], device["contact_row"]
        column = device["column_metal1"][0]

        # A contact over the Xb region, on a widened poly pad
        a_contact = column[0]
        canvas.box("GatPoly.drawing", snap(a_contact - RULES["Cnt.d"]), row_poly[0],
                   device["gates"][0][1], row_poly[1])
        canvas.box("Cont.drawing", a_contact, row[0], snap(a_contact + contact), row[1])
        a_metal1 = (a_contact, snap(row[0] - end_cap), snap(a_contact + contact),
                    snap(row[1] + end_cap))
        canvas.box("Metal1.drawing", *a_metal1)

        # Xb jog over the A gate, riser, bar to the output gates' contact
        riser = (snap(a_metal1[2] + space), snap(a_metal1[2] + space + contact))
        rail_column = device["column_metal1"][1]
        if rail_column[0] - riser[1] < space - TOLERANCE:
            raise ValueError("the Xb riser runs into the rail column")
        output_pad = device["pads"][1]["metal1"]
        if top:
            jog = (column[0], snap(column[3] - RULES["M1.a"]), riser[1], column[3])
            bar_y0 = snap(rail_column[3] + space)
            bar = (riser[0], bar_y0, output_pad[2], snap(bar_y0 + RULES["M1.a"]))
        else:
            jog = (column[0], column[1], riser[1], snap(column[1] + RULES["M1.a"]))
            bar_y1 = snap(rail_column[1] - space)
            bar = (riser[0], snap(bar_y1 - RULES["M1.a"]), output_pad[2], bar_y1)
        if not (bar[1] < output_pad[3] and bar[3] > output_pad[1]):
            raise ValueError("the Xb bar misses the output gates' contact")
        canvas.box("Metal1.drawing", *jog)
        canvas.box("Metal1.drawing", *bar)
        nets.setdefault("A", []).append(a_metal1)
        nets.setdefault("Xb", []).append((riser[0], jog[1], riser[1], jog[3]))
        nets.setdefault("X", []).append([device["column_metal1"][region]
                                         for region in range(2, gates, 2)])

    # channel, with A on its track, Xb straight and X on a bar over the drain columns
    (nmos_a, pmos_a), (nmos_xb, pmos_xb) = nets["A"], nets["Xb"]
    a_x0 = min(snap(template.track_x(TRACK_A) - land), nmos_a[0], pmos_a[0])
    a_x1 = max(snap(template.track_x(TRACK_A) + land), nmos_a[2], pmos_a[2])
    canvas.box("Metal1.drawing", a_x0, nmos_a[1], a_x1, pmos_a[3])
    canvas.pin("A", a_x0, nmos["contact_row"][1], a_x1, pmos["contact_row"][0])
    canvas.box("Metal1.drawing", nmos_xb[0], nmos_xb[1], nmos_xb[2], pmos_xb[3])
    bar_y0 = snap(template.track_y(BAR_TRACKS[0]) - land)
    bar_y1 = snap(template.track_y(BAR_TRACKS[1]) + land)
    nmos_x, pmos_x = nets["X"]
    columns = nmos_x + pmos_x
    bar_x0, bar_x1 = min(column[0] for column in columns), max(column[2] for column in columns)
    if bar_x0 - nmos_xb[2] < RULES["M1.e"] - TOLERANCE:
        raise ValueError("the X bar runs into Xb")
    canvas.pin("X", bar_x0, bar_y0, bar_x1, bar_y1)
    for column in nmos_x:
        canvas.box("Metal1.drawing", column[0], column[1], column[2], bar_y0)
    for column in pmos_x:
        canvas.box("Metal1.drawing", column[0], bar_y1, column[2], column[3])

    # sources to the rails
    for region in range(1, gates + 1, 2):
        source = nmos["column_metal1"][region]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
        source = pmos["column_metal1"][region]
        canvas.box("Metal1.drawing", source[0], source[1], source[2], template.HEIGHT)
    return canvas
