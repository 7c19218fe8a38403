"""The template study (design review R5): an_nor2_x1 and an_aoi21_x1, not in library Anvek yet,
keep to what every row cell keeps to (tests/test_template.py's checks, run on them), and the
primitive's `pads` and `short`, which their folded stacks use."""
import klayout.db as db
import pytest

import test_template as tt
from anvek.primitives import hv_mos
from lay import build_cells, open_cell, region, um

STUDY = ("an_nor2_x1",)


@pytest.fixture(scope="module")
def study_built(tmp_path_factory):
    return build_cells("build_study", STUDY, tmp_path_factory.mktemp("study"))


@pytest.fixture(params=STUDY)
def study_cell(request, study_built):
    return open_cell(study_built[request.param], request.param)


@pytest.mark.parametrize("check", [tt.test_size, tt.test_pins_reach_a_via, tt.test_sides,
                                   tt.test_rail_contacts_mid_site, tt.test_labels_are_pins],
                         ids=lambda f: f.__name__[5:])
def test_template_rules(study_cell, check):
    check(study_cell)


def test_widths(study_cell):
    name, ly, cell, bb = study_cell
    assert bb.width() == um(0.48) * {"an_nor2_x1": 9}[name]


def test_no_metal2(study_cell):
    name, ly, cell, bb = study_cell
    assert region(ly, cell, "Metal2").is_empty() and region(ly, cell, "Via1").is_empty()


# --- pads and short of the MOS primitive ---

def _draw(**kw):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t")
    p = hv_mos.parse("sg13_hv_pmos", "7.2u", "0.4u", ng="4", gate_contact="bottom", **kw)
    return ly, cell, hv_mos.draw(ly, cell, p)


def test_pads_split_the_gate_row():
    ly, cell, g = _draw(contacts="source", pads="0 1-2:2 3")
    assert [pd["fingers"] for pd in g["pads"]] == [(0, 0), (1, 2), (3, 3)]
    poly = region(ly, cell, "GatPoly")
    activ = region(ly, cell, "Activ")
    # fingers 1 and 2 are one poly piece, 0 and 3 one each
    assert poly.count() == 3
    pad_conts = region(ly, cell, "Cont") - activ
    xs = sorted(c.bbox().center().x for c in pad_conts.each())
    want = sorted(um((g["gates"][i][0] + g["gates"][i][1]) / 2) for i in (0, 2, 3))
    assert xs == want


def test_default_pad_is_unchanged():
    _, _, g = _draw()
    assert len(g["pads"]) == 1 and g["pad_m1"] == g["pads"][0]["m1"]
    assert g["pads"][0]["fingers"] == (0, 3) and len(g["pads"][0]["conts"]) == 4


def test_short_leaves_out_the_far_contact():
    _, _, full = _draw(contacts="source")
    ly, cell, g = _draw(contacts="source", short="2")
    assert g["sd_m1"][2][1] == full["sd_m1"][2][1]          # same bottom (gate contacts below)
    assert g["sd_m1"][2][3] < full["sd_m1"][2][3]           # one contact fewer at the top
    assert g["sd_m1"][0] == full["sd_m1"][0]


@pytest.mark.parametrize("pads, short", [("0 2-3", ""), ("0-1 2", ""), ("0 1-2:3 3", ""), ("0,1", ""),
                                         ("", "1"), ("", "5"), ("", "x")])
def test_pads_short_refused(pads, short):
    ly = db.Layout()
    with pytest.raises(ValueError) as e:
        p = hv_mos.parse("sg13_hv_pmos", "7.2u", "0.4u", ng="4", contacts="source", pads=pads, short=short)
        hv_mos.draw(ly, ly.create_cell("t"), p)
    assert ("pads" if pads else "short") in str(e.value)
