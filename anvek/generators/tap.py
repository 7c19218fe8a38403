from .. import template
from ..geom import contact_row, snap
from ..rules import RULES
from . import frame

SITES = 2


def draw(layout, cell):
    canvas = frame.draw(layout, cell, SITES, solid=True)
    width = frame.width_of(SITES)
    contact, space = RULES["Cnt.a"], RULES["Cnt.b"]
    enclosure, end_cap = RULES["Cnt.c"], RULES["M1.c1"]
    contact_x0 = snap(width / 2 - contact / 2)
    metal1_x0, metal1_x1 = snap(contact_x0 - end_cap), snap(contact_x0 + contact + end_cap)

    # ptap1 column, from Cnt.b above the rail's contacts
    y0, y1 = snap(template.BAR / 2 - enclosure + space), snap(template.PTAP_INNER[1] - enclosure)
    offsets = contact_row(y1 - y0, contact, space)
    for offset in offsets:
        canvas.box("Cont.drawing", contact_x0, snap(y0 + offset), snap(contact_x0 + contact),
                   snap(y0 + offset + contact))
    canvas.box("Metal1.drawing", metal1_x0, 0, metal1_x1,
               snap(y0 + offsets[-1] + contact + end_cap))

    # ntap1 column
    y0 = snap(template.NTAP_INNER[0] + enclosure)
    y1 = snap(template.HEIGHT - template.BAR / 2 + enclosure - space)
    offsets = contact_row(y1 - y0, contact, space)
    for offset in offsets:
        canvas.box("Cont.drawing", contact_x0, snap(y0 + offset), snap(contact_x0 + contact),
                   snap(y0 + offset + contact))
    canvas.box("Metal1.drawing", metal1_x0, snap(y0 + offsets[0] - end_cap), metal1_x1,
               template.HEIGHT)
