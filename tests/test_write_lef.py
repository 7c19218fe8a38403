"""klayout/write_lef.py, run as the Makefile runs it, on GDS built in a tmp dir."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from anvek.layers import layer
from anvek.rules import GRID
from lay import ROOT, load_script, read_gds, region, um

SCRIPT = ROOT / "klayout" / "write_lef.py"
CASES = ROOT / "tests" / "cases"
INV_CDL = ROOT / "cells" / "an_inv_x1" / "an_inv_x1.cdl"
EXTRACTED_INVERTER = ROOT / "build" / "extracted" / "an_inv_x1.spice"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def pin_blocks(lef):
    return {m.group(1): m.group(2) for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", lef, re.M | re.S)}


def test_inv(built, tmp_path):
    outs = [tmp_path / "a.lef", tmp_path / "b.lef"]
    for out in outs:
        result = run("an_inv_x1", built["an_inv_x1"], INV_CDL, out)
        assert result.returncode == 0, result.stderr
    assert outs[0].read_bytes() == outs[1].read_bytes(), "two runs differ"
    lef = outs[0].read_text()
    assert re.search(r"^MACRO an_inv_x1\n", lef, re.M) and re.search(r"^END an_inv_x1\n", lef, re.M)
    assert "  SIZE 1.920 BY 6.720 ;\n" in lef
    assert "  SITE anvek_site ;\n" in lef
    pins = pin_blocks(lef)
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    assert "DIRECTION INPUT ;" in pins["A"] and "USE SIGNAL ;" in pins["A"]
    assert "DIRECTION OUTPUT ;" in pins["Y"] and "USE SIGNAL ;" in pins["Y"]
    assert "USE POWER ;" in pins["VDD"] and "USE GROUND ;" in pins["VSS"]
    for net, body in pins.items():
        assert "LAYER Metal1 ;" in body and re.search(r"RECT -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} ;", body), net
    assert re.search(r"^  OBS\n    LAYER Metal1 ;\n(      RECT .*\n)+  END\n", lef, re.M)
    assert lef.rstrip().endswith("END LIBRARY")


def antenna(body, keyword):
    """The area of a PIN block's antenna field, or None; the field must name Metal1."""
    found = re.findall(rf"^    {keyword} (\S+) LAYER Metal1 ;$", body, re.M)
    assert len(found) <= 1, body
    return float(found[0]) if found else None


# an_inv_x1 as drawn, um: W and L of each gate (NMOS, PMOS), and W and length of each drain
INV_GATES = [(0.65, 0.45), (1.84, 0.40)]
INV_DRAINS = [(0.65, 0.34), (1.84, 0.34)]


