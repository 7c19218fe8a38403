"""Fingered thick-oxide MOS devices, sg13_hv_nmos and sg13_hv_pmos.

Straight vertical GatPoly fingers over one Activ; the channel width of each finger runs along y.
Diffusion regions alternate source, drain, source, ... from the left. Each gate reaches past
the Activ on one side to a poly contact row (Cont at Cnt.e from the Activ) and has a Gat.c end
cap on the other. ThickGateOx encloses the device by TGO.c; the PMOS adds pSD (pSD.c, pSD.i1)
and NWell (NW.c1).

Folded series stacks put fingers of different gates on one Activ. For them, `pads` splits the
gate-contact row into poly pads of consecutive fingers ("0 1-2:2 3": finger 0 alone, fingers 1
and 2 on one pad with a contact on finger 2 only, finger 3 alone; by default one pad joins every
finger, with a contact on each), and `short` names diffusion regions whose contact column leaves
out the contact farthest from the gate-contact row, so that Metal1 can cross the device's far end.
"""
import re

from .. import units
from ..geom import Canvas, cont_row
from ..rules import RULES as R

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
L_MIN = {"sg13_hv_nmos": R["Gat.a3"], "sg13_hv_pmos": R["Gat.a4"]}
CONTACTS = ("both", "source", "drain", "none")
GATE_CONTACT = ("top", "bottom")


def _r(v):
    return round(round(v / 0.005) * 0.005, 4)


def parse_pads(text, ng):
    """[(first, last, [contacted fingers])] from a pads string; "" is one pad over all fingers."""
    if not isinstance(text, str):
        raise ValueError("pads: expected a string such as '0 1-2:2 3'")
    if not text.strip():
        return [(0, ng - 1, list(range(ng)))]
    groups, nxt = [], 0
    for item in text.split():
        m = re.match(r"^(\d+)(?:-(\d+))?(?::(\d+(?:\+\d+)*))?$", item)
        if not m:
            raise ValueError(f"pads: cannot read {item!r} (a finger 'i' or run 'i-j', then ':k+l' for the contacted ones)")
        a = int(m.group(1))
        b = int(m.group(2)) if m.group(2) is not None else a
        if a != nxt or b < a or b >= ng:
            raise ValueError(f"pads: {item!r} does not continue the fingers 0 .. {ng - 1} in order")
        cont = [int(c) for c in m.group(3).split("+")] if m.group(3) else list(range(a, b + 1))
        if any(c < a or c > b for c in cont) or len(set(cont)) != len(cont):
            raise ValueError(f"pads: {item!r} contacts a finger that is not on its pad")
        groups.append((a, b, sorted(cont)))
        nxt = b + 1
    if nxt != ng:
        raise ValueError(f"pads: {text!r} leaves fingers {nxt} .. {ng - 1} without a pad")
    return groups


def parse_short(text, ng):
    """Set of diffusion regions (0 .. ng) listed in a short string such as "2" or "1,3"."""
    if not isinstance(text, str):
        raise ValueError("short: expected a string such as '2' or '1,3'")
    out = set()
    for item in [t.strip() for t in text.split(",") if t.strip()]:
        if not re.match(r"^\d+$", item) or int(item) > ng:
            raise ValueError(f"short: {item!r} is not a diffusion region 0 .. {ng}")
        out.add(int(item))
    return out


def parse(kind, w, l, ng="1", m="1", contacts="both", gate_contact="top", pads="", short=""):
    """Read the string parameters; errors name the parameter."""
    units.choice("kind", kind, KINDS)
    p = {
        "kind": kind,
        "w": units.length("w", w),
        "l": units.length("l", l, minimum=L_MIN[kind]),
        "ng": units.count("ng", ng),
        "m": units.count("m", m),
        "contacts": units.choice("contacts", contacts, CONTACTS),
        "gate_contact": units.choice("gate_contact", gate_contact, GATE_CONTACT),
    }
    p["pads"] = parse_pads(pads, p["ng"])
    p["short"] = parse_short(short, p["ng"])
    wf = p["w"] / p["ng"]
    if abs(_r(wf) - wf) > 1e-9:
        raise ValueError(f"w: {w!r} split into {p['ng']} fingers is off the 5 nm grid")
    least = 2 * R["Cnt.c"] + R["Cnt.a"]
    if wf < least - 1e-9:
        raise ValueError(f"w: a finger of {wf:g} um is narrower than a contacted diffusion ({least:g} um)")
    p["wf"] = _r(wf)
    return p


