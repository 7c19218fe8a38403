"""Tap cell, LEF CLASS CORE WELLTAP: an_tap. Both rings are filled with their tie Activ, each
tied to its rail by a column of contacts down the middle."""
from .. import template as T
from ..geom import cont_row, snap
from ..rules import RULES as R
from . import frame

SITES = 2


def draw(layout, cell):
    canvas = frame.draw(layout, cell, SITES, solid=True)
    width = frame.width_of(SITES)
    cont, space, enclosure, end_cap = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"], R["M1.c1"]
    cont_x0 = snap(width / 2 - cont / 2)
    m1_x0, m1_x1 = snap(cont_x0 - end_cap), snap(cont_x0 + cont + end_cap)
    # ptap1 column, from Cnt.b above the rail's contacts
    y0, y1 = snap(T.BAR / 2 - enclosure + space), snap(T.PTAP_INNER[1] - enclosure)
    offsets = cont_row(y1 - y0, cont, space)
    for offset in offsets:
        canvas.box("Cont.drawing", cont_x0, snap(y0 + offset), snap(cont_x0 + cont),
                   snap(y0 + offset + cont))
    canvas.box("Metal1.drawing", m1_x0, 0, m1_x1, snap(y0 + offsets[-1] + cont + end_cap))
    # ntap1 column
    y0, y1 = snap(T.NTAP_INNER[0] + enclosure), snap(T.HEIGHT - T.BAR / 2 + enclosure - space)
    offsets = cont_row(y1 - y0, cont, space)
    for offset in offsets:
        canvas.box("Cont.drawing", cont_x0, snap(y0 + offset), snap(cont_x0 + cont),
                   snap(y0 + offset + cont))
    canvas.box("Metal1.drawing", m1_x0, snap(y0 + offsets[0] - end_cap), m1_x1, T.HEIGHT)
