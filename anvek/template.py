"""The row template of Anvek's cells, in um: site, height, rails, rings, device windows, wells
and implants, each figure derived from the rule values in rules.py."""
import numbers

from .geom import snap
from .rules import RULES as R

SITE_NAME = "anvek_site"
SITE_W = 0.48            # Metal2 pitch, technology LEF
TRACK_Y = 0.42           # Metal1 pitch, technology LEF
ROWS_N = 16              # height in Metal1 tracks
HEIGHT = snap(ROWS_N * TRACK_Y)

BAR = snap(R["Cnt.a"] + 2 * R["Cnt.c"])   # ring bar width
RAIL_W = 0.48            # Metal1 rails on the VSS and VDD edges
WN_MAX = 1.00            # widest NMOS finger
WP_MAX = 1.84            # widest PMOS finger

# device Activ to the ring bar beyond its gate contacts
PAD_GAP = snap(R["Cnt.e"] + R["Cnt.a"] + R["Cnt.d"] + R["Gat.d"])
# NMOS gate to the ptap1 outer bar
GATE_GAP = snap(R["pSD.c1"] + R["pSD.j1"])
# PMOS gate to the ntap1 outer bar
TOP_GAP = snap(R["pSD.d1"] + R["pSD.i1"])


def vdd_bar(height):
    """(y0, y1) of the ntap1 outer bar, centred on the VDD edge."""
    return snap(height - BAR / 2), snap(height + BAR / 2)


# y stack: y = 0 at the VSS edge, y = HEIGHT at the VDD edge
VSS_BAR = (-BAR / 2, BAR / 2)                                                 # ptap1 outer bar
NMOS_WIN = (snap(VSS_BAR[1] + GATE_GAP), snap(VSS_BAR[1] + GATE_GAP + WN_MAX))  # gate region
PTAP_INNER = (snap(NMOS_WIN[1] + PAD_GAP), snap(NMOS_WIN[1] + PAD_GAP + BAR))   # ptap1 inner bar
NWELL_Y0 = snap(PTAP_INNER[1] + R["NW.f1"])                                    # NWell lower edge
NTAP_INNER = (snap(NWELL_Y0 + R["NW.e1"]), snap(NWELL_Y0 + R["NW.e1"] + BAR))  # ntap1 inner bar
PMOS_WIN = (snap(NTAP_INNER[1] + PAD_GAP), snap(NTAP_INNER[1] + PAD_GAP + WP_MAX))
VDD_BAR = vdd_bar(HEIGHT)                                                      # ntap1 outer bar
NWELL_Y1 = snap(VDD_BAR[1] + R["NW.e1"])                                       # past the VDD edge

# x margins: x = 0 at the left side, where the side bars are centred
SIDE_PSD = snap(BAR / 2 + R["pSD.c1"])                    # pSD edge of a ptap1 side bar
NMOS_ACTIV_X0 = snap(SIDE_PSD + R["pSD.d"])               # least x of NMOS Activ
PMOS_ACTIV_X0 = snap(BAR / 2 + R["pSD.d1"] + R["pSD.c"])  # least x of PMOS Activ
GATE_X0 = snap(SIDE_PSD + R["pSD.j1"])                    # least x of a gate

# ring Cont and Metal1 keep-out from a side: only Activ, pSD, NWell and ThickGateOx cross it
SIDE_KEEP = 0.09

# ThickGateOx past each cell edge, so that abutted cells merge it
TGO_EXT = snap(BAR / 2 + R["TGO.a"])

# Via1 landing on a Metal1 pin: the cut and its Metal1 enclosure (technology LEF)
VIA1_CUT = 0.19
VIA1_M1_ENCLOSURE = 0.01
VIA1_LAND = snap(VIA1_CUT / 2 + VIA1_M1_ENCLOSURE)   # half-width


# router tracks: Metal2 along x, Metal1 along y
def track_x(index):
    return snap(index * SITE_W)


def track_y(index):
    return snap(index * TRACK_Y)


def check_height(rows_n=ROWS_N):
    """(fits, margin in um) of the y stack in a cell rows_n Metal1 tracks high."""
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
