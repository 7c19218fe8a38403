"""Buffer, X = A: an_buf_x4. An inverter and an output stage of four inverter fingers share one
NMOS and one PMOS Activ."""
from .. import template as T
from ..geom import snap
from ..primitives import hv_mos
from ..rules import RULES as R
from . import frame

X4 = {"sites": 11, "wn": "0.65u", "ln": "0.45u", "wp": "1.84u", "lp": "0.4u", "fingers": 4}
N_X0 = 0.41
P_X0 = 0.41
TRACK_A = 1
BAR_TRACKS = (6, 7)


def draw_x4(layout, cell):
    return draw(layout, cell, **X4)


def draw(layout, cell, sites, wn, ln, wp, lp, fingers):
    """wn, wp: finger widths of both stages; fingers: output-stage fingers."""
    canvas = frame.draw(layout, cell, sites)
    land = T.VIA1_LAND
    cont, space, end_cap = R["Cnt.a"], R["M1.b"], R["M1.c1"]
    # Xb|A|S|B|X|B|S|B|X|B|S, S the rail and B the output gates
    gates = fingers + 1
    pads = f"0:- 1-{fingers}:1"
    nmos_params = hv_mos.parse("sg13_hv_nmos", f"{snap(gates * float(wn[:-1]))}u", ln,
                               ng=str(gates), pads=pads, trim="0", gate_contact="top")
    pmos_params = hv_mos.parse("sg13_hv_pmos", f"{snap(gates * float(wp[:-1]))}u", lp,
                               ng=str(gates), pads=pads, trim="0", gate_contact="bottom")
    nmos, pmos = frame.place_devices(layout, cell, sites, nmos_params, pmos_params, N_X0, P_X0)

    nets = {}
    for device, top in ((nmos, True), (pmos, False)):
        row_poly, row = device["pad"], device["pad_cont"]
        column = device["sd_m1"][0]
        # A contact over the Xb region, on a widened poly pad
        contact = column[0]
        canvas.box("GatPoly.drawing", snap(contact - R["Cnt.d"]), row_poly[0],
                   device["gates"][0][1], row_poly[1])
        canvas.box("Cont.drawing", contact, row[0], snap(contact + cont), row[1])
        a_m1 = (contact, snap(row[0] - end_cap), snap(contact + cont), snap(row[1] + end_cap))
        canvas.box("Metal1.drawing", *a_m1)
        # Xb: jog over the A gate, riser, bar to the output gates' contact
        riser = (snap(a_m1[2] + space), snap(a_m1[2] + space + cont))
        rail_column = device["sd_m1"][1]
        if rail_column[0] - riser[1] < space - 1e-9:
            raise ValueError("the Xb riser runs into the rail column")
        output_pad = device["pads"][1]["m1"]
        if top:
            jog = (column[0], snap(column[3] - R["M1.a"]), riser[1], column[3])
            bar_y0 = snap(rail_column[3] + space)
            bar = (riser[0], bar_y0, output_pad[2], snap(bar_y0 + R["M1.a"]))
        else:
            jog = (column[0], column[1], riser[1], snap(column[1] + R["M1.a"]))
            bar_y1 = snap(rail_column[1] - space)
            bar = (riser[0], snap(bar_y1 - R["M1.a"]), output_pad[2], bar_y1)
        if not (bar[1] < output_pad[3] and bar[3] > output_pad[1]):
            raise ValueError("the Xb bar misses the output gates' contact")
        canvas.box("Metal1.drawing", *jog)
        canvas.box("Metal1.drawing", *bar)
        nets.setdefault("A", []).append(a_m1)
        nets.setdefault("Xb", []).append((riser[0], jog[1], riser[1], jog[3]))
        nets.setdefault("X", []).append([device["sd_m1"][region] for region in range(2, gates, 2)])

    # channel: A on its track, Xb straight, X on a bar over the drain columns
    (n_a, p_a), (n_xb, p_xb) = nets["A"], nets["Xb"]
    a_x0 = min(snap(T.track_x(TRACK_A) - land), n_a[0], p_a[0])
    a_x1 = max(snap(T.track_x(TRACK_A) + land), n_a[2], p_a[2])
    canvas.box("Metal1.drawing", a_x0, n_a[1], a_x1, p_a[3])
    canvas.pin("A", a_x0, nmos["pad_cont"][1], a_x1, pmos["pad_cont"][0])
    canvas.box("Metal1.drawing", n_xb[0], n_xb[1], n_xb[2], p_xb[3])
    bar_y0 = snap(T.track_y(BAR_TRACKS[0]) - land)
    bar_y1 = snap(T.track_y(BAR_TRACKS[1]) + land)
    n_x, p_x = nets["X"]
    columns = n_x + p_x
    bar_x0, bar_x1 = min(column[0] for column in columns), max(column[2] for column in columns)
    if bar_x0 - n_xb[2] < R["M1.e"] - 1e-9:
        raise ValueError("the X bar runs into Xb")
    canvas.pin("X", bar_x0, bar_y0, bar_x1, bar_y1)
    for column in n_x:
        canvas.box("Metal1.drawing", column[0], column[1], column[2], bar_y0)
    for column in p_x:
        canvas.box("Metal1.drawing", column[0], bar_y1, column[2], column[3])

    # sources to the rails
    for region in range(1, gates + 1, 2):
        source = nmos["sd_m1"][region]
        canvas.box("Metal1.drawing", source[0], 0, source[2], source[3])
        source = pmos["sd_m1"][region]
        canvas.box("Metal1.drawing", source[0], source[1], source[2], T.HEIGHT)
    return canvas
