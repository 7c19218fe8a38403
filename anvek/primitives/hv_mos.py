import re

import klayout.db as db

from .. import units
from ..geom import TOLERANCE, Canvas, contact_row, snap, to_dbu
from ..rules import RULES

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
L_MIN = {"sg13_hv_nmos": RULES["Gat.a3"], "sg13_hv_pmos": RULES["Gat.a4"]}
CONTACTS = ("both", "source", "drain", "none")
GATE_CONTACT = ("top", "bottom")


def parse_pads(text, ng):
    """[(first, last, [contacted fingers])] of the poly pads along the contact row.

    "0 1-2:2 3" is finger 0 alone, fingers 1 and 2 on one pad contacted on finger 2 only, then
    finger 3 alone; ":-" leaves a pad uncontacted; "" is one pad over all fingers.
    """
    if not isinstance(text, str):
        raise ValueError("pads: expected a string such as '0 1-2:2 3'")
    if not text.strip():
        return [(0, ng - 1, list(range(ng)))]
    groups, following = [], 0
    for item in text.split():
        found = re.match(r"^(\d+)(?:-(\d+))?(?::(-|\d+(?:\+\d+)*))?$", item)
        if not found:
            raise ValueError(f"pads: cannot read {item!r} (a finger 'i' or run 'i-j', then ':k+l' "
                             "for the contacted ones or ':-' for none)")
        first = int(found.group(1))
        last = int(found.group(2)) if found.group(2) is not None else first
        if first != following or last < first or last >= ng:
            raise ValueError(f"pads: {item!r} does not continue the fingers 0 .. {ng - 1} in order")
        listed = found.group(3)
        if listed == "-":
            contacted_fingers = []
        elif listed:
            contacted_fingers = [int(finger) for finger in listed.split("+")]
        else:
            contacted_fingers = list(range(first, last + 1))
        if any(finger < first or finger > last for finger in contacted_fingers) or \
                len(set(contacted_fingers)) != len(contacted_fingers):
            raise ValueError(f"pads: {item!r} contacts a finger that is not on its pad")
        groups.append((first, last, sorted(contacted_fingers)))
        following = last + 1
    if following != ng:
        raise ValueError(f"pads: {text!r} leaves fingers {following} .. {ng - 1} without a pad")
    return groups


def parse_regions(name, text, ng):
    """Set of diffusion regions (0 .. ng) listed in a string such as "2" or "1,3"."""
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected a string such as '2' or '1,3'")
    out = set()
    for item in [part.strip() for part in text.split(",") if part.strip()]:
        if not re.match(r"^\d+$", item) or int(item) > ng:
            raise ValueError(f"{name}: {item!r} is not a diffusion region 0 .. {ng}")
        out.add(int(item))
    return out


def parse_widths(text, total, ng):
    """Width of each finger in um, from a string such as "1u 1u 0.65u" that adds up to w."""
    fingers = [units.length("widths", item) for item in text.split()]
    if len(fingers) != ng:
        raise ValueError(f"widths: {text!r} gives {len(fingers)} fingers, not ng {ng}")
    if abs(sum(fingers) - total) > TOLERANCE:
        raise ValueError(f"widths: {text!r} adds up to {snap(sum(fingers)):g} um, "
                         f"not w {total:g} um")
    return fingers


