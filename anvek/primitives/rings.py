"""Guard rings that serve as taps: ptap1 (P+ Activ in pSD, to the substrate) and ntap1 (N+ Activ
in NWell). A ring is four bars of width `bar` around an inner box; `gaps` names the bars that
carry no Cont (and no Metal1). Contacts run along a bar within the inner box's span, so they keep
clear of the corners, at Cnt.a and Cnt.b and Cnt.c inside the bar.
"""
from .. import units
from ..geom import Canvas, cont_row
from ..rules import RULES as R

KINDS = ("ptap1", "ntap1")
SIDES = ("bottom", "top", "left", "right")


def _r(v):
    return round(round(v / 0.005) * 0.005, 4)


def parse(kind, width, height, bar="0.3u", gaps="", thick="1"):
    units.choice("kind", kind, KINDS)
    least_bar = 2 * R["Cnt.c"] + R["Cnt.a"]
    p = {
        "kind": kind,
        "width": units.length("width", width),
        "height": units.length("height", height),
        "bar": units.length("bar", bar, minimum=R["Act.a"]),
        "thick": units.choice("thick", thick, ("0", "1")) == "1",
    }
    gl = [g.strip() for g in gaps.split(",") if g.strip()] if isinstance(gaps, str) else None
    if gl is None:
        raise ValueError("gaps: expected a string such as 'left,right'")
    for g in gl:
        units.choice("gaps", g, SIDES)
    p["gaps"] = set(gl)
    if p["bar"] < least_bar - 1e-9 and len(p["gaps"]) < 4:
        raise ValueError(f"bar: {bar!r} is narrower than a contacted bar ({least_bar:g} um)")
    # opposite bars: Act.b apart
    for name, text in (("width", width), ("height", height)):
        if p[name] < R["Act.b"] - 1e-9:
            raise ValueError(f"{name}: {text!r} puts the ring's bars closer than Act.b "
                             f"({R['Act.b']:g} um)")
    # contacts of the vertical bars: Cnt.b from those of the horizontal bars
    least_h = R["Cnt.a"] + 2 * (R["Cnt.b"] - R["Cnt.c"])
    if {"left", "right"} - p["gaps"] and p["height"] < least_h - 1e-9:
        raise ValueError(f"height: {height!r} holds no contact on the left or right bar "
                         f"(needs {least_h:g} um); list them in gaps")
    return p


def draw(layout, cell, p, x0=0.0, y0=0.0, implants=True, metal=True):
    """Draw ring p around the inner box whose lower-left corner is (x0, y0).

    implants=False leaves out pSD, NWell and ThickGateOx, for a cell that draws them whole.
    metal=False leaves out the Metal1 strips over the contacts (a cell's rail covers them).
    Returns {'outer': box, 'inner': box, 'conts': [boxes]}.
    """
    cv = Canvas(layout, cell)
    b, w, h = p["bar"], p["width"], p["height"]
    ix0, iy0, ix1, iy1 = x0, y0, _r(x0 + w), _r(y0 + h)
    ox0, oy0, ox1, oy1 = _r(ix0 - b), _r(iy0 - b), _r(ix1 + b), _r(iy1 + b)
    bars = {
        "bottom": (ox0, oy0, ox1, iy0),
        "top": (ox0, iy1, ox1, oy1),
        "left": (ox0, iy0, ix0, iy1),
        "right": (ix1, iy0, ox1, iy1),
    }
    for side in SIDES:
        cv.box("Activ.drawing", *bars[side])

    conts = []
    a, s, c = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    for side in SIDES:
        if side in p["gaps"]:
            continue
        bx0, by0, bx1, by1 = bars[side]
        if side in ("bottom", "top"):
            off = cont_row(w, a, s)
            cy = _r((by0 + by1) / 2 - a / 2)
            boxes = [(_r(ix0 + o), cy, _r(ix0 + o + a), _r(cy + a)) for o in off]
        else:
            off = cont_row(h - 2 * (s - c), a, s)  # clear of the contacts of the horizontal bars
            cx = _r((bx0 + bx1) / 2 - a / 2)
            boxes = [(cx, _r(iy0 + s - c + o), _r(cx + a), _r(iy0 + s - c + o + a)) for o in off]
        for bx in boxes:
            cv.box("Cont.drawing", *bx)
        conts.extend(boxes)
        if metal and boxes:
            e = R["M1.c1"]
            if side in ("bottom", "top"):
                cv.box("Metal1.drawing", _r(boxes[0][0] - e), by0, _r(boxes[-1][2] + e), by1)
            else:
                cv.box("Metal1.drawing", bx0, _r(boxes[0][1] - e), bx1, _r(boxes[-1][3] + e))

    if implants:
        if p["kind"] == "ptap1":
            e = R["pSD.c1"]
            cv.box("pSD.drawing", _r(ox0 - e), _r(oy0 - e), _r(ox1 + e), _r(iy0 + e))
            cv.box("pSD.drawing", _r(ox0 - e), _r(iy1 - e), _r(ox1 + e), _r(oy1 + e))
            cv.box("pSD.drawing", _r(ox0 - e), _r(iy0 + e), _r(ix0 + e), _r(iy1 - e))
            cv.box("pSD.drawing", _r(ix1 - e), _r(iy0 + e), _r(ox1 + e), _r(iy1 - e))
        else:
            n = R["NW.e1"] if p["thick"] else 0.24
            cv.box("NWell.drawing", _r(ox0 - n), _r(oy0 - n), _r(ox1 + n), _r(oy1 + n))
        if p["thick"]:
            t = R["TGO.a"]
            cv.box("ThickGateOx.drawing", _r(ox0 - t), _r(oy0 - t), _r(ox1 + t), _r(oy1 + t))

    return {"outer": (ox0, oy0, ox1, oy1), "inner": (ix0, iy0, ix1, iy1), "conts": conts}
