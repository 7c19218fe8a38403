"""Guard rings that serve as taps: ptap1 (P+ Activ in pSD, to the substrate) and ntap1 (N+ Activ
in NWell). A ring is four bars around an inner box, contacted along the box's span, clear of the
corners."""
from .. import units
from ..geom import Canvas, cont_row, snap
from ..rules import RULES as R

KINDS = ("ptap1", "ntap1")
SIDES = ("bottom", "top", "left", "right")


def parse(kind, width, height, bar="0.3u", gaps="", thick="1"):
    """Read the string parameters; gaps lists the bars without Cont and Metal1."""
    units.choice("kind", kind, KINDS)
    least_bar = 2 * R["Cnt.c"] + R["Cnt.a"]
    ring = {
        "kind": kind,
        "width": units.length("width", width),
        "height": units.length("height", height),
        "bar": units.length("bar", bar, minimum=R["Act.a"]),
        "thick": units.choice("thick", thick, ("0", "1")) == "1",
    }
    if not isinstance(gaps, str):
        raise ValueError("gaps: expected a string such as 'left,right'")
    sides = [side.strip() for side in gaps.split(",") if side.strip()]
    for side in sides:
        units.choice("gaps", side, SIDES)
    ring["gaps"] = set(sides)
    if ring["bar"] < least_bar - 1e-9 and len(ring["gaps"]) < 4:
        raise ValueError(f"bar: {bar!r} is narrower than a contacted bar ({least_bar:g} um)")
    # opposite bars Act.b apart
    for name, text in (("width", width), ("height", height)):
        if ring[name] < R["Act.b"] - 1e-9:
            raise ValueError(f"{name}: {text!r} puts the ring's bars closer than Act.b "
                             f"({R['Act.b']:g} um)")
    # side-bar contacts Cnt.b from those of the bottom and top bars
    least_height = R["Cnt.a"] + 2 * (R["Cnt.b"] - R["Cnt.c"])
    if {"left", "right"} - ring["gaps"] and ring["height"] < least_height - 1e-9:
        raise ValueError(f"height: {height!r} holds no contact on the left or right bar "
                         f"(needs {least_height:g} um); list them in gaps")
    return ring


def draw(layout, cell, ring, x0=0.0, y0=0.0, implants=True, metal=True):
    """Draw a parsed ring around the inner box whose lower-left corner is (x0, y0).

    implants=False leaves out pSD, NWell and ThickGateOx, for a cell that draws them whole;
    metal=False leaves out the Metal1 over the contacts, for a cell whose rail covers them.
    Returns {'outer': box, 'inner': box, 'conts': [boxes]}.
    """
    canvas = Canvas(layout, cell)
    bar, width, height = ring["bar"], ring["width"], ring["height"]
    inner_x0, inner_y0, inner_x1, inner_y1 = x0, y0, snap(x0 + width), snap(y0 + height)
    outer_x0, outer_y0 = snap(inner_x0 - bar), snap(inner_y0 - bar)
    outer_x1, outer_y1 = snap(inner_x1 + bar), snap(inner_y1 + bar)
    bars = {
        "bottom": (outer_x0, outer_y0, outer_x1, inner_y0),
        "top": (outer_x0, inner_y1, outer_x1, outer_y1),
        "left": (outer_x0, inner_y0, inner_x0, inner_y1),
        "right": (inner_x1, inner_y0, outer_x1, inner_y1),
    }
    for side in SIDES:
        canvas.box("Activ.drawing", *bars[side])

    conts = []
    cont, space, enclosure, end_cap = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"], R["M1.c1"]
    for side in SIDES:
        if side in ring["gaps"]:
            continue
        bar_x0, bar_y0, bar_x1, bar_y1 = bars[side]
        if side in ("bottom", "top"):
            offsets = cont_row(width, cont, space)
            cont_y0 = snap((bar_y0 + bar_y1) / 2 - cont / 2)
            boxes = [(snap(inner_x0 + offset), cont_y0,
                      snap(inner_x0 + offset + cont), snap(cont_y0 + cont)) for offset in offsets]
        else:
            # clear of the bottom and top bars' contacts
            start = inner_y0 + space - enclosure
            offsets = cont_row(height - 2 * (space - enclosure), cont, space)
            cont_x0 = snap((bar_x0 + bar_x1) / 2 - cont / 2)
            boxes = [(cont_x0, snap(start + offset),
                      snap(cont_x0 + cont), snap(start + offset + cont)) for offset in offsets]
        for box in boxes:
            canvas.box("Cont.drawing", *box)
        conts.extend(boxes)
        if metal and boxes:
            if side in ("bottom", "top"):
                canvas.box("Metal1.drawing", snap(boxes[0][0] - end_cap), bar_y0,
                           snap(boxes[-1][2] + end_cap), bar_y1)
            else:
                canvas.box("Metal1.drawing", bar_x0, snap(boxes[0][1] - end_cap),
                           bar_x1, snap(boxes[-1][3] + end_cap))

    if implants:
        if ring["kind"] == "ptap1":
            psd = R["pSD.c1"]
            canvas.box("pSD.drawing", snap(outer_x0 - psd), snap(outer_y0 - psd),
                       snap(outer_x1 + psd), snap(inner_y0 + psd))
            canvas.box("pSD.drawing", snap(outer_x0 - psd), snap(inner_y1 - psd),
                       snap(outer_x1 + psd), snap(outer_y1 + psd))
            canvas.box("pSD.drawing", snap(outer_x0 - psd), snap(inner_y0 + psd),
                       snap(inner_x0 + psd), snap(inner_y1 - psd))
            canvas.box("pSD.drawing", snap(inner_x1 - psd), snap(inner_y0 + psd),
                       snap(outer_x1 + psd), snap(inner_y1 - psd))
        else:
            well = R["NW.e1"] if ring["thick"] else R["NW.e"]
            canvas.box("NWell.drawing", snap(outer_x0 - well), snap(outer_y0 - well),
                       snap(outer_x1 + well), snap(outer_y1 + well))
        if ring["thick"]:
            oxide = R["TGO.a"]
            canvas.box("ThickGateOx.drawing", snap(outer_x0 - oxide), snap(outer_y0 - oxide),
                       snap(outer_x1 + oxide), snap(outer_y1 + oxide))

    return {"outer": (outer_x0, outer_y0, outer_x1, outer_y1),
            "inner": (inner_x0, inner_y0, inner_x1, inner_y1), "conts": conts}
