"""The row template: site, height, rails, rings, device windows, wells and implants.

Every figure is derived from the layout-rule values in anvek/rules.py; doc/template.md states
them with the rule that sets each. y = 0 is the VSS edge, y = HEIGHT the VDD edge; x = 0 is the
cell's left side. Units: um.
"""
import numbers

from .rules import RULES as R


def snap(v):
    """Round to the 5 nm grid (values here are sums of grid values; this only removes float noise)."""
    return round(round(v / 0.005) * 0.005, 4)


SITE_NAME = "anvek_site"
SITE_W = 0.48            # Metal2 pitch of the kit's technology LEF (vertical, OFFSET 0)
TRACK_Y = 0.42           # Metal1 pitch of the kit's technology LEF (horizontal, OFFSET 0)
ROWS_N = 16              # height in Metal1 tracks, frozen by the template study (doc/template.md)
HEIGHT = snap(ROWS_N * TRACK_Y)

BAR = 0.30               # ring bar width: Cnt.a + 2 Cnt.c
RAIL_W = 0.48            # Metal1 rails, centred on the VSS and VDD edges
WN_MAX = 1.00            # widest NMOS finger the NMOS window holds
WP_MAX = 1.84            # widest PMOS finger the PMOS window holds

# Gap from a device's Activ to a ring bar on the side of its gate contacts: Cont on GatPoly
# Cnt.e from the Activ, the Cont (Cnt.a), GatPoly around it (Cnt.d), GatPoly to the bar's Activ
# (Gat.d).
PAD_GAP = snap(R["Cnt.e"] + R["Cnt.a"] + R["Cnt.d"] + R["Gat.d"])
# Gap from an NMOS gate to the ptap1 outer bar: the bar's pSD edge (pSD.c1) plus pSD.j1. At the
# PMOS top the gap is pSD.d1 + pSD.i1 (TOP_GAP), which check_height keeps.
GATE_GAP = snap(R["pSD.c1"] + R["pSD.j1"])
TOP_GAP = snap(R["pSD.d1"] + R["pSD.i1"])


def vdd_bar(height):
    """The ntap1 outer bar (y0, y1), centred on the VDD edge of a cell `height` high."""
    return snap(height - BAR / 2), snap(height + BAR / 2)


# y stack, from the VSS edge
VSS_BAR = (-BAR / 2, BAR / 2)                                                 # ptap1 outer bar
NMOS_WIN = (snap(VSS_BAR[1] + GATE_GAP), snap(VSS_BAR[1] + GATE_GAP + WN_MAX))  # gate region
PTAP_INNER = (snap(NMOS_WIN[1] + PAD_GAP), snap(NMOS_WIN[1] + PAD_GAP + BAR))   # ptap1 inner bar
NWELL_Y0 = snap(PTAP_INNER[1] + R["NW.f1"])                                    # NWell lower edge
NTAP_INNER = (snap(NWELL_Y0 + R["NW.e1"]), snap(NWELL_Y0 + R["NW.e1"] + BAR))  # ntap1 inner bar
PMOS_WIN = (snap(NTAP_INNER[1] + PAD_GAP), snap(NTAP_INNER[1] + PAD_GAP + WP_MAX))
VDD_BAR = vdd_bar(HEIGHT)                                                      # ntap1 outer bar
NWELL_Y1 = snap(VDD_BAR[1] + R["NW.e1"])                                       # past the VDD edge

# Side margins: the vertical bars are centred on the cell's sides. A gate lies pSD.j1 (pSD.i1)
# inside the bar's pSD edge; a diffusion edge lies pSD.d (NMOS, to the ptap1 pSD) or Act.b
# (PMOS, to the ntap1 bar; pSD.c to its own pSD edge) inside.
SIDE_PSD = snap(BAR / 2 + R["pSD.c1"])                    # pSD edge of a ptap1 side bar
NMOS_ACTIV_X0 = snap(SIDE_PSD + R["pSD.d"])               # least x of NMOS Activ
PMOS_ACTIV_X0 = snap(BAR / 2 + R["pSD.d1"] + R["pSD.c"])  # least x of PMOS Activ
GATE_X0 = snap(SIDE_PSD + R["pSD.j1"])                    # least x of a gate

# Ring contacts and ring Metal1 stay this far inside a cell's left and right sides: only Activ,
# pSD, NWell and ThickGateOx cross a side.
SIDE_KEEP = 0.09

# ThickGateOx covers the whole cell and reaches TGO.a past every Activ, also past the sides,
# so that abutted cells merge it.
TGO_EXT = snap(BAR / 2 + R["TGO.a"])                      # past each edge

# Metal1 tracks (y) and Metal2 tracks (x) that the router uses: y = TRACK_Y j, x = SITE_W k.


def track_x(k):
    return snap(k * SITE_W)


def track_y(j):
    return snap(j * TRACK_Y)


def check_height(rows_n=ROWS_N):
    """(fits, margin in um): whether the y stack fits a cell rows_n Metal1 tracks high, whose
    VDD bar is centred on its VDD edge. The PMOS window must end TOP_GAP below that bar."""
    if isinstance(rows_n, bool) or not isinstance(rows_n, numbers.Integral) or rows_n < 1:
        raise ValueError(f"rows_n: {rows_n!r} is not a whole number of tracks, 1 or more")
    margin = snap(vdd_bar(rows_n * TRACK_Y)[0] - (PMOS_WIN[1] + TOP_GAP))
    return margin >= 0, margin


FIGURES = {
    "site width": (SITE_W, "Metal2 pitch, technology LEF"),
    "height": (HEIGHT, f"{ROWS_N} Metal1 tracks of {TRACK_Y}"),
    "ring bar": (BAR, "Cnt.a + 2 Cnt.c"),
    "rail width": (RAIL_W, "one Metal1 track plus M1.b margin"),
    "NMOS window": (NMOS_WIN, "pSD.c1 + pSD.j1 from the VSS bar"),
    "ptap1 inner bar": (PTAP_INNER, "Cnt.e + Cnt.a + Cnt.d + Gat.d above the NMOS window"),
    "NWell lower edge": (NWELL_Y0, "NW.f1 above the ptap1 inner bar"),
    "ntap1 inner bar": (NTAP_INNER, "NW.e1 inside the NWell edge"),
    "PMOS window": (PMOS_WIN, "Cnt.e + Cnt.a + Cnt.d + Gat.d above the ntap1 inner bar"),
    "VDD bar": (VDD_BAR, "centred on the VDD edge"),
}
