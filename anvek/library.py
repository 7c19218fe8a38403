import klayout.db as db

from .generators import aoi21, buf, fill, inv, nand2, nor2, tap, tie
from .primitives import hv_mos, rings

LIBRARY_NAME = "Anvek"

# row cells and their drawing functions
CELLS = {
    "an_inv_x1": inv.draw_x1,
    "an_inv_x2": inv.draw_x2,
    "an_inv_x4": inv.draw_x4,
    "an_nand2_x1": nand2.draw_x1,
    "an_nor2_x1": nor2.draw_x1,
    "an_aoi21_x1": aoi21.draw_x1,
    "an_buf_x4": buf.draw_x4,
    "an_buf_x16": buf.draw_x16,
    "an_tie": tie.draw_tie,
    "an_tap": tap.draw,
    "an_fill4": fill.draw_fill4,
    "an_fill1": fill.draw_fill1,
}


# primitive parameters are strings, as the kit's PCells and CDL write them
class _MOS(db.PCellDeclarationHelper):
    KIND = None

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "total width", default="1u")
        self.param("l", self.TypeString, "length", default=f"{hv_mos.L_MIN[self.KIND]}u")
        self.param("ng", self.TypeString, "gate fingers", default="1")
        self.param("m", self.TypeString, "multiplier", default="1")
        self.param("contacts", self.TypeString, "contacted diffusions: both, source, drain, none",
                   default="both")
        self.param("gate_contact", self.TypeString, "gate contact row: top, bottom", default="top")
        self.param("widths", self.TypeString, "finger widths such as '1u 0.65u', or w / ng each",
                   default="")

    def display_text_impl(self):
        return f"{self.KIND} w={self.w} l={self.l} ng={self.ng}"

    def produce_impl(self):
        device = hv_mos.parse(self.KIND, self.w, self.l, self.ng, self.m, self.contacts,
                              self.gate_contact, widths=self.widths)
        hv_mos.draw(self.layout, self.cell, device)


class HvNmos(_MOS):
    KIND = "sg13_hv_nmos"


class HvPmos(_MOS):
    KIND = "sg13_hv_pmos"


class _Ring(db.PCellDeclarationHelper):
    KIND = None

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeString, "inner width", default="2u")
        self.param("height", self.TypeString, "inner height", default="2u")
        self.param("bar", self.TypeString, "bar width", default="0.3u")
        self.param("gaps", self.TypeString, "bars without contacts: bottom, top, left, right",
                   default="")
        self.param("thick", self.TypeString, "inside ThickGateOx: 1 or 0", default="1")

    def display_text_impl(self):
        return f"{self.KIND}_ring {self.width} x {self.height}"

    def produce_impl(self):
        ring = rings.parse(self.KIND, self.width, self.height, self.bar, self.gaps, self.thick)
        rings.draw(self.layout, self.cell, ring)


class PtapRing(_Ring):
    KIND = "ptap1"


class NtapRing(_Ring):
    KIND = "ntap1"


def _cell_pcell(name, draw):
    class _Cell(db.PCellDeclarationHelper):
        def display_text_impl(self):
            return name

        def produce_impl(self):
            draw(self.layout, self.cell)

    _Cell.__name__ = name
    return _Cell


PCELLS = {
    "sg13_hv_nmos": HvNmos,
    "sg13_hv_pmos": HvPmos,
    "ptap1_ring": PtapRing,
    "ntap1_ring": NtapRing,
}
PCELLS.update({name: _cell_pcell(name, draw) for name, draw in CELLS.items()})


class AnvekLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Anvek: 3.3 V thick-oxide logic for IHP SG13G2"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_registered = None


def register():
    """Register the library once per process and return it."""
    global _registered
    if _registered is None:
        _registered = AnvekLibrary()
    return _registered
