"""klayout/check_ties.py, the own check that stands in for the ring-contact fault (signoff's lvs
does not judge a row cell's own ties). Synthetic layouts are drawn here into tmp folders."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "klayout"))
import build_gds  # noqa: E402
import check_ties  # noqa: E402

from anvek.layers import layer  # noqa: E402


def _um(v):
    return int(round(v * 1000))


def tie_cell(path, length=1.0, ptap_net="VSS", ptap_m1=True, ntap_cont=True):
    """A P+ bar (in pSD) and an N+ bar (in NWell), each 0.3 wide; one contact at the left end
    of each; Metal1 over each contact labelled as a rail."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("ties")

    def box(name, x0, y0, x1, y1):
        c.shapes(ly.layer(*layer(name))).insert(db.Box(_um(x0), _um(y0), _um(x1), _um(y1)))

    def label(net, x, y):
        c.shapes(ly.layer(*layer("Metal1.text"))).insert(db.Text(net, db.Trans(_um(x), _um(y))))

    # substrate tie at y = 0, NWell tie at y = 5
    box("Activ.drawing", 0, -0.15, length, 0.15)
    box("pSD.drawing", -0.03, -0.18, length + 0.03, 0.18)
    box("Cont.drawing", 0.07, -0.08, 0.23, 0.08)
    box("Metal1.drawing", 0.02, -0.15, 0.28 if ptap_m1 else 0.02 + 0.26, 0.15)
    if ptap_m1:
        label(ptap_net, 0.15, 0)
    else:  # the rail's label sits on metal that does not reach the contact
        box("Metal1.drawing", 2.0, -0.15, 2.5, 0.15)
        label(ptap_net, 2.25, 0)
    box("Activ.drawing", 0, 4.85, 1.0, 5.15)
    box("NWell.drawing", -0.62, 4.23, 1.62, 5.77)
    if ntap_cont:
        box("Cont.drawing", 0.07, 4.92, 0.23, 5.08)
    box("Metal1.drawing", 0.02, 4.85, 0.28, 5.15)
    label("VDD", 0.15, 5.0)
    if ptap_net == "VDD":
        box("Metal1.drawing", 3.0, -0.15, 3.5, 0.15)
        label("VSS", 3.25, 0)
    ly.write(str(path))
    return str(path)


def test_built_cells_pass(tmp_path):
    for name in ("an_inv_x1", "an_tap"):
        gds = str(tmp_path / f"{name}.gds")
        build_gds.build(name, gds)
        ok, lines = check_ties.check_cell(gds)
        assert ok, lines


def test_inverter_without_ntap_contacts_fails(tmp_path):
    gds = str(tmp_path / "an_inv_x1.gds")
    build_gds.build("an_inv_x1", gds)
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell("an_inv_x1")
    cont = ly.layer(*layer("Cont.drawing"))
    for s in list(top.shapes(cont).each()):
        if s.bbox().bottom > _um(6.0):   # the contacts under the VDD rail
            top.shapes(cont).erase(s)
    ly.write(gds)
    ok, lines = check_ties.check_cell(gds)
    assert not ok
    assert any("ntap1" in l and "no contact" in l for l in lines), lines


def test_reach_just_inside_passes(tmp_path):
    ok, lines = check_ties.check_cell(tie_cell(tmp_path / "ties.gds", length=0.23 + 5.98), "ties")
    assert ok, lines


def test_reach_just_past_fails(tmp_path):
    ok, lines = check_ties.check_cell(tie_cell(tmp_path / "ties.gds", length=0.23 + 6.02), "ties")
    assert not ok
    assert any("farther than 6 um" in l for l in lines), lines


def test_contact_off_the_rail_fails(tmp_path):
    ok, lines = check_ties.check_cell(tie_cell(tmp_path / "ties.gds", ptap_m1=False), "ties")
    assert not ok
    assert any("under the VSS rail" in l for l in lines), lines


def test_substrate_tie_on_the_wrong_rail_fails(tmp_path):
    ok, lines = check_ties.check_cell(tie_cell(tmp_path / "ties.gds", ptap_net="VDD"), "ties")
    assert not ok
    assert any("ptap1" in l and "VSS" in l for l in lines), lines


def test_uncontacted_ntap_fails(tmp_path):
    ok, lines = check_ties.check_cell(tie_cell(tmp_path / "ties.gds", ntap_cont=False), "ties")
    assert not ok


@pytest.mark.parametrize("case", ["missing", "nocell", "garbled", "nolabel"])
def test_unreadable_input_exits_2(tmp_path, case):
    path = tmp_path / "ties.gds"
    if case == "nocell":   # the file's stem names the cell asked for; the cell inside is "ties"
        path = tmp_path / "x.gds"
        tie_cell(path)
    elif case == "garbled":
        path.write_bytes(b"not a GDS file")
    elif case == "nolabel":
        ly = db.Layout()
        c = ly.create_cell("ties")
        c.shapes(ly.layer(*layer("Activ.drawing"))).insert(db.Box(0, 0, 1000, 300))
        ly.write(str(path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "klayout", "check_ties.py"), str(path)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2, p.stdout
    assert "ERROR" in p.stdout


def test_no_arguments_exits_2():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "klayout", "check_ties.py")],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2
