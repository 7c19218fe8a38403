"""Small drawing helpers on klayout.db: boxes in um on named kit layers."""
import klayout.db as db

from .layers import layer

DBU = 0.001


GRID = 0.005


def to_dbu(v):
    return int(round(v / DBU))


def snap(v):
    """Round to the 5 nm grid."""
    return round(round(v / GRID) * GRID, 4)


class Canvas:
    """Draws boxes, texts and pins into one cell of a layout, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._idx = {}

    def li(self, name):
        if name not in self._idx:
            ln, dt = layer(name)
            self._idx[name] = self.layout.layer(ln, dt)
        return self._idx[name]

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {name}: ({x0}, {y0}; {x1}, {y1})")
        b = db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
        self.cell.shapes(self.li(name)).insert(b)
        return b

    def region(self, name, region):
        self.cell.shapes(self.li(name)).insert(region)

    def text(self, name, label, x, y):
        t = db.Text(label, db.Trans(to_dbu(x), to_dbu(y)))
        self.cell.shapes(self.li(name)).insert(t)

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 drawing, Metal1 pin and a Metal1 text label at the shape's centre."""
        self.box("Metal1.drawing", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.text("Metal1.text", net, (x0 + x1) / 2, (y0 + y1) / 2)


def cont_row(n_span, a, b):
    """Positions (lower edges) of as many contacts of width a at space b as fit in n_span, centred.

    Returns a list of offsets from the span's start; empty when not even one fits.
    """
    n = int((n_span + b + 1e-9) // (a + b))
    if n < 1:
        return []
    used = n * a + (n - 1) * b
    start = (n_span - used) / 2
    # keep contacts on the 5 nm grid
    start = round(round(start / 0.005) * 0.005, 4)
    return [round(start + i * (a + b), 4) for i in range(n)]
