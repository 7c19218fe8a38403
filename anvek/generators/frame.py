"""The frame that every row cell shares: tap rings, rails, wells, implants and boundary."""
from .. import template as T
from ..geom import Canvas, snap
from ..primitives import hv_mos, rings
from ..rules import RULES as R


def width_of(sites):
    return snap(sites * T.SITE_W)


def check_fingers(*devices):
    """Refuse a parsed hv_mos device whose finger is wider than its device window."""
    for device in devices:
        most = T.WN_MAX if device["kind"] == "sg13_hv_nmos" else T.WP_MAX
        if device["wf"] > most + 1e-9:
            raise ValueError(f"{device['kind']}: a finger of {device['wf']:g} um is wider than its "
                             f"device window ({most:g} um, row template)")


def place_devices(layout, cell, sites, nmos_params, pmos_params, nmos_x0, pmos_x0):
    """Draw the NMOS against the top of its window and the PMOS against the bottom of its own,
    each inside the side ring bars; return both drawn devices."""
    check_fingers(nmos_params, pmos_params)
    nmos = hv_mos.draw(layout, cell, nmos_params, nmos_x0, snap(T.NMOS_WIN[1] - nmos_params["wf"]),
                       implants=False)
    pmos = hv_mos.draw(layout, cell, pmos_params, pmos_x0, T.PMOS_WIN[0], implants=False)
    width = width_of(sites)
    for device, params, least in ((nmos, nmos_params, T.NMOS_ACTIV_X0),
                                  (pmos, pmos_params, T.PMOS_ACTIV_X0)):
        if device["activ"][0] < least - 1e-9 or device["gates"][0][0] < T.GATE_X0 - 1e-9 or \
                device["activ"][2] > width - least + 1e-9:
            raise ValueError(f"{params['kind']} runs into a side ring bar")
    return nmos, pmos


def draw(layout, cell, sites, solid=False):
    """Draw the frame of a row cell `sites` wide and return a Canvas on the cell.

    solid=True fills each ring's inside with its tie Activ, for tap and narrow fill cells. A cell
    narrower than two half bars plus Act.b has no ring inside: it is drawn solid.
    """
    canvas = Canvas(layout, cell)
    width = width_of(sites)
    height = T.HEIGHT
    half = T.BAR / 2
    inner_width = snap(width - T.BAR)
    narrow = inner_width < R["Act.b"] - 1e-9
    solid = solid or narrow

    if not narrow:
        # ptap1 ring: outer bar under VSS, inner bar above the NMOS window
        ptap = rings.parse("ptap1", f"{inner_width}u", f"{snap(T.PTAP_INNER[0] - half)}u",
                           f"{T.BAR}u", gaps="left,right,top,bottom")
        rings.draw(layout, cell, ptap, half, half, implants=True, metal=False)
        # ntap1 ring: inner bar below the PMOS window, outer bar under VDD
        ntap = rings.parse("ntap1", f"{inner_width}u", f"{snap(T.VDD_BAR[0] - T.NTAP_INNER[1])}u",
                           f"{T.BAR}u", gaps="left,right,top,bottom")
        rings.draw(layout, cell, ntap, half, T.NTAP_INNER[1], implants=False, metal=False)

    # Outer-bar contacts under the rails, one mid-site: a flipped neighbour across the rail puts
    # its own on the same spots (partly overlapping contacts would form a ContBar).
    cont = R["Cnt.a"]
    for site in range(sites):
        cont_x0 = snap(site * T.SITE_W + T.SITE_W / 2 - cont / 2)
        canvas.box("Cont.drawing", cont_x0, -cont / 2, snap(cont_x0 + cont), cont / 2)
        canvas.box("Cont.drawing", cont_x0, snap(height - cont / 2), snap(cont_x0 + cont),
                   snap(height + cont / 2))

    if solid:
        canvas.box("Activ.drawing", -half, -half, snap(width + half), T.PTAP_INNER[1])
        psd = R["pSD.c1"]
        canvas.box("pSD.drawing", -half - psd, -half - psd, snap(width + half + psd),
                   snap(T.PTAP_INNER[1] + psd))
        canvas.box("Activ.drawing", -half, T.NTAP_INNER[0], snap(width + half), T.VDD_BAR[1])
    else:
        # pSD of the PMOS window
        canvas.box("pSD.drawing", T.SIDE_PSD, snap(T.NTAP_INNER[1] + R["pSD.d1"]),
                   snap(width - T.SIDE_PSD), snap(T.VDD_BAR[0] - R["pSD.d1"]))

    well = R["NW.e1"]
    canvas.box("NWell.drawing", snap(-half - well), T.NWELL_Y0, snap(width + half + well),
               T.NWELL_Y1)
    oxide = T.TGO_EXT
    canvas.box("ThickGateOx.drawing", -oxide, -oxide, snap(width + oxide), snap(height + oxide))
    # rails over the outer-bar contacts
    rail = T.RAIL_W / 2
    canvas.pin("VSS", 0, -rail, width, rail)
    canvas.pin("VDD", 0, snap(height - rail), width, snap(height + rail))
    canvas.box("prBoundary.boundary", 0, 0, width, height)
    return canvas
