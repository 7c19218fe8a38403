"""Small readers of drawn layouts for the tests: regions of kit layers, labels, scripts."""
import importlib.util
from pathlib import Path

import klayout.db as db

from anvek.layers import layer

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001


def um(v):
    """um to database units (1 nm)."""
    return int(round(v / DBU))


def load_script(name):
    """A script of klayout/ (build_gds, write_lef) as a module."""
    path = ROOT / "klayout" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"anvek_script_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def read_gds(path, name):
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    return ly, cell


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
    ly, cell = read_gds(path, name)
    bnd = region(ly, cell, "prBoundary.boundary")
    assert bnd.count() == 1, f"{name}: no single prBoundary"
    return name, ly, cell, bnd.bbox()


def region(ly, cell, name):
    """The merged shapes of kit layer `name` in cell and below it."""
    r = db.Region(cell.begin_shapes_rec(ly.layer(*layer(name))))
    return r.merged()


def labels(ly, cell, name="Metal1.text"):
    """[(text, Point)] on a text layer, in the cell's coordinates."""
    out = []
    for it in cell.begin_shapes_rec(ly.layer(*layer(name))):
        s = it.shape()
        if s.is_text():
            out.append((s.text.string, it.trans() * db.Point(s.text.x, s.text.y)))
    return out


def pin_shapes(ly, cell):
    """{net: Region}: the Metal1.pin polygons under each Metal1.text label."""
    pins = region(ly, cell, "Metal1.pin")
    out = {}
    for net, pt in labels(ly, cell):
        r = out.setdefault(net, db.Region())
        for poly in pins.each():
            if poly.inside(pt):
                r.insert(poly)
    return out


def drawn_layers(ly, cell):
    """{(layer, datatype): Region} of every layer with shapes in cell (texts left out)."""
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            out[(info.layer, info.datatype)] = r.merged()
    return out
