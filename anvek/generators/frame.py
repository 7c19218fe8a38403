from .. import template
from ..geom import TOLERANCE, Canvas, snap
from ..primitives import hv_mos, rings
from ..rules import RULES


def width_of(sites):
    return snap(sites * template.SITE_W)


def check_fingers(*devices):
    """Refuse a parsed hv_mos device whose finger is wider than its device window."""
    for device in devices:
        most = template.WN_MAX if device["kind"] == "sg13_hv_nmos" else template.WP_MAX
        if device["widest_finger"] > most + TOLERANCE:
            raise ValueError(f"{device['kind']}: a finger of {device['widest_finger']:g} um is "
                             f"wider than its device window ({most:g} um, row template)")


def place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0, pmos_x0):
    """Draw the NMOS against the top of its window and the PMOS against the bottom of its own,
    each inside the side ring bars; return both drawn devices."""
    check_fingers(nmos_params, pmos_params)
    nmos = hv_mos.draw(layout, cell, nmos_params, nmos_x0,
                       snap(template.NMOS_WIN[1] - nmos_params["widest_finger"]), implants=False)
    pmos = hv_mos.draw(layout, cell, pmos_params, pmos_x0, template.PMOS_WIN[0], implants=False)
    width = width_of(sites)
    for device, params, least in ((nmos, nmos_params, template.NMOS_ACTIV_X0),
                                  (pmos, pmos_params, template.PMOS_ACTIV_X0)):
        if device["activ"][0] < least - TOLERANCE or \
                device["gates"][0][0] < template.GATE_X0 - TOLERANCE or \
                device["activ"][2] > width - least + TOLERANCE:
            raise ValueError(f"{params['kind']} runs into a side ring bar")
    return nmos, pmos


def draw(layout, cell, sites, solid=False):
    """Draw the frame of a row cell `sites` wide and return a Canvas on the cell.

    solid=True fills each ring's inside with its tie Activ, for tap and narrow fill cells. A cell
    narrower than two half bars plus Act.b has no room inside a ring and is always drawn solid.
    """
    canvas = Canvas(layout, cell)
    width = width_of(sites)
    height = template.HEIGHT
    half = template.BAR / 2
    inner_width = snap(width - template.BAR)
    narrow = inner_width < RULES["Act.b"] - TOLERANCE
    solid = solid or narrow

    if not narrow:
        # ptap1 ring around the NMOS window
        ptap = rings.parse("ptap1", f"{inner_width}u", f"{snap(template.PTAP_INNER[0] - half)}u",
                           f"{template.BAR}u", gaps="left,right,top,bottom")
        rings.draw(layout, cell, ptap, half, half, implants=True, metal=False)
        # ntap1 ring around the PMOS window
        ntap = rings.parse("ntap1", f"{inner_width}u",
                           f"{snap(template.VDD_BAR[0] - template.NTAP_INNER[1])}u",
                           f"{template.BAR}u", gaps="left,right,top,bottom")
        rings.draw(layout, cell, ntap, half, template.NTAP_INNER[1], implants=False, metal=False)

    # outer-bar contacts under the rails, one centred on each site, so that a neighbour flipped
    # across the rail puts its own on the same spots and no partly overlapping pair forms a
    # ContBar
    contact = RULES["Cnt.a"]
    for site in range(sites):
        contact_x0 = snap(site * template.SITE_W + template.SITE_W / 2 - contact / 2)
        contact_x1 = snap(contact_x0 + contact)
        canvas.box("Cont.drawing", contact_x0, -contact / 2, contact_x1, contact / 2)
        canvas.box("Cont.drawing", contact_x0, snap(height - contact / 2), contact_x1,
                   snap(height + contact / 2))

    if solid:
        canvas.box("Activ.drawing", -half, -half, snap(width + half), template.PTAP_INNER[1])
        implant = RULES["pSD.c1"]
        canvas.box("pSD.drawing", -half - implant, -half - implant, snap(width + half + implant),
                   snap(template.PTAP_INNER[1] + implant))
        canvas.box("Activ.drawing", -half, template.NTAP_INNER[0], snap(width + half),
                   template.VDD_BAR[1])
    else:
        # pSD of the PMOS window
        canvas.box("pSD.drawing", template.SIDE_PSD, snap(template.NTAP_INNER[1] + RULES["pSD.d1"]),
                   snap(width - template.SIDE_PSD), snap(template.VDD_BAR[0] - RULES["pSD.d1"]))

    well = RULES["NW.e1"]
    canvas.box("NWell.drawing", snap(-half - well), template.NWELL_Y0, snap(width + half + well),
               template.NWELL_Y1)
    oxide = template.TGO_EXT
    canvas.box("ThickGateOx.drawing", -oxide, -oxide, snap(width + oxide), snap(height + oxide))

    # rails over the outer-bar contacts
    rail = template.RAIL_W / 2
    canvas.pin("VSS", 0, -rail, width, rail)
    canvas.pin("VDD", 0, snap(height - rail), width, snap(height + rail))
    canvas.box("prBoundary.boundary", 0, 0, width, height)
    return canvas


def series_gate_contacts(canvas, device, track_x, kind):
    """Contacts of a two-gate series device beside a riser on the output track at track_x: the
    first gate's at its left edge, the second's right of the riser's Via1 landing. Returns the
    riser (x0, x1) and the two contacts' x0."""
    contact, space = RULES["Cnt.a"], RULES["M1.b"]
    gate_a, gate_b = device["gates"]
    riser = (snap(track_x - contact / 2), snap(track_x + contact / 2))
    a_contact = snap(gate_a[0] + RULES["Cnt.d"])
    b_contact = snap(track_x + template.VIA1_LAND + space)
    if b_contact + contact > gate_b[1] - RULES["Cnt.d"] + TOLERANCE or \
            a_contact + contact > riser[0] - space + TOLERANCE:
        raise ValueError(f"{kind} gate contacts do not fit beside the Y riser")
    row = device["contact_row"]
    for x in (a_contact, b_contact):
        canvas.box("Cont.drawing", x, row[0], snap(x + contact), row[1])
    return riser, a_contact, b_contact


def input_strip(track_x, contact_x, pad, y_track_x, left):
    """(x0, x1) of an input's Metal1 strip from its gate contact at contact_x to the other row's
    pad, wide enough for its Via1 landing on track_x and clear of the Y landing on y_track_x (the
    strip lies left of Y when `left`)."""
    land, contact, space = template.VIA1_LAND, RULES["Cnt.a"], RULES["M1.b"]
    x0 = min(snap(track_x - land), contact_x, pad[0])
    x1 = max(snap(track_x + land), snap(contact_x + contact), pad[2])
    if left:
        return x0, min(x1, snap(y_track_x - land - space))
    return max(x0, snap(y_track_x + land + space)), x1
