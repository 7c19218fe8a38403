import klayout.db as db

from .layers import layer
from .rules import GRID

DBU = 0.001

# slack in um when comparing lengths that were snapped to the grid
TOLERANCE = 1e-9


def to_dbu(value):
    return int(round(value / DBU))


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """Boxes, texts and pins in um, drawn into one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._indices = {}

    def layer_index(self, name):
        if name not in self._indices:
            number, datatype = layer(name)
            self._indices[name] = self.layout.layer(number, datatype)
        return self._indices[name]

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {name}: ({x0}, {y0}; {x1}, {y1})")
        box = db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
        self.cell.shapes(self.layer_index(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.layer_index(name)).insert(region)

    def text(self, name, label, x, y):
        text = db.Text(label, db.Trans(to_dbu(x), to_dbu(y)))
        self.cell.shapes(self.layer_index(name)).insert(text)

    def pin(self, net, x0, y0, x1, y1):
        """Metal1 drawing and pin, labelled with the net at the centre."""
        self.box("Metal1.drawing", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.text("Metal1.text", net, (x0 + x1) / 2, (y0 + y1) / 2)


def contact_row(span, width, space):
    """Offsets from the span's start of as many contacts as fit in it, centred; [] if none fits."""
    count = int((span + space + TOLERANCE) // (width + space))
    if count < 1:
        return []
    used = count * width + (count - 1) * space
    start = snap((span - used) / 2)
    return [round(start + index * (width + space), 4) for index in range(count)]
