"""AND-OR-invert, Y = !((A1 & A2) | B1): an_aoi21_x1. Each stack lies unfolded on one Activ; in
the NMOS, Y crosses the B1 gate on Metal1 and rises right of the B1 gate contact."""
from .. import template as T
from ..geom import snap
from ..primitives import hv_mos
from ..rules import M1E_WIDTH, RULES as R
from . import frame

X1 = {"sites": 8, "wn": 1.0, "ln": "0.45u", "wp": 1.84, "lp": "0.4u"}
TRACKS = {"A1": 2, "A2": 4, "B1": 5, "Y": 6}
N_X0 = 0.69
P_X0 = 0.36


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    """wn, wp: width of every NMOS and PMOS finger, um."""
    canvas = frame.draw(layout, cell, sites)
    land = T.VIA1_LAND
    cont, space, end_cap, enclosure = R["Cnt.a"], R["M1.b"], R["M1.c1"], R["Cnt.d"]
    # NMOS VSS|A1|n|A2|Y|B1|VSS, PMOS m|A1|VDD|A2|m|B1|Y
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(3 * wn)}u", ln, ng="3", contacts="0,2,3",
                               pads="0:- 1:- 2:-", trim="2", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(3 * wp)}u", lp, ng="3", pads="0 1 2",
                               trim="1", gate_contact="bottom")
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, N_X0, P_X0)
    track = {net: T.track_x(index) for net, index in TRACKS.items()}
    landing = {net: (snap(x - land), snap(x + land)) for net, x in track.items()}

    # NMOS gate contacts, B1 over the Y region
    (a1_x0, _), (a2_x0, a2_x1), (_, b1_x1) = nmos["gates"]
    row_poly, row = nmos["pad"], nmos["pad_cont"]
    b1_poly_x0 = snap(a2_x1 + R["Gat.b"])
    contacts = {"A1": snap(a1_x0 + enclosure), "A2": snap(a2_x0 + enclosure),
                "B1": snap(b1_poly_x0 + enclosure)}
    canvas.box("GatPoly.drawing", b1_poly_x0, row_poly[0], b1_x1, row_poly[1])
    contact_m1 = snap(row[0] - end_cap)
    for x in contacts.values():
        canvas.box("Cont.drawing", x, row[0], snap(x + cont), row[1])
        canvas.box("Metal1.drawing", x, contact_m1, snap(x + cont), row[1])

    # Y: trimmed drain column across the B1 gate, riser right of the B1 contact
    y_column = nmos["sd_m1"][2]
    riser_x0 = snap(contacts["B1"] + cont + space)
    riser = (riser_x0, snap(riser_x0 + cont))
    vss = nmos["sd_m1"][3]
    if vss[0] - riser[1] < space - 1e-9 or riser[0] > landing["Y"][1] - cont + 1e-9:
        raise ValueError("the Y riser does not fit between the B1 contact and the VSS column")
    jog = (y_column[0], snap(y_column[3] - R["M1.a"]), riser[1], y_column[3])
    canvas.box("Metal1.drawing", *jog)

    # channel strips, NMOS contact row to PMOS gate contacts
    strip_y0 = row[1]
    top = {"A1": pmos["pads"][0]["m1"], "A2": pmos["pads"][1]["m1"], "B1": pmos["pads"][2]["m1"]}
    strips = {}
    for net in ("A1", "A2", "B1"):
        x0 = min(landing[net][0], contacts[net], top[net][0])
        x1 = max(landing[net][1], snap(contacts[net] + cont), top[net][2])
        strips[net] = (x0, strip_y0, x1, top[net][1])
    y_drain = pmos["sd_m1"][3]
    strips["Y"] = (min(landing["Y"][0], riser[0], y_drain[0]), strip_y0,
                   max(landing["Y"][1], riser[1], y_drain[2]), y_drain[1])
    canvas.box("Metal1.drawing", riser[0], jog[1], riser[1], strip_y0)
    order = ("A1", "A2", "B1", "Y")
    for left, right in zip(order, order[1:]):
        wide = max(strips[net][2] - strips[net][0] for net in (left, right)) > M1E_WIDTH
        least = R["M1.e"] if wide else space
        if strips[right][0] - strips[left][2] < least - 1e-9:
            raise ValueError(f"channel strips {left} and {right} closer than {least:g} um")
    pad_top = max(pad["m1"][3] for pad in pmos["pads"])
    for net in order:
        x0, y0, x1, y1 = strips[net]
        canvas.pin(net, x0, y0, x1, y1)
        if net != "Y":
            canvas.box("Metal1.drawing", x0, y1, x1, pad_top)

    # PMOS: m strap below the trimmed VDD column, VDD column to the rail
    m_left, m_right = pmos["sd_m1"][0], pmos["sd_m1"][2]
    strap_y0 = snap(pad_top + space)
    strap = (m_left[0], strap_y0, m_right[2], snap(strap_y0 + R["M1.a"]))
    if pmos["sd_m1"][1][1] - strap[3] < space - 1e-9:
        raise ValueError("the m strap runs into the VDD column")
    canvas.box("Metal1.drawing", *strap)
    source = pmos["sd_m1"][1]
    canvas.box("Metal1.drawing", source[0], source[1], source[2], T.HEIGHT)

    # NMOS sources to the rail
    for index in (0, 3):
        source = nmos["sd_m1"][index]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    return canvas
