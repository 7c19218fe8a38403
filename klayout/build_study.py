"""Write a template-study cell, drawn from its module outside library Anvek, to GDS.

Usage: python klayout/build_study.py CELL OUT.gds"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(HERE, ".."), HERE]

import klayout.db as db  # noqa: E402

from anvek.generators import nor2  # noqa: E402
from build_gds import DBU, save  # noqa: E402

STUDY = {
    "an_nor2_x1": nor2.draw_x1,
}


def build(name, out):
    if name not in STUDY:
        raise SystemExit(f"build_study: no study cell {name!r} (known: {', '.join(STUDY)})")
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    STUDY[name](layout, top)
    save(layout, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build(sys.argv[1], sys.argv[2])