def parse(kind, w, l, ng="1", m="1", contacts="both", gate_contact="top", pads="", short="",
          trim="", widths=""):
    """Read the string parameters; errors name the parameter."""
    units.choice("kind", kind, KINDS)
    device = {
        "kind": kind,
        "w": units.length("w", w),
        "l": units.length("l", l, minimum=L_MIN[kind]),
        "ng": units.count("ng", ng),
        "m": units.count("m", m),
        "contacts": contacts,
        "gate_contact": units.choice("gate_contact", gate_contact, GATE_CONTACT),
    }
    if device["m"] != 1:
        raise ValueError(f"m: only '1' is drawn, not {m!r} (draw more fingers with ng)")
    if contacts in CONTACTS:
        regions = range(device["ng"] + 1)
        device["contacted"] = {"both": set(regions), "none": set(),
                               "source": {region for region in regions if region % 2 == 0},
                               "drain": {region for region in regions if region % 2 == 1}}[contacts]
    elif isinstance(contacts, str) and re.match(r"^\s*\d+(\s*,\s*\d+)*\s*$", contacts):
        device["contacted"] = parse_regions("contacts", contacts, device["ng"])
    else:
        raise ValueError(f"contacts: {contacts!r} is not one of {', '.join(CONTACTS)} "
                         "or a list of diffusion regions such as '0,2,3'")
    device["pads"] = parse_pads(pads, device["ng"])
    # contact columns that leave out their contact farthest from (short) or nearest to (trim)
    # the gate contact row
    device["short"] = parse_regions("short", short, device["ng"])
    device["trim"] = parse_regions("trim", trim, device["ng"])
    both = device["short"] & device["trim"]
    if both:
        raise ValueError(f"trim: regions {sorted(both)} are also in short")

    # finger widths
    if not isinstance(widths, str):
        raise ValueError("widths: expected a string such as '1u 1u 0.65u'")
    if widths.strip():
        name, fingers = "widths", parse_widths(widths, device["w"], device["ng"])
    else:
        finger = device["w"] / device["ng"]
        if abs(snap(finger) - finger) > TOLERANCE:
            raise ValueError(f"w: {w!r} split into {device['ng']} fingers is off the 5 nm grid")
        name, fingers = "w", [snap(finger)] * device["ng"]
    least = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]
    for finger in fingers:
        if finger < least - TOLERANCE:
            raise ValueError(f"{name}: a finger of {finger:g} um is narrower than a contacted "
                             f"diffusion ({least:g} um)")
    device["widths"] = fingers
    device["widest_finger"] = max(fingers)
    return device


def contacted(device, region):
    """Whether a diffusion region (0 .. ng) carries contacts."""
    return region in device["contacted"]


def narrower_side(device, region):
    """Which gate beside a middle diffusion region is the narrower one: "left", "right" or None."""
    if region in (0, device["ng"]):
        return None
    left, right = device["widths"][region - 1], device["widths"][region]
    if abs(left - right) < TOLERANCE:
        return None
    return "left" if left < right else "right"


