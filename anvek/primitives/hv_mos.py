"""Fingered thick-oxide MOS devices, sg13_hv_nmos and sg13_hv_pmos.

Vertical GatPoly fingers over one Activ, with source and drain regions alternating from the left;
each gate reaches past the Activ to a poly contact row on one side and ends in a cap on the other.
"""
import re

from .. import units
from ..geom import Canvas, cont_row, snap
from ..rules import RULES as R

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
L_MIN = {"sg13_hv_nmos": R["Gat.a3"], "sg13_hv_pmos": R["Gat.a4"]}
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


def parse_short(text, ng):
    return parse_regions("short", text, ng)


def parse(kind, w, l, ng="1", m="1", contacts="both", gate_contact="top", pads="", short="", trim=""):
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
    finger = device["w"] / device["ng"]
    if abs(snap(finger) - finger) > 1e-9:
        raise ValueError(f"w: {w!r} split into {device['ng']} fingers is off the 5 nm grid")
    least = 2 * R["Cnt.c"] + R["Cnt.a"]
    if finger < least - 1e-9:
        raise ValueError(f"w: a finger of {finger:g} um is narrower than a contacted diffusion ({least:g} um)")
    device["wf"] = snap(finger)
    return device


def contacted(device, region):
    """Whether a diffusion region (0 .. ng) carries contacts."""
    return region in device["contacted"]


def region_widths(device):
    """Widths along x of the ng + 1 diffusion regions."""
    ng = device["ng"]
    out = []
    for region in range(ng + 1):
        end = region in (0, ng)
        if contacted(device, region):
            width = R["Cnt.c"] + R["Cnt.a"] + R["Cnt.f"] if end else 2 * R["Cnt.f"] + R["Cnt.a"]
        else:
            width = R["Act.c"] if end else R["Gat.b1"]
        out.append(snap(width))
    return out


def size(device):
    """Activ extent (width along x, height along y)."""
    return snap(sum(region_widths(device)) + device["ng"] * device["l"]), device["wf"]


def pad_rows(device, y0):
    """(poly row, contact row) of the gate contacts, each (bottom, top), for an Activ from y0."""
    cont, enclosure, gap = R["Cnt.a"], R["Cnt.d"], R["Cnt.e"]
    height = snap(enclosure + cont + enclosure)
    if device["gate_contact"] == "top":
        top = snap(y0 + device["wf"])
        poly = (snap(top + gap - enclosure), snap(top + gap - enclosure + height))
    else:
        poly = (snap(y0 - gap + enclosure - height), snap(y0 - gap + enclosure))
    return poly, (snap(poly[0] + enclosure), snap(poly[0] + enclosure + cont))


