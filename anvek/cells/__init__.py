"""Row cells, one module per family. CELLS maps each cell name to its drawing function."""
from . import inv, tap

CELLS = {
    "an_inv_x1": inv.draw_x1,
    "an_tap": tap.draw,
}