def step_offset(device, region):
    """Distance from the wider gate to the Activ step in a middle region between unequal fingers.

    The step must clear the wider gate by Act.c and a contact column by Cnt.c, and it stands
    Gat.d off the end cap of the narrower gate.
    """
    if contacted(device, region):
        return snap(max(RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"], RULES["Act.c"]))
    return RULES["Act.c"]


def region_widths(device):
    """Widths along x of the ng + 1 diffusion regions."""
    ng = device["ng"]
    out = []
    for region in range(ng + 1):
        end = region in (0, ng)
        if narrower_side(device, region):
            width = max(step_offset(device, region) + RULES["Gat.d"], RULES["Gat.b1"])
        elif contacted(device, region):
            if end:
                width = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
            else:
                width = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
        else:
            width = RULES["Act.c"] if end else RULES["Gat.b1"]
        out.append(snap(width))
    return out


def finger_rows(device, y0):
    """(bottom, top) of each finger's channel, flush with the gate contact side of the Activ."""
    top = snap(y0 + device["widest_finger"])
    if device["gate_contact"] == "top":
        return [(snap(top - width), top) for width in device["widths"]]
    return [(y0, snap(y0 + width)) for width in device["widths"]]


def region_rows(device, y0):
    """(bottom, top) of each diffusion region where it meets its wider gate."""
    fingers = finger_rows(device, y0)
    out = []
    for region in range(device["ng"] + 1):
        beside = [fingers[index] for index in (region - 1, region) if 0 <= index < device["ng"]]
        out.append(max(beside, key=lambda row: row[1] - row[0]))
    return out


def pad_rows(device, y0):
    """(poly row, contact row) of the gate contacts, each (bottom, top), for an Activ from y0."""
    contact, enclosure, gap = RULES["Cnt.a"], RULES["Cnt.d"], RULES["Cnt.e"]
    height = snap(enclosure + contact + enclosure)
    if device["gate_contact"] == "top":
        top = snap(y0 + device["widest_finger"])
        poly = (snap(top + gap - enclosure), snap(top + gap - enclosure + height))
    else:
        poly = (snap(y0 - gap + enclosure - height), snap(y0 - gap + enclosure))
    return poly, (snap(poly[0] + enclosure), snap(poly[0] + enclosure + contact))


def draw(layout, cell, device, x0=0.0, y0=0.0, implants=True):
    """Draw a parsed device with its Activ's lower-left corner at (x0, y0).

    implants=False leaves out ThickGateOx, pSD and NWell, for a cell that draws them whole.
    Returns what a cell wires to: 'activ' box, 'gates' [(x0, x1)], 'columns' [(x0, x1) of each
    region's contact column, or None], 'column_metal1' [its Metal1 box, or None], 'pad' and
    'contact_row' (bottom, top) of the poly and contact rows, 'pad_metal1' the first pad's Metal1
    box, and 'pads': for each pad 'fingers' (first, last), 'poly' box, 'contacts' [(x0, x1)] and
    'metal1' box or None.
    """
    canvas = Canvas(layout, cell)
    length = device["l"]
    contact, end_cap = RULES["Cnt.a"], RULES["M1.c1"]
    widths = region_widths(device)
    activ_x1 = snap(x0 + sum(widths) + device["ng"] * length)
    activ_y1 = snap(y0 + device["widest_finger"])
    fingers, rows = finger_rows(device, y0), region_rows(device, y0)

    # diffusion contact columns
    far_last = device["gate_contact"] == "bottom"
    columns, column_metal1, gates, activ = [], [], [], []
    x = x0
    for region, width in enumerate(widths):
        row_y0, row_y1 = rows[region]
        narrower = narrower_side(device, region)
        if narrower == "right":
            step = snap(x + step_offset(device, region))
            narrow_y0, narrow_y1 = fingers[region]
            activ += [(x, row_y0, step, row_y1), (step, narrow_y0, snap(x + width), narrow_y1)]
        elif narrower == "left":
            step = snap(x + width - step_offset(device, region))
            narrow_y0, narrow_y1 = fingers[region - 1]
            activ += [(x, narrow_y0, step, narrow_y1), (step, row_y0, snap(x + width), row_y1)]
        else:
            activ.append((x, row_y0, snap(x + width), row_y1))
        if contacted(device, region):
            if region == 0:
                contact_x0 = snap(x + RULES["Cnt.c"])
            elif narrower == "left":
                contact_x0 = snap(x + width - RULES["Cnt.f"] - contact)
            else:
                contact_x0 = snap(x + RULES["Cnt.f"])
            column = contact_row(row_y1 - row_y0 - 2 * RULES["Cnt.c"], contact, RULES["Cnt.b"])
            offsets = column
            for name, drop_far in (("short", True), ("trim", False)):
                if region in device[name]:
                    if len(column) < 2:
                        raise ValueError(f"{name}: region {region} holds a single contact")
                    offsets = column[:-1] if drop_far == far_last else column[1:]
            for offset in offsets:
                bottom = snap(row_y0 + RULES["Cnt.c"] + offset)
                canvas.box("Cont.drawing", contact_x0, bottom, snap(contact_x0 + contact),
                           snap(bottom + contact))
            metal1_bottom = snap(row_y0 + RULES["Cnt.c"] + offsets[0] - end_cap)
            metal1_top = snap(row_y0 + RULES["Cnt.c"] + offsets[-1] + contact + end_cap)
            canvas.box("Metal1.drawing", contact_x0, metal1_bottom, snap(contact_x0 + contact),
                       metal1_top)
            columns.append((contact_x0, snap(contact_x0 + contact)))
            column_metal1.append((contact_x0, metal1_bottom, snap(contact_x0 + contact),
                                  metal1_top))
        else:
            for name in ("short", "trim"):
                if region in device[name]:
                    raise ValueError(f"{name}: region {region} carries no contacts")
            columns.append(None)
            column_metal1.append(None)
        x = snap(x + width)
        if region < device["ng"]:
            gates.append((x, snap(x + length)))
            channel_y0, channel_y1 = fingers[region]
            activ.append((x, channel_y0, snap(x + length), channel_y1))
            x = snap(x + length)

    # Activ, one box unless the fingers differ in width
    if len(set(device["widths"])) == 1:
        canvas.box("Activ.drawing", x0, y0, activ_x1, activ_y1)
    else:
        outline = db.Region()
        for box_x0, box_y0, box_x1, box_y1 in activ:
            outline.insert(db.Box(to_dbu(box_x0), to_dbu(box_y0), to_dbu(box_x1), to_dbu(box_y1)))
        canvas.region("Activ.drawing", outline.merged())

    # gates, end cap on one side and contact row on the other
    pad, pad_contact_row = pad_rows(device, y0)
    for (gate_x0, gate_x1), (channel_y0, channel_y1) in zip(gates, fingers):
        if device["gate_contact"] == "top":
            gate_y0, gate_y1 = snap(channel_y0 - RULES["Gat.c"]), pad[1]
        else:
            gate_y0, gate_y1 = pad[0], snap(channel_y1 + RULES["Gat.c"])
        canvas.box("GatPoly.drawing", gate_x0, gate_y0, gate_x1, gate_y1)
    pads = []
    for first, last, contacted_fingers in device["pads"]:
        poly = (gates[first][0], pad[0], gates[last][1], pad[1])
        canvas.box("GatPoly.drawing", *poly)
        contacts = []
        for index in contacted_fingers:
            contact_x0 = snap((gates[index][0] + gates[index][1]) / 2 - contact / 2)
            canvas.box("Cont.drawing", contact_x0, pad_contact_row[0], snap(contact_x0 + contact),
                       pad_contact_row[1])
            contacts.append((contact_x0, snap(contact_x0 + contact)))
        metal1 = None
        if contacts:
            # least Metal1 area, grown away from the Activ
            metal1_x0, metal1_x1 = snap(contacts[0][0] - end_cap), snap(contacts[-1][1] + end_cap)
            height = max(contact + end_cap, RULES["M1.d"] / (metal1_x1 - metal1_x0))
            height = snap(height + 0.0049)  # up to the grid
            row_y0, row_y1 = pad_contact_row
            if device["gate_contact"] == "top":
                metal1 = (metal1_x0, row_y0, metal1_x1, snap(row_y0 + height))
            else:
                metal1 = (metal1_x0, snap(row_y1 - height), metal1_x1, row_y1)
            canvas.box("Metal1.drawing", *metal1)
        pads.append({"fingers": (first, last), "poly": poly, "contacts": contacts,
                     "metal1": metal1})

    if implants:
        oxide = RULES["TGO.c"]
        canvas.box("ThickGateOx.drawing", snap(x0 - oxide), snap(min(y0, pad[0]) - oxide),
                   snap(activ_x1 + oxide), snap(max(activ_y1, pad[1]) + oxide))
        if device["kind"] == "sg13_hv_pmos":
            canvas.box("pSD.drawing", snap(x0 - RULES["pSD.c"]), snap(y0 - RULES["pSD.i1"]),
                       snap(activ_x1 + RULES["pSD.c"]), snap(activ_y1 + RULES["pSD.i1"]))
            well = RULES["NW.c1"]
            canvas.box("NWell.drawing", snap(x0 - well), snap(min(y0, pad[0]) - well),
                       snap(activ_x1 + well), snap(max(activ_y1, pad[1]) + well))

    return {"activ": (x0, y0, activ_x1, activ_y1), "gates": gates, "columns": columns,
            "column_metal1": column_metal1, "pad": pad, "contact_row": pad_contact_row,
            "pad_metal1": pads[0]["metal1"], "pads": pads}
