"""Write the GDS of a cell of the template study (design review R5), drawn straight from its
module, not from library Anvek, where it is not registered yet; one top cell named as the cell.
Usage: python klayout/build_study.py CELL OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from anvek.cells import aoi21, nor2  # noqa: E402
from build_gds import save  # noqa: E402

STUDY = {
    "an_nor2_x1": nor2.draw_x1,
    "an_aoi21_x1": aoi21.draw_x1,
}


def build(name, out):
    if name not in STUDY:
        raise SystemExit(f"build_study: no study cell {name!r} (known: {', '.join(STUDY)})")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    STUDY[name](ly, top)
    save(ly, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build(sys.argv[1], sys.argv[2])
