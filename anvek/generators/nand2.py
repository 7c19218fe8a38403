"""Two-input NAND, Y = !(A & B): an_nand2_x1. The NMOS pair in series and the PMOS pair in
parallel each share one Activ; Y crosses the B gate inside the NMOS Activ and rises between the
A and B gate contacts."""
from .. import template as T
from ..geom import snap
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

X1 = {"sites": 6, "wn": "1u", "ln": "0.45u", "wp": "1.84u", "lp": "0.4u"}
TRACKS = {"A": 2, "Y": 3, "B": 4}


def draw_x1(layout, cell):
    return draw(layout, cell, **X1)


def draw(layout, cell, sites, wn, ln, wp, lp):
    """wn, wp: width of every NMOS and PMOS finger."""
    canvas = frame.draw(layout, cell, sites)
    height = T.HEIGHT
    land = T.VIA1_LAND
    cont, space, end_cap = R["Cnt.a"], R["M1.b"], R["M1.c1"]
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{2 * float(wn[:-1]):g}u", ln, ng="2",
                               contacts="source", pads="0:- 1:-", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{2 * float(wp[:-1]):g}u", lp, ng="2", pads="0 1",
                               gate_contact="bottom")
    track = {net: T.track_x(index) for net, index in TRACKS.items()}

    # x: PMOS drain column and NMOS node on Y's track
    p_widths, n_widths = hv_mos.region_widths(pmos_params), hv_mos.region_widths(nmos_params)
    p_x0 = snap(track["Y"] - cont / 2 - (p_widths[0] + pmos_params["l"] + R["Cnt.f"]))
    n_x0 = snap(track["Y"] - (n_widths[0] + nmos_params["l"] + n_widths[1] / 2))
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, n_x0, p_x0)

    # NMOS gate contacts: A at the left edge of its gate, B right of the Y riser
    gate_a, gate_b = nmos["gates"]
    riser = (snap(track["Y"] - cont / 2), snap(track["Y"] + cont / 2))
    a_cont = snap(gate_a[0] + R["Cnt.d"])
    b_cont = snap(track["Y"] + land + space)
    if b_cont + cont > gate_b[1] - R["Cnt.d"] + 1e-9 or a_cont + cont > riser[0] - space + 1e-9:
        raise ValueError("NMOS gate contacts do not fit beside the Y riser")
    row = nmos["pad_cont"]
    for x in (a_cont, b_cont):
        canvas.box("Cont.drawing", x, row[0], snap(x + cont), row[1])
    contact_m1 = snap(row[0] - end_cap)

    # Y: jog over the B gate, riser over the node
    y_column = nmos["sd_m1"][2]
    jog_top = snap(contact_m1 - space)
    jog = (riser[0], snap(jog_top - R["M1.a"]), y_column[2], jog_top)
    if jog[1] < y_column[1]:
        raise ValueError("the Y jog misses the NMOS drain column")
    canvas.box("Metal1.drawing", *jog)
    p_drain = pmos["sd_m1"][1]
    pad_bottom = min(pad["m1"][1] for pad in pmos["pads"])
    wide_top = snap(pad_bottom - space)
    canvas.box("Metal1.drawing", riser[0], jog[1], riser[1], p_drain[3])
    canvas.pin("Y", snap(track["Y"] - land), jog[1], snap(track["Y"] + land), wide_top)

    # A and B: NMOS contact up to the PMOS pad
    for net, x, pad in (("A", a_cont, pmos["pads"][0]), ("B", b_cont, pmos["pads"][1])):
        canvas.box("Metal1.drawing", x, contact_m1, snap(x + cont), row[1])
        x0 = min(snap(track[net] - land), x, pad["m1"][0])
        x1 = max(snap(track[net] + land), snap(x + cont), pad["m1"][2])
        if net == "A":
            x1 = min(x1, snap(track["Y"] - land - space))
        else:
            x0 = max(x0, snap(track["Y"] + land + space))
        canvas.pin(net, x0, row[1], x1, pad["m1"][1])
        canvas.box("Metal1.drawing", x0, row[1], x1, pad["m1"][3])

    # sources to the rails
    source = nmos["sd_m1"][0]
    canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
    for index in (0, 2):
        source = pmos["sd_m1"][index]
        canvas.box("Metal1.drawing", source[0], source[1], source[2], height)
    return canvas
