"""Write a row cell of library Anvek to GDS, flattened into one top cell named as the cell.

Usage: python klayout/build_gds.py CELL OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from anvek import library  # noqa: E402

DBU = 0.001


def build(name, out):
    library.register()
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    variant = layout.create_cell(name, library.LIBRARY_NAME, {})
    if variant is None:
        raise SystemExit(f"build_gds: no cell {name!r} in library {library.LIBRARY_NAME}")
    errors = [shape.text.string for shape in variant.shapes(layout.error_layer()).each() if shape.is_text()]
    if errors:
        raise SystemExit(f"build_gds: {name} was not drawn: " + "; ".join(errors))
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)
    save(layout, out)


def save(layout, out):
    """Write the layout without PCell context, through a temporary file."""
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    partial = out + ".tmp"
    layout.write(partial, options)
    os.replace(partial, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    build(sys.argv[1], sys.argv[2])