def test_inv_antenna(built, tmp_path):
    layout, cell = read_gds(built["an_inv_x1"], "an_inv_x1")
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    drawn = sorted((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
                   for box in (polygon.bbox() for polygon in gates.each()))
    assert drawn == INV_GATES
    out = tmp_path / "inv.lef"
    result = run("an_inv_x1", built["an_inv_x1"], INV_CDL, out)
    assert result.returncode == 0, result.stderr
    pins = pin_blocks(out.read_text())
    # 0.65 x 0.45 + 1.84 x 0.40 = 0.2925 + 0.736
    assert antenna(pins["A"], "ANTENNAGATEAREA") == pytest.approx(1.0285, abs=1e-6)
    assert sum(w * l for w, l in INV_GATES) == pytest.approx(1.0285, abs=1e-6)
    # 0.65 x 0.34 + 1.84 x 0.34 = 0.221 + 0.6256
    assert antenna(pins["Y"], "ANTENNADIFFAREA") == pytest.approx(0.8466, abs=1e-6)
    assert sum(w * l for w, l in INV_DRAINS) == pytest.approx(0.8466, abs=1e-6)
    assert antenna(pins["A"], "ANTENNADIFFAREA") is None and antenna(pins["Y"], "ANTENNAGATEAREA") is None
    for net in ("VDD", "VSS"):
        assert "ANTENNA" not in pins[net], net


def test_inv_antenna_extracted(built, tmp_path):
    # second source: the extracted netlist's gates and drains
    gate = drain = 0.0
    for line in EXTRACTED_INVERTER.read_text().splitlines():
        if line.startswith("X"):
            nodes = line.split()[1:5]
            size = dict(item.split("=") for item in line.split()[6:])
            if nodes[1] == "A":
                gate += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
            if nodes[0] == "Y":
                drain += float(size["ad"].rstrip("p"))
            if nodes[2] == "Y":
                drain += float(size["as"].rstrip("p"))
    assert gate and drain, f"no devices on A or Y in {EXTRACTED_INVERTER}"
    out = tmp_path / "inv.lef"
    result = run("an_inv_x1", built["an_inv_x1"], INV_CDL, out)
    assert result.returncode == 0, result.stderr
    pins = pin_blocks(out.read_text())
    assert antenna(pins["A"], "ANTENNAGATEAREA") == pytest.approx(gate, abs=1e-6)
    assert antenna(pins["Y"], "ANTENNADIFFAREA") == pytest.approx(drain, abs=1e-6)


def test_site(tmp_path):
    out = tmp_path / "site.lef"
    result = run("--site", out)
    assert result.returncode == 0, result.stderr
    assert "SITE anvek_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 6.720 ;\nEND anvek_site\n" in out.read_text()


def edited(built, tmp_path, edit):
    """A copy of an_inv_x1's GDS with edit(layout, cell) applied."""
    layout, cell = read_gds(built["an_inv_x1"], "an_inv_x1")
    edit(layout, cell)
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def texts(layout, cell):
    return cell.shapes(layout.layer(*layer("Metal1.text")))


def set_label(name, new_name, x, y):
    """An edit that replaces label `name` by `new_name` at (x, y) um."""
    def edit(layout, cell):
        for shape in texts(layout, cell).each():
            if shape.is_text() and shape.text.string == name:
                shape.text = db.Text(new_name, db.Trans(um(x), um(y)))
    return edit


def drop_label_a(layout, cell):
    for shape in list(texts(layout, cell).each()):
        if shape.is_text() and shape.text.string == "A":
            texts(layout, cell).erase(shape)


def add_label_b(layout, cell):
    texts(layout, cell).insert(db.Text("B", db.Trans(um(0.938), um(2.0))))


def drop_layer(name):
    """An edit that erases kit layer `name`."""
    def edit(layout, cell):
        cell.shapes(layout.layer(*layer(name))).clear()
    return edit


def cut_poly_a(layout, cell):
    # GatPoly broken between A's contacts and its gates
    shapes = cell.shapes(layout.layer(*layer("GatPoly")))
    poly = db.Region(shapes) - db.Region([db.Box(um(0.6), um(1.59), um(1.2), um(1.64)),
                                          db.Box(um(0.6), um(4.24), um(1.2), um(4.29))])
    shapes.clear()
    shapes.insert(poly)


def thin_pmos(layout, cell):
    # ThickGateOx over the NMOS half only
    shapes = cell.shapes(layout.layer(*layer("ThickGateOx")))
    shapes.clear()
    shapes.insert(db.Box(um(-0.42), um(-0.42), um(2.34), um(2.59)))


def drop_boundary(layout, cell):
    cell.shapes(layout.layer(*layer("prBoundary.boundary"))).clear()


def shift_boundary(dx, dy):
    """An edit that moves the prBoundary by (dx, dy) um."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*layer("prBoundary.boundary")))
        for shape in shapes.each():
            shape.box = shape.box.moved(um(dx), um(dy))
    return edit


def add_slanted_metal(layout, cell):
    points = [db.Point(um(x), um(y)) for x, y in [(0.3, 2.5), (0.6, 2.5), (0.6, 2.8)]]
    cell.shapes(layout.layer(*layer("Metal1.drawing"))).insert(db.Polygon(points))


# no Metal1 here
EMPTY = db.Box(um(0.15), um(2.9), um(0.3), um(3.1))


def add_pin(layout, cell, box, drawing=False):
    cell.shapes(layout.layer(*layer("Metal1.pin"))).insert(box)
    if drawing:
        cell.shapes(layout.layer(*layer("Metal1.drawing"))).insert(box)


def pin_a_past_drawing(layout, cell):
    # one grid step past drawing
    label = next(text.text.trans.disp for text in texts(layout, cell).each() if text.text.string == "A")
    pin = next(shape.box for shape in cell.shapes(layout.layer(*layer("Metal1.pin"))).each()
               if shape.box.contains(label))
    add_pin(layout, cell, db.Box(pin.left - um(GRID), pin.bottom, pin.left, pin.top))


def pin_a_on_no_drawing(layout, cell):
    add_pin(layout, cell, EMPTY)
    set_label("A", "A", EMPTY.center().x / 1000, EMPTY.center().y / 1000)(layout, cell)


def stray_pin_on_no_drawing(layout, cell):
    add_pin(layout, cell, EMPTY)


def stray_pin_on_drawing(layout, cell):
    add_pin(layout, cell, EMPTY, drawing=True)


GDS_EDITS = {
    "label_on_no_pin": set_label("A", "A", 0.2, 3.0),
    "two_labels_one_pin": set_label("Y", "Y", 0.925, 3.5),
    "label_renamed": set_label("A", "IN", 0.938, 2.94),
    "label_extra": add_label_b,
    "label_missing": drop_label_a,
    "no_boundary": drop_boundary,
    "boundary_off_x": shift_boundary(GRID, 0),
    "boundary_off_y": shift_boundary(0, -GRID),
    "slanted_metal": add_slanted_metal,
    "pin_a_past_drawing": pin_a_past_drawing,
    "pin_a_on_no_drawing": pin_a_on_no_drawing,
    "stray_pin_on_no_drawing": stray_pin_on_no_drawing,
    "stray_pin_on_drawing": stray_pin_on_drawing,
    "no_thick_oxide": drop_layer("ThickGateOx"),
    "no_cont": drop_layer("Cont"),
    "no_gatpoly": drop_layer("GatPoly"),
    "poly_cut_from_a": cut_poly_a,
    "thin_pmos": thin_pmos,
}
CDL_CASES = ("no_pininfo", "pininfo_lacks_y", "pininfo_no_direction", "continued_ports_lack_pininfo",
             "pininfo_swapped", "pininfo_y_input")
LABELS_DIFFER = r"labels \[.*\] differ from CDL ports \['A', 'VDD', 'VSS', 'Y'\]"


@pytest.mark.parametrize("case, message", [
    ("no_pininfo", r"\*\.PININFO lacks A Y VDD VSS"),
    ("pininfo_lacks_y", r"\*\.PININFO lacks Y$"),
    ("pininfo_no_direction", r"pin A has no direction"),
    ("continued_ports_lack_pininfo", r"\*\.PININFO lacks VDD VSS$"),
    ("label_on_no_pin", r"label A lies on no Metal1 pin shape"),
    ("label_renamed", LABELS_DIFFER),
    ("label_extra", LABELS_DIFFER),
    ("label_missing", LABELS_DIFFER),
    ("no_boundary", r"needs one prBoundary box"),
    ("boundary_off_x", r"prBoundary must start at the origin"),
    ("boundary_off_y", r"prBoundary must start at the origin"),
    ("no_cell", r"has no cell an_inv_x1"),
    ("slanted_metal", r"not Manhattan"),
    ("two_labels_one_pin", r"pin Y shares a Metal1 pin shape"),
    ("pin_a_past_drawing", r"pin A is not all on Metal1 drawing"),
    ("pin_a_on_no_drawing", r"pin A is not all on Metal1 drawing"),
    ("stray_pin_on_no_drawing", r"a Metal1 pin shape off Metal1 drawing"),
    ("stray_pin_on_drawing", r"a Metal1 pin shape under no label"),
    ("no_thick_oxide", r"no ThickGateOx.drawing shapes"),
    ("no_cont", r"no Cont.drawing shapes"),
    ("no_gatpoly", r"no GatPoly.drawing shapes"),
    ("poly_cut_from_a", r"input A reaches no gate$"),
    ("thin_pmos", r"a gate outside ThickGateOx"),
    ("pininfo_swapped", r"output A reaches no source or drain diffusion$"),
    ("pininfo_y_input", r"input Y reaches no gate$"),
])
def test_refused(built, tmp_path, case, message):
    gds, cdl = built["an_inv_x1"], INV_CDL
    if case in CDL_CASES:
        cdl = CASES / f"{case}.cdl"
    elif case == "no_cell":
        gds = built["an_tap"]
    else:
        gds = edited(built, tmp_path, GDS_EDITS[case])
    out = tmp_path / "out.lef"
    result = run("an_inv_x1", gds, cdl, out)
    assert result.returncode != 0
    assert re.search(rf"^write_lef: .*{message}", result.stderr, re.M), result.stderr
    assert not out.exists() and not (tmp_path / "out.lef.tmp").exists()


@pytest.mark.parametrize("case", ["continued_lines", "pininfo_lines"])
def test_continued_cdl(built, tmp_path, case):
    # split header, same LEF
    outs = {}
    for name, cdl in (("one_line", INV_CDL), (case, CASES / f"{case}.cdl")):
        outs[name] = tmp_path / f"{name}.lef"
        result = run("an_inv_x1", built["an_inv_x1"], cdl, outs[name])
        assert result.returncode == 0, result.stderr
    assert outs[case].read_text() == outs["one_line"].read_text()


def test_pininfo_reader(tmp_path):
    write_lef = load_script("write_lef")
    ports, info = write_lef.pininfo(CASES / "continued_lines.cdl", "an_inv_x1")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert info == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    # '*+' after another comment
    cdl = tmp_path / "stray.cdl"
    cdl.write_text(".SUBCKT an_inv_x1 A Y VDD VSS\n*.PININFO A:I Y:O\n* note\n*+ VDD:B VSS:B\n"
                   "MN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1\n.ENDS\n")
    with pytest.raises(SystemExit, match=r"\*\.PININFO lacks VDD VSS$"):
        write_lef.pininfo(cdl, "an_inv_x1")
