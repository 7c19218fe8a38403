"""klayout/write_lef.py, run as the Makefile runs it, on GDS built in a tmp dir."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from anvek.layers import layer
from lay import ROOT, read_gds, um

SCRIPT = ROOT / "klayout" / "write_lef.py"
CASES = ROOT / "tests" / "cases"
INV_CDL = ROOT / "cells" / "an_inv_x1" / "an_inv_x1.cdl"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def pin_blocks(lef):
    return {m.group(1): m.group(2) for m in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", lef, re.M | re.S)}


def test_inv(built, tmp_path):
    outs = [tmp_path / "a.lef", tmp_path / "b.lef"]
    for out in outs:
        r = run("an_inv_x1", built["an_inv_x1"], INV_CDL, out)
        assert r.returncode == 0, r.stderr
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


def test_site(tmp_path):
    out = tmp_path / "site.lef"
    r = run("--site", out)
    assert r.returncode == 0, r.stderr
    assert "SITE anvek_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 6.720 ;\nEND anvek_site\n" in out.read_text()


def edited(built, tmp_path, edit):
    """A copy of an_inv_x1's GDS with edit(layout, cell) applied."""
    ly, cell = read_gds(built["an_inv_x1"], "an_inv_x1")
    edit(ly, cell)
    path = tmp_path / "edited.gds"
    ly.write(str(path))
    return path


def move_label_a(ly, cell):
    shapes = cell.shapes(ly.layer(*layer("Metal1.text")))
    for s in shapes.each():
        if s.is_text() and s.text.string == "A":
            s.text = db.Text("A", db.Trans(um(0.2), um(3.0)))


def drop_boundary(ly, cell):
    cell.shapes(ly.layer(*layer("prBoundary.boundary"))).clear()


def add_slanted_metal(ly, cell):
    pts = [db.Point(um(x), um(y)) for x, y in [(0.3, 2.5), (0.6, 2.5), (0.6, 2.8)]]
    cell.shapes(ly.layer(*layer("Metal1.drawing"))).insert(db.Polygon(pts))


def label_y_on_pin_a(ly, cell):
    shapes = cell.shapes(ly.layer(*layer("Metal1.text")))
    for s in shapes.each():
        if s.is_text() and s.text.string == "Y":
            s.text = db.Text("Y", db.Trans(um(0.925), um(3.5)))


@pytest.mark.parametrize("case, message", [
    ("no_pininfo", r"\*\.PININFO lacks A Y VDD VSS"),
    ("pininfo_lacks_y", r"\*\.PININFO lacks Y$"),
    ("pininfo_no_direction", r"pin A has no direction"),
    ("label_on_no_pin", r"label A lies on no Metal1 pin shape"),
    ("no_boundary", r"needs one prBoundary box"),
    ("no_cell", r"has no cell an_inv_x1"),
    ("slanted_metal", r"not Manhattan"),
    ("two_labels_one_pin", r"pin Y shares a Metal1 pin shape"),
])
def test_refused(built, tmp_path, case, message):
    gds, cdl = built["an_inv_x1"], INV_CDL
    if case in ("no_pininfo", "pininfo_lacks_y", "pininfo_no_direction"):
        cdl = CASES / f"{case}.cdl"
    elif case == "label_on_no_pin":
        gds = edited(built, tmp_path, move_label_a)
    elif case == "no_boundary":
        gds = edited(built, tmp_path, drop_boundary)
    elif case == "no_cell":
        gds = built["an_tap"]
    elif case == "slanted_metal":
        gds = edited(built, tmp_path, add_slanted_metal)
    elif case == "two_labels_one_pin":
        gds = edited(built, tmp_path, label_y_on_pin_a)
    out = tmp_path / "out.lef"
    r = run("an_inv_x1", gds, cdl, out)
    assert r.returncode != 0
    assert re.search(rf"^write_lef: .*{message}", r.stderr, re.M), r.stderr
    assert not out.exists() and not (tmp_path / "out.lef.tmp").exists()
