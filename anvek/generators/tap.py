"""an_tap: a contacted tap column two sites wide (LEF CLASS CORE WELLTAP), for flows that insert
taps. Both rings are filled solid with their tie Activ; a column of contacts down the middle of
each ties it to its rail on Metal1."""
from .. import template as T
from ..geom import cont_row
from ..rules import RULES as R
from . import frame

SITES = 2
_r = T.snap


def draw(layout, cell):
    cv = frame.draw(layout, cell, SITES, solid=True)
    W = frame.width_of(SITES)
    a, s, c = R["Cnt.a"], R["Cnt.b"], R["Cnt.c"]
    cx = _r(W / 2 - a / 2)
    # ptap1 column: Cnt.b above the rail's contacts, up to Cnt.c inside the top of the solid tie
    y0, y1 = _r(T.BAR / 2 - c + s), _r(T.PTAP_INNER[1] - c)
    ys = cont_row(y1 - y0, a, s)
    for o in ys:
        cv.box("Cont.drawing", cx, _r(y0 + o), _r(cx + a), _r(y0 + o + a))
    cv.box("Metal1.drawing", _r(cx - 0.05), 0, _r(cx + a + 0.05), _r(y0 + ys[-1] + a + R["M1.c1"]))
    # ntap1 column
    y0, y1 = _r(T.NTAP_INNER[0] + c), _r(T.HEIGHT - T.BAR / 2 + c - s)
    ys = cont_row(y1 - y0, a, s)
    for o in ys:
        cv.box("Cont.drawing", cx, _r(y0 + o), _r(cx + a), _r(y0 + o + a))
    cv.box("Metal1.drawing", _r(cx - 0.05), _r(y0 + ys[0] - R["M1.c1"]), _r(cx + a + 0.05), T.HEIGHT)
