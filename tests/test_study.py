import klayout.db as db
import pytest

import test_template
from anvek import template
from anvek.primitives import hv_mos
from lay import DBU, build_cells, open_cell, region, um

STUDY = ("an_nor2_x1",)


@pytest.fixture(scope="module")
def study_built(tmp_path_factory):
    return build_cells("build_study", STUDY, tmp_path_factory.mktemp("study"))


@pytest.fixture(params=STUDY)
def study_cell(request, study_built):
    return open_cell(study_built[request.param], request.param)


@pytest.mark.parametrize("check", [test_template.test_size, test_template.test_pins_reach_a_via,
                                   test_template.test_sides, test_template.test_rail_contacts_mid_site,
                                   test_template.test_labels_are_pins],
                         ids=lambda check: check.__name__.removeprefix("test_"))
def test_template_rules(study_cell, check):
    check(study_cell)


def test_widths(study_cell):
    name, layout, cell, box = study_cell
    assert box.width() == um(template.SITE_W) * {"an_nor2_x1": 9}[name]


def test_no_metal2(study_cell):
    name, layout, cell, box = study_cell
    assert region(layout, cell, "Metal2").is_empty() and region(layout, cell, "Via1").is_empty()


# pads and short

def draw(**options):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("t")
    params = hv_mos.parse("sg13_hv_pmos", "7.2u", "0.4u", ng="4", gate_contact="bottom", **options)
    return layout, cell, hv_mos.draw(layout, cell, params)


def test_pads_split_the_gate_row():
    layout, cell, drawing = draw(contacts="source", pads="0 1-2:2 3")
    assert [pad["fingers"] for pad in drawing["pads"]] == [(0, 0), (1, 2), (3, 3)]
    poly = region(layout, cell, "GatPoly")
    activ = region(layout, cell, "Activ")
    # fingers 1 and 2 share poly
    assert poly.count() == 3
    pad_contacts = region(layout, cell, "Cont") - activ
    xs = sorted(contact.bbox().center().x for contact in pad_contacts.each())
    want = sorted(um((drawing["gates"][i][0] + drawing["gates"][i][1]) / 2) for i in (0, 2, 3))
    assert xs == want


def test_default_pad_is_unchanged():
    _, _, drawing = draw()
    assert len(drawing["pads"]) == 1 and drawing["pad_metal1"] == drawing["pads"][0]["metal1"]
    assert drawing["pads"][0]["fingers"] == (0, 3) and len(drawing["pads"][0]["contacts"]) == 4


def test_short_leaves_out_the_far_contact():
    _, _, full = draw(contacts="source")
    _, _, short = draw(contacts="source", short="2")
    # one top contact fewer
    assert short["column_metal1"][2][1] == full["column_metal1"][2][1]
    assert short["column_metal1"][2][3] < full["column_metal1"][2][3]
    assert short["column_metal1"][0] == full["column_metal1"][0]


@pytest.mark.parametrize("pads, short", [("0 2-3", ""), ("0-1 2", ""), ("0 1-2:3 3", ""), ("0,1", ""),
                                         ("", "1"), ("", "5"), ("", "x")])
def test_pads_short_refused(pads, short):
    layout = db.Layout()
    with pytest.raises(ValueError) as refusal:
        params = hv_mos.parse("sg13_hv_pmos", "7.2u", "0.4u", ng="4", contacts="source", pads=pads, short=short)
        hv_mos.draw(layout, layout.create_cell("t"), params)
    assert ("pads" if pads else "short") in str(refusal.value)


def test_trim_leaves_out_the_near_contact():
    _, _, full = draw(contacts="both")
    _, _, trimmed = draw(contacts="both", trim="2")
    # gate contacts below: one bottom contact fewer
    assert trimmed["column_metal1"][2][3] == full["column_metal1"][2][3]
    assert trimmed["column_metal1"][2][1] > full["column_metal1"][2][1]
    assert trimmed["column_metal1"][1] == full["column_metal1"][1]


def test_uncontacted_pad_draws_poly_only():
    layout, cell, drawing = draw(contacts="source", pads="0:- 1-2:2 3")
    first = drawing["pads"][0]
    assert first["contacts"] == [] and first["metal1"] is None
    pad_contacts = region(layout, cell, "Cont") - region(layout, cell, "Activ")
    assert pad_contacts.count() == 2


def test_contacts_as_a_region_list():
    _, _, drawing = draw(contacts="0,2,3")
    assert [column is not None for column in drawing["columns"]] == [True, False, True, True, False]


@pytest.mark.parametrize("options, name", [
    ({"contacts": "0,5"}, "contacts"), ({"contacts": "0;2"}, "contacts"), ({"contacts": ""}, "contacts"),
    ({"trim": "2", "short": "2"}, "trim"), ({"trim": "1"}, "trim"), ({"trim": "9"}, "trim"),
    ({"pads": "0:- 1-3:-+1"}, "pads"),
])
def test_contacts_and_trim_refused(options, name):
    layout = db.Layout()
    with pytest.raises(ValueError) as refusal:
        params = hv_mos.parse("sg13_hv_pmos", "7.2u", "0.4u", ng="4", **{"contacts": "source", **options})
        hv_mos.draw(layout, layout.create_cell("t"), params)
    assert str(refusal.value).startswith(name + ":")


def test_trim_refused_on_a_single_contact():
    layout = db.Layout()
    params = hv_mos.parse("sg13_hv_nmos", "0.4u", "0.45u", trim="0")
    with pytest.raises(ValueError, match="^trim: region 0 holds a single contact"):
        hv_mos.draw(layout, layout.create_cell("t"), params)