def draw(layout, cell, device, x0=0.0, y0=0.0, implants=True):
    """Draw a parsed device with its Activ's lower-left corner at (x0, y0).

    implants=False leaves out ThickGateOx, pSD and NWell, for a cell that draws them whole.
    Returns what a cell wires to: 'activ' box, 'gates' [(x0, x1)], 'sd' [(x0, x1) of each
    region's contact column, or None], 'sd_m1' [its Metal1 box, or None], 'pad' and 'pad_cont'
    (bottom, top) of the poly and contact rows, 'pad_m1' the first pad's Metal1 box, and 'pads':
    for each pad 'fingers' (first, last), 'poly' box, 'conts' [(x0, x1)] and 'm1' box or None.
    """
    canvas = Canvas(layout, cell)
    finger, length = device["wf"], device["l"]
    cont, end_cap = R["Cnt.a"], R["M1.c1"]
    widths = region_widths(device)
    activ_x1 = snap(x0 + sum(widths) + device["ng"] * length)
    activ_y1 = snap(y0 + finger)
    canvas.box("Activ.drawing", x0, y0, activ_x1, activ_y1)

    # diffusion contact columns
    column = cont_row(finger - 2 * R["Cnt.c"], cont, R["Cnt.b"])
    far_last = device["gate_contact"] == "bottom"
    sd, sd_m1, gates = [], [], []
    x = x0
    for region, width in enumerate(widths):
        if contacted(device, region):
            cont_x0 = snap(x + (R["Cnt.c"] if region == 0 else R["Cnt.f"]))
            offsets = column
            for name, drop_far in (("short", True), ("trim", False)):
                if region in device[name]:
                    if len(column) < 2:
                        raise ValueError(f"{name}: region {region} holds a single contact")
                    offsets = column[:-1] if drop_far == far_last else column[1:]
            for offset in offsets:
                bottom = snap(y0 + R["Cnt.c"] + offset)
                canvas.box("Cont.drawing", cont_x0, bottom, snap(cont_x0 + cont),
                           snap(bottom + cont))
            m1_bottom = snap(y0 + R["Cnt.c"] + offsets[0] - end_cap)
            m1_top = snap(y0 + R["Cnt.c"] + offsets[-1] + cont + end_cap)
            canvas.box("Metal1.drawing", cont_x0, m1_bottom, snap(cont_x0 + cont), m1_top)
            sd.append((cont_x0, snap(cont_x0 + cont)))
            sd_m1.append((cont_x0, m1_bottom, snap(cont_x0 + cont), m1_top))
        else:
            for name in ("short", "trim"):
                if region in device[name]:
                    raise ValueError(f"{name}: region {region} carries no contacts")
            sd.append(None)
            sd_m1.append(None)
        x = snap(x + width)
        if region < device["ng"]:
            gates.append((x, snap(x + length)))
            x = snap(x + length)

    # gates: end cap on one side, contact row on the other
    pad, pad_cont = pad_rows(device, y0)
    if device["gate_contact"] == "top":
        gate_y0, gate_y1 = snap(y0 - R["Gat.c"]), pad[1]
    else:
        gate_y0, gate_y1 = pad[0], snap(activ_y1 + R["Gat.c"])
    for gate_x0, gate_x1 in gates:
        canvas.box("GatPoly.drawing", gate_x0, gate_y0, gate_x1, gate_y1)
    pads = []
    for first, last, contacted_fingers in device["pads"]:
        poly = (gates[first][0], pad[0], gates[last][1], pad[1])
        canvas.box("GatPoly.drawing", *poly)
        conts = []
        for index in contacted_fingers:
            cont_x0 = snap((gates[index][0] + gates[index][1]) / 2 - cont / 2)
            canvas.box("Cont.drawing", cont_x0, pad_cont[0], snap(cont_x0 + cont), pad_cont[1])
            conts.append((cont_x0, snap(cont_x0 + cont)))
        m1 = None
        if conts:
            # least Metal1 area, grown away from the Activ
            m1_x0, m1_x1 = snap(conts[0][0] - end_cap), snap(conts[-1][1] + end_cap)
            height = max(cont + end_cap, R["M1.d"] / (m1_x1 - m1_x0))
            height = snap(height + 0.0049)  # up to the grid
            if device["gate_contact"] == "top":
                m1 = (m1_x0, pad_cont[0], m1_x1, snap(pad_cont[0] + height))
            else:
                m1 = (m1_x0, snap(pad_cont[1] - height), m1_x1, pad_cont[1])
            canvas.box("Metal1.drawing", *m1)
        pads.append({"fingers": (first, last), "poly": poly, "conts": conts, "m1": m1})

    if implants:
        oxide = R["TGO.c"]
        canvas.box("ThickGateOx.drawing", snap(x0 - oxide), snap(min(y0, pad[0]) - oxide),
                   snap(activ_x1 + oxide), snap(max(activ_y1, pad[1]) + oxide))
        if device["kind"] == "sg13_hv_pmos":
            canvas.box("pSD.drawing", snap(x0 - R["pSD.c"]), snap(y0 - R["pSD.i1"]),
                       snap(activ_x1 + R["pSD.c"]), snap(activ_y1 + R["pSD.i1"]))
            well = R["NW.c1"]
            canvas.box("NWell.drawing", snap(x0 - well), snap(min(y0, pad[0]) - well),
                       snap(activ_x1 + well), snap(max(activ_y1, pad[1]) + well))

    return {"activ": (x0, y0, activ_x1, activ_y1), "gates": gates, "sd": sd, "sd_m1": sd_m1,
            "pad": pad, "pad_cont": pad_cont, "pad_m1": pads[0]["m1"], "pads": pads}
