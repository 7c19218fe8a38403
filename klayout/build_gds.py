"""Write build/gds/CELL.gds: the cell PCell of library Anvek, flattened into one top cell named as
the cell.  Usage: python klayout/build_gds.py CELL OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from anvek import library  # noqa: E402


def build(name, out):
    library.register()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    pc = ly.create_cell(name, library.LIBRARY_NAME, {})
    if pc is None:
        raise SystemExit(f"build_gds: no cell {name!r} in library {library.LIBRARY_NAME}")
    errors = [shape.text.string for shape in pc.shapes(ly.error_layer()).each() if shape.is_text()]
    if errors:
        raise SystemExit(f"build_gds: {name} was not drawn: " + "; ".join(errors))
    top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    top.flatten(True)
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    save(ly, out)


def save(ly, out):
    """Write the layout without PCell context, through a temporary file."""
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    tmp = out + ".tmp"
    ly.write(tmp, opt)
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build(sys.argv[1], sys.argv[2])
