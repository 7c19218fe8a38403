from .. import template
from ..geom import TOLERANCE, snap
from ..primitives import hv_mos
from ..rules import M1E_WIDTH, RULES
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
    if fingers < 2:
        raise ValueError("the output stage needs two or more fingers, so that a drain lies between them")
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


X16 = {"sites": 36, "nmos_width": "0.95u", "nmos_length": "0.45u", "pmos_width": "1.84u",
       "pmos_length": "0.4u", "first_nmos": 3, "first_pmos": 4, "output_nmos": 11,
       "output_pmos": 16}
WIDE_X0 = 0.36
WIDE_TRACK_A = 1
WIDE_BAR_TRACKS = (6, 7)
# drain columns to the X bar: every other one, counted from the last
WIDE_RISER_STEP = 2


def draw_x16(layout, cell):
    return draw_wide(layout, cell, **X16)


def draw_wide(layout, cell, sites, nmos_width, nmos_length, pmos_width, pmos_length, first_nmos,
              first_pmos, output_nmos, output_pmos):
    """first_*, output_*: fingers of each stage in each row; *_width: the finger width."""
    if min(first_nmos, first_pmos) < 1 or min(output_nmos, output_pmos) < 2:
        raise ValueError("each row needs a first stage and two or more output fingers")
    canvas = frame.draw(layout, cell, sites)
    land = template.VIA1_LAND
    space, wide_space, least = RULES["M1.b"], RULES["M1.e"], RULES["M1.a"]

    # Xb|A|S|A|Xb|A|S|B|X|B|S ..., sources on either side of the first output gate. the output
    # pads are contacted on every other gate and their Metal1 carries Xb along the row. the
    # drains meet on a strap inside the Activ (sources trimmed away from it) and leave through
    # every other drain column from the last; each of these risers cuts the Xb Metal1, and
    # the poly pad carries Xb past it
    params, risers = {}, {}
    for kind, first, output, finger, length, side in (
            ("sg13_hv_nmos", first_nmos, output_nmos, nmos_width, nmos_length, "top"),
            ("sg13_hv_pmos", first_pmos, output_pmos, pmos_width, pmos_length, "bottom")):
        gates = first + output
        drains = list(range(first + 1, gates + 1, 2))
        risers[kind] = sorted(drains[::-WIDE_RISER_STEP])
        last_contact = drains[-1] - 1
        groups, start = [], first
        for region in risers[kind]:
            if region < gates:
                groups.append((start, region - 1))
                start = region
        if start < gates:
            groups.append((start, gates - 1))
        pads = [f"0-{first - 1}:0"]
        for low, high in groups:
            contacted = [gate for gate in range(low, high + 1)
                         if (gate - first) % 2 == 0 and gate <= last_contact]
            pads.append(f"{low}-{high}:" + ("+".join(map(str, contacted)) or "-"))
        sources = ",".join(str(region) for region in range(first % 2, gates + 1, 2))
        total = snap(gates * float(finger[:-1]))
        params[kind] = hv_mos.parse(kind, f"{total}u", length, ng=str(gates), pads=" ".join(pads),
                                    trim=sources, gate_contact=side)
    nmos, pmos = frame.place_devices(layout, cell, sites, params["sg13_hv_nmos"],
                                     params["sg13_hv_pmos"], WIDE_X0, WIDE_X0)

    rows = {}
    for device, first, top, kind in ((nmos, first_nmos, True, "sg13_hv_nmos"),
                                     (pmos, first_pmos, False, "sg13_hv_pmos")):
        name = "NMOS" if top else "PMOS"
        columns = device["column_metal1"]
        gates = len(device["gates"])
        drains = list(range(first + 1, gates + 1, 2))
        a_pad = device["pads"][0]["metal1"]
        outputs = device["pads"][1:]
        strips = [pad["metal1"] for pad in outputs if pad["metal1"]]
        xb = list(range(1 - first % 2, first, 2))
        feeds = xb[-1:] if first % 2 else xb

        # poly across the riser gaps, Xb strap from the first Xb column
        poly_y0, poly_y1 = device["pad"]
        for left, right in zip(outputs, outputs[1:]):
            canvas.box("GatPoly.drawing", left["poly"][2], poly_y0, right["poly"][0], poly_y1)
        xb_strap = (columns[feeds[0]][0], strips[0][1], strips[0][2], strips[0][3])
        canvas.box("Metal1.drawing", *xb_strap)
        for region in feeds:
            column = columns[region]
            if top:
                canvas.box("Metal1.drawing", column[0], column[3], column[2], xb_strap[3])
            else:
                canvas.box("Metal1.drawing", column[0], xb_strap[1], column[2], column[1])

        # drain strap between the source columns and the Xb strap; an odd first stage joins its
        # Xb regions the same way, so that A can leave its contact to the left
        source = columns[first % 2]
        if top:
            strap_y0 = snap(source[3] + space)
            strap_y1 = min(snap(xb_strap[1] - space), snap(strap_y0 + M1E_WIDTH))
        else:
            strap_y1 = snap(source[1] - space)
            strap_y0 = max(snap(xb_strap[3] + space), snap(strap_y1 - M1E_WIDTH))
        if strap_y1 - strap_y0 < least - TOLERANCE:
            raise ValueError(f"{name}: no room for the drain strap")
        canvas.box("Metal1.drawing", columns[drains[0]][0], strap_y0, columns[drains[-1]][2],
                   strap_y1)
        if len(xb) > len(feeds):
            canvas.box("Metal1.drawing", columns[xb[0]][0], strap_y0, columns[xb[-1]][2], strap_y1)
        rows[top] = {"a_pad": a_pad, "strips": [xb_strap] + strips[1:],
                     "risers": [columns[region] for region in risers[kind]],
                     "feed": columns[feeds[0]]}

        # sources to the rails
        for region in range(first % 2, gates + 1, 2):
            column = columns[region]
            if top:
                canvas.box("Metal1.drawing", column[0], 0, column[2], column[3])
            else:
                canvas.box("Metal1.drawing", column[0], column[1], column[2], template.HEIGHT)

    lower, upper = rows[True], rows[False]

    # A down the left of the channel, landing on its track
    a_x0 = min(snap(template.track_x(WIDE_TRACK_A) - land), lower["a_pad"][0], upper["a_pad"][0])
    a_x1 = min(lower["a_pad"][2], upper["a_pad"][2])
    canvas.pin("A", a_x0, lower["a_pad"][3], a_x1, upper["a_pad"][1])
    canvas.box("Metal1.drawing", a_x0, lower["a_pad"][1], a_x1, lower["a_pad"][3])
    canvas.box("Metal1.drawing", a_x0, upper["a_pad"][1], a_x1, upper["a_pad"][3])

    # Xb riser across the channel, from the NMOS feed up to the PMOS Xb strap
    riser = (lower["feed"][0], lower["feed"][2])
    if riser[0] - a_x1 < space - TOLERANCE or \
            min(riser[0], upper["feed"][0]) - upper["a_pad"][2] < space - TOLERANCE:
        raise ValueError("the Xb riser runs into A")
    canvas.box("Metal1.drawing", riser[0], lower["strips"][0][1], riser[1],
               upper["strips"][0][3])

    # X bar across the channel, fed by the drain risers of both rows
    bar_y0 = snap(template.track_y(WIDE_BAR_TRACKS[0]) - land)
    bar_y1 = snap(template.track_y(WIDE_BAR_TRACKS[1]) + land)
    bar_x0 = snap(riser[1] + wide_space)
    bar_x1 = max(lower["risers"][-1][2], upper["risers"][-1][2])
    lower_top = max(box[3] for box in [lower["a_pad"]] + lower["strips"])
    upper_bottom = min(box[1] for box in [upper["a_pad"]] + upper["strips"])
    if bar_y0 - lower_top < wide_space - TOLERANCE or upper_bottom - bar_y1 < wide_space - TOLERANCE:
        raise ValueError("the X bar runs into a pad row")
    if min(lower["risers"][0][0], upper["risers"][0][0]) < bar_x0 - TOLERANCE:
        raise ValueError("a drain riser lies left of the X bar")
    canvas.pin("X", bar_x0, bar_y0, bar_x1, bar_y1)
    for drain in lower["risers"]:
        canvas.box("Metal1.drawing", drain[0], drain[3], drain[2], bar_y0)
    for drain in upper["risers"]:
        canvas.box("Metal1.drawing", drain[0], bar_y1, drain[2], drain[1])
    return canvas