def contacted(p, i):
    """Whether diffusion region i (0 .. ng) carries contacts."""
    c = p["contacts"]
    source = i % 2 == 0
    return c == "both" or (c == "source" and source) or (c == "drain" and not source)


def region_widths(p):
    """Widths along x of the ng + 1 diffusion regions."""
    ng = p["ng"]
    out = []
    for i in range(ng + 1):
        end = i in (0, ng)
        if contacted(p, i):
            wdt = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"] if end else 2 * R["Cnt.f"] + R["Cnt.a"]
        else:
            wdt = R["Act.c"] if end else R["Gat.b1"]
        out.append(_r(wdt))
    return out


def size(p):
    """Activ extent (width along x, height along y)."""
    return _r(sum(region_widths(p)) + p["ng"] * p["l"]), p["wf"]


def draw(layout, cell, p, x0=0.0, y0=0.0, implants=True):
    """Draw device p with its Activ's lower-left corner at (x0, y0).

    implants=False leaves out ThickGateOx, pSD and NWell, for a cell that draws them whole.
    Returns the geometry a cell wires to: 'activ' box, 'gates' [(x0, x1)], 'sd' [(x0, x1) of
    each region's contact column, or None], 'sd_m1' [the Metal1 box over each column, or None],
    'pad' (y0, y1) of the gate-contact poly row, 'pad_cont' (y0, y1) of its contacts, 'pad_m1'
    the Metal1 box over the contacts of the first pad, and 'pads': for each pad, a dict with
    'fingers' (first, last), 'poly' box, 'conts' [(x0, x1)] and 'm1' box.
    """
    cv = Canvas(layout, cell)
    wf, l = p["wf"], p["l"]
    widths = region_widths(p)
    ax1 = _r(x0 + sum(widths) + p["ng"] * l)
    ay1 = _r(y0 + wf)
    cv.box("Activ.drawing", x0, y0, ax1, ay1)

    # contacts down each contacted diffusion region, Metal1 over them
    conts = cont_row(wf - 2 * R["Cnt.c"], R["Cnt.a"], R["Cnt.b"])
    sd, sd_m1, gates = [], [], []
    x = x0
    for i, wdt in enumerate(widths):
        if contacted(p, i):
            end_left = i == 0
            cx = _r(x + (R["Cnt.c"] if end_left else R["Cnt.f"]))
            col = conts
            if i in p["short"]:
                if len(conts) < 2:
                    raise ValueError(f"short: region {i} holds a single contact")
                col = conts[:-1] if p["gate_contact"] == "bottom" else conts[1:]
            for cy in col:
                yy = _r(y0 + R["Cnt.c"] + cy)
                cv.box("Cont.drawing", cx, yy, cx + R["Cnt.a"], yy + R["Cnt.a"])
            m0 = _r(y0 + R["Cnt.c"] + col[0] - R["M1.c1"])
            m1 = _r(y0 + R["Cnt.c"] + col[-1] + R["Cnt.a"] + R["M1.c1"])
            cv.box("Metal1.drawing", cx, m0, _r(cx + R["Cnt.a"]), m1)
            sd.append((cx, _r(cx + R["Cnt.a"])))
            sd_m1.append((cx, m0, _r(cx + R["Cnt.a"]), m1))
        else:
            if i in p["short"]:
                raise ValueError(f"short: region {i} carries no contacts")
            sd.append(None)
            sd_m1.append(None)
        x = _r(x + wdt)
        if i < p["ng"]:
            gates.append((x, _r(x + l)))
            x = _r(x + l)

    # gates: end cap on one side, contact row on the other
    pad_h = _r(R["Cnt.d"] + R["Cnt.a"] + R["Cnt.d"])
    if p["gate_contact"] == "top":
        pad = (_r(ay1 + R["Cnt.e"] - R["Cnt.d"]), _r(ay1 + R["Cnt.e"] - R["Cnt.d"] + pad_h))
        g0, g1 = _r(y0 - R["Gat.c"]), pad[1]
    else:
        pad = (_r(y0 - R["Cnt.e"] + R["Cnt.d"] - pad_h), _r(y0 - R["Cnt.e"] + R["Cnt.d"]))
        g0, g1 = pad[0], _r(ay1 + R["Gat.c"])
    pad_cont = (_r(pad[0] + R["Cnt.d"]), _r(pad[0] + R["Cnt.d"] + R["Cnt.a"]))
    for gx0, gx1 in gates:
        cv.box("GatPoly.drawing", gx0, g0, gx1, g1)
    # a poly bar joins the fingers of each pad over the contact row (by default one pad, all fingers)
    for a, b, _ in p["pads"]:
        cv.box("GatPoly.drawing", gates[a][0], pad[0], gates[b][1], pad[1])
    for a, b, cf in p["pads"]:
        for gx0, gx1 in [gates[i] for i in cf]:
            cx = _r((gx0 + gx1) / 2 - R["Cnt.a"] / 2)
            cv.box("Cont.drawing", cx, pad_cont[0], _r(cx + R["Cnt.a"]), pad_cont[1])
    pads = []
    for a, b, cf in p["pads"]:
        mc = (_r((gates[cf[0]][0] + gates[cf[0]][1]) / 2 - R["Cnt.a"] / 2),
              _r((gates[cf[-1]][0] + gates[cf[-1]][1]) / 2 + R["Cnt.a"] / 2))
        # Metal1 over the contact row: end caps along x (M1.c1); it grows away from the Activ
        # until it holds the least Metal1 area (M1.d)
        mx0, mx1 = _r(mc[0] - R["M1.c1"]), _r(mc[1] + R["M1.c1"])
        mh = max(R["Cnt.a"] + R["M1.c1"], R["M1.d"] / (mx1 - mx0))
        mh = _r(mh + 0.0049)
        if p["gate_contact"] == "top":
            pad_m1 = (pad_cont[0], _r(pad_cont[0] + mh))
        else:
            pad_m1 = (_r(pad_cont[1] - mh), pad_cont[1])
        cv.box("Metal1.drawing", mx0, pad_m1[0], mx1, pad_m1[1])
        pads.append({"fingers": (a, b), "poly": (gates[a][0], pad[0], gates[b][1], pad[1]),
                     "conts": [(_r((gates[i][0] + gates[i][1]) / 2 - R["Cnt.a"] / 2),
                                _r((gates[i][0] + gates[i][1]) / 2 + R["Cnt.a"] / 2)) for i in cf],
                     "m1": (mx0, pad_m1[0], mx1, pad_m1[1])})

    if implants:
        t = R["TGO.c"]
        cv.box("ThickGateOx.drawing", _r(x0 - t), _r(min(y0, pad[0]) - t), _r(ax1 + t), _r(max(ay1, pad[1]) + t))
        if p["kind"] == "sg13_hv_pmos":
            cv.box("pSD.drawing", _r(x0 - R["pSD.c"]), _r(y0 - R["pSD.i1"]), _r(ax1 + R["pSD.c"]), _r(ay1 + R["pSD.i1"]))
            n = R["NW.c1"]
            cv.box("NWell.drawing", _r(x0 - n), _r(min(y0, pad[0]) - n), _r(ax1 + n), _r(max(ay1, pad[1]) + n))

    return {"activ": (x0, y0, ax1, ay1), "gates": gates, "sd": sd, "sd_m1": sd_m1, "pad": pad,
            "pad_cont": pad_cont, "pad_m1": pads[0]["m1"], "pads": pads}
