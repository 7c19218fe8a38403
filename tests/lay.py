"""Small readers of drawn layouts for the tests: regions of kit layers, labels, scripts."""
import importlib.util
from pathlib import Path

import klayout.db as db

from anvek.layers import layer

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


def um(value):
    """um to database units."""
    return int(round(value / DBU))


def load_script(name):
    """A script of klayout/ (build_gds, write_lef) as a module."""
    path = ROOT / "klayout" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"anvek_script_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_gds(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    return layout, cell


def build_cells(script, names, out):
    """{name: GDS path}: each cell built by klayout/SCRIPT.py's build() into folder out."""
    build = load_script(script).build
    paths = {}
    for name in names:
        paths[name] = out / f"{name}.gds"
        build(name, str(paths[name]))
    return paths


def open_cell(path, name):
    """(name, layout, cell, prBoundary box) of a built row cell; it must have one prBoundary."""
    layout, cell = read_gds(path, name)
    boundary = region(layout, cell, "prBoundary.boundary")
    assert boundary.count() == 1, f"{name}: no single prBoundary"
    return name, layout, cell, boundary.bbox()


def region(layout, cell, name):
    """The merged shapes of kit layer `name` in cell and below it."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer(name)))).merged()


def labels(layout, cell, name="Metal1.text"):
    """[(text, Point)] on a text layer, in the cell's coordinates."""
    out = []
    for item in cell.begin_shapes_rec(layout.layer(*layer(name))):
        shape = item.shape()
        if shape.is_text():
            out.append((shape.text.string, item.trans() * db.Point(shape.text.x, shape.text.y)))
    return out


def pin_shapes(layout, cell):
    """{net: Region}: the Metal1.pin polygons under each Metal1.text label."""
    pins = region(layout, cell, "Metal1.pin")
    out = {}
    for net, point in labels(layout, cell):
        shapes = out.setdefault(net, db.Region())
        for polygon in pins.each():
            if polygon.inside(point):
                shapes.insert(polygon)
    return out


def drawn_layers(layout, cell):
    """{(layer, datatype): Region} of every layer with shapes in cell (texts left out)."""
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index))
        if not shapes.is_empty():
            out[(info.layer, info.datatype)] = shapes.merged()
    return out
