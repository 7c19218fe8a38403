from .. import units
from ..geom import TOLERANCE, Canvas, contact_row, snap
from ..rules import RULES

KINDS = ("ptap1", "ntap1")
SIDES = ("bottom", "top", "left", "right")


def parse(kind, width, height, bar="0.3u", gaps="", thick="1"):
    """Read the string parameters; gaps lists the bars without Cont and Metal1."""
    units.choice("kind", kind, KINDS)
    least_bar = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]
    ring = {
        "kind": kind,
        "width": units.length("width", width),
        "height": units.length("height", height),
        "bar": units.length("bar", bar, minimum=RULES["Act.a"]),
        "thick": units.choice("thick", thick, ("0", "1")) == "1",
    }
    if not isinstance(gaps, str):
        raise ValueError("gaps: expected a string such as 'left,right'")
    sides = [side.strip() for side in gaps.split(",") if side.strip()]
    for side in sides:
        units.choice("gaps", side, SIDES)
    ring["gaps"] = set(sides)
    if ring["bar"] < least_bar - TOLERANCE and len(ring["gaps"]) < 4:
        raise ValueError(f"bar: {bar!r} is narrower than a contacted bar ({least_bar:g} um)")
    # opposite bars Act.b apart
    for name, text in (("width", width), ("height", height)):
        if ring[name] < RULES["Act.b"] - TOLERANCE:
            raise ValueError(f"{name}: {text!r} puts the ring's bars closer than Act.b "
                             f"({RULES['Act.b']:g} um)")
    # side-bar contacts Cnt.b from those of the bottom and top bars
    least_height = RULES["Cnt.a"] + 2 * (RULES["Cnt.b"] - RULES["Cnt.c"])
    if {"left", "right"} - ring["gaps"] and ring["height"] < least_height - TOLERANCE:
        raise ValueError(f"height: {height!r} holds no contact on the left or right bar "
                         f"(needs {least_height:g} um); list them in gaps")
    return ring


def draw(layout, cell, ring, x0=0.0, y0=0.0, implants=True, metal=True):
    """Draw a parsed ring around the inner box whose lower-left corner is (x0, y0).

    implants=False leaves out pSD, NWell and ThickGateOx, for a cell that draws them whole;
    metal=False leaves out the Metal1 over the contacts, for a cell whose rail covers them.
    Returns {'outer': box, 'inner': box, 'contacts': [boxes]}.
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

    contacts = []
    contact, space = RULES["Cnt.a"], RULES["Cnt.b"]
    enclosure, end_cap = RULES["Cnt.c"], RULES["M1.c1"]
    for side in SIDES:
        if side in ring["gaps"]:
            continue
        bar_x0, bar_y0, bar_x1, bar_y1 = bars[side]
        if side in ("bottom", "top"):
            offsets = contact_row(width, contact, space)
            contact_y0 = snap((bar_y0 + bar_y1) / 2 - contact / 2)
            boxes = [(snap(inner_x0 + offset), contact_y0, snap(inner_x0 + offset + contact),
                      snap(contact_y0 + contact)) for offset in offsets]
        else:
            # clear of the bottom and top bars' contacts
            start = inner_y0 + space - enclosure
            offsets = contact_row(height - 2 * (space - enclosure), contact, space)
            contact_x0 = snap((bar_x0 + bar_x1) / 2 - contact / 2)
            boxes = [(contact_x0, snap(start + offset), snap(contact_x0 + contact),
                      snap(start + offset + contact)) for offset in offsets]
        for box in boxes:
            canvas.box("Cont.drawing", *box)
        contacts.extend(boxes)
        if metal and boxes:
            if side in ("bottom", "top"):
                canvas.box("Metal1.drawing", snap(boxes[0][0] - end_cap), bar_y0,
                           snap(boxes[-1][2] + end_cap), bar_y1)
            else:
                canvas.box("Metal1.drawing", bar_x0, snap(boxes[0][1] - end_cap),
                           bar_x1, snap(boxes[-1][3] + end_cap))

    if implants:
        if ring["kind"] == "ptap1":
            implant = RULES["pSD.c1"]
            canvas.box("pSD.drawing", snap(outer_x0 - implant), snap(outer_y0 - implant),
                       snap(outer_x1 + implant), snap(inner_y0 + implant))
            canvas.box("pSD.drawing", snap(outer_x0 - implant), snap(inner_y1 - implant),
                       snap(outer_x1 + implant), snap(outer_y1 + implant))
            canvas.box("pSD.drawing", snap(outer_x0 - implant), snap(inner_y0 + implant),
                       snap(inner_x0 + implant), snap(inner_y1 - implant))
            canvas.box("pSD.drawing", snap(inner_x1 - implant), snap(inner_y0 + implant),
                       snap(outer_x1 + implant), snap(inner_y1 - implant))
        else:
            well = RULES["NW.e1"] if ring["thick"] else RULES["NW.e"]
            canvas.box("NWell.drawing", snap(outer_x0 - well), snap(outer_y0 - well),
                       snap(outer_x1 + well), snap(outer_y1 + well))
        if ring["thick"]:
            oxide = RULES["TGO.a"]
            canvas.box("ThickGateOx.drawing", snap(outer_x0 - oxide), snap(outer_y0 - oxide),
                       snap(outer_x1 + oxide), snap(outer_y1 + oxide))

    return {"outer": (outer_x0, outer_y0, outer_x1, outer_y1),
            "inner": (inner_x0, inner_y0, inner_x1, inner_y1), "contacts": contacts}
