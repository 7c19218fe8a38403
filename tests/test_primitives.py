import re

import klayout.db as db
import pytest

from anvek import library, template
from anvek.generators import buf, frame, inv, nor2, tie
from anvek.library import CELLS
from anvek.primitives import hv_mos, rings
from anvek.rules import GRID, RULES
from lay import DBU, region, um

library.register()


def make(pcell, params):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(pcell, library.LIBRARY_NAME, params)
    assert cell is not None, f"library {library.LIBRARY_NAME} has no PCell {pcell}"
    return layout, cell


def errors(layout, cell):
    """Texts KLayout puts on the layout's error layer when a PCell's produce raises."""
    return [shape.text.string for shape in cell.shapes(layout.error_layer()).each() if shape.is_text()]


def drawn(layout, cell):
    return [layout.get_info(index) for index in layout.layer_indexes()
            if not db.Region(cell.begin_shapes_rec(index)).is_empty()]


MOS_CASES = [
    ("sg13_hv_nmos", {"w": "0.9u", "l": "0.45u"}),
    ("sg13_hv_nmos", {"w": "2u", "l": "0.45u", "ng": "2"}),
    ("sg13_hv_nmos", {"w": "3u", "l": "0.5u", "ng": "3", "gate_contact": "bottom"}),
    ("sg13_hv_nmos", {"w": "3u", "l": "0.45u", "ng": "3", "contacts": "source"}),
    ("sg13_hv_nmos", {"w": "4u", "l": "0.45u", "ng": "4", "contacts": "drain"}),
    ("sg13_hv_nmos", {"w": "2u", "l": "0.45u", "ng": "2", "contacts": "none"}),
    ("sg13_hv_pmos", {"w": "1.8u", "l": "0.4u", "gate_contact": "bottom"}),
    ("sg13_hv_pmos", {"w": "3.6u", "l": "0.4u", "ng": "2"}),
    ("sg13_hv_pmos", {"w": "3u", "l": "0.4u", "ng": "3", "contacts": "drain"}),
    ("sg13_hv_pmos", {"w": "4u", "l": "0.6u", "ng": "4", "contacts": "source"}),
]


def case_id(case):
    kind, params = case
    return kind + "-" + "-".join(f"{key}{value}" for key, value in params.items())


@pytest.mark.parametrize("kind, params", MOS_CASES, ids=[case_id(case) for case in MOS_CASES])
def test_mos(kind, params):
    layout, cell = make(kind, params)
    assert errors(layout, cell) == []
    fingers = int(params.get("ng", "1"))
    length_um = float(params["l"][:-1])
    finger_um = float(params["w"][:-1]) / fingers
    activ = region(layout, cell, "Activ")
    gates = region(layout, cell, "GatPoly") & activ
    # one gate a finger
    assert gates.count() == fingers
    for gate in gates.each():
        assert (gate.bbox().width(), gate.bbox().height()) == (um(length_um), um(finger_um))
        assert gate.is_box()
    # contacted diffusions, counted from the left
    contacts = region(layout, cell, "Cont").inside(activ)
    columns = sorted({(contact.bbox().left, contact.bbox().right) for contact in contacts.each()})
    gate_x = sorted(gate.bbox().center().x for gate in gates.each())
    diffusions = sorted({sum(1 for x in gate_x if x < (left + right) / 2) for left, right in columns})
    assert len(diffusions) == len(columns)
    want = {"both": range(fingers + 1), "source": range(0, fingers + 1, 2), "drain": range(1, fingers + 1, 2),
            "none": []}
    assert diffusions == list(want[params.get("contacts", "both")])
    # ThickGateOx over gates and Activ
    tgo = region(layout, cell, "ThickGateOx")
    assert (gates - tgo).is_empty() and (activ - tgo).is_empty()
    psd, nwell = region(layout, cell, "pSD"), region(layout, cell, "NWell")
    if kind == "sg13_hv_pmos":
        assert (activ - psd).is_empty(), "pSD does not cover the PMOS"
        assert (activ - nwell).is_empty(), "NWell does not cover the PMOS"
    else:
        assert psd.is_empty() and nwell.is_empty(), "an NMOS has no pSD and no NWell"


STEPPED_CASES = [
    ("sg13_hv_nmos", {"w": "2.65u", "l": "0.45u", "ng": "3", "widths": "1u 1u 0.65u"}),
    ("sg13_hv_nmos", {"w": "1.65u", "l": "0.45u", "ng": "2", "widths": "0.65u 1u", "gate_contact": "bottom"}),
    ("sg13_hv_pmos", {"w": "2.49u", "l": "0.4u", "ng": "2", "widths": "1.84u 0.65u", "contacts": "source"}),
    ("sg13_hv_pmos", {"w": "2.49u", "l": "0.4u", "ng": "2", "widths": "0.65u 1.84u", "contacts": "source",
                      "gate_contact": "bottom"}),
]


def rule_errors(layout, cell):
    """{rule: count} of the layout rules around an Activ step that the drawing breaks."""
    activ, poly = region(layout, cell, "Activ"), region(layout, cell, "GatPoly")
    on_activ = region(layout, cell, "Cont") & activ
    counts = {
        "Act.a": activ.width_check(um(RULES["Act.a"])).count(),
        "Act.c": poly.enclosed_check(activ, um(RULES["Act.c"]), False, db.Metrics.Projection).count(),
        "Gat.c": activ.enclosed_check(poly, um(RULES["Gat.c"])).count(),
        "Gat.d": poly.separation_check(activ, um(RULES["Gat.d"])).count(),
        "Cnt.c": activ.enclosing_check(on_activ, um(RULES["Cnt.c"])).count(),
        "Cnt.f": on_activ.separation_check(poly, um(RULES["Cnt.f"])).count(),
    }
    return {rule: count for rule, count in counts.items() if count}


@pytest.mark.parametrize("kind, params", STEPPED_CASES, ids=[case_id(case) for case in STEPPED_CASES])
def test_stepped_mos(kind, params):
    layout, cell = make(kind, params)
    assert errors(layout, cell) == []
    activ = region(layout, cell, "Activ")
    assert activ.count() == 1, "the Activ is not one polygon"
    gates = sorted((gate.bbox() for gate in (region(layout, cell, "GatPoly") & activ).each()),
                   key=lambda box: box.left)
    length_um = float(params["l"][:-1])
    assert [(gate.width(), gate.height()) for gate in gates] == \
        [(um(length_um), um(float(width[:-1]))) for width in params["widths"].split()]
    # channels flush with the gate contact side
    if params.get("gate_contact", "top") == "top":
        assert {gate.top for gate in gates} == {activ.bbox().top}
    else:
        assert {gate.bottom for gate in gates} == {activ.bbox().bottom}
    assert rule_errors(layout, cell) == {}


def test_step_too_close_is_seen(monkeypatch):
    # drawn with half of Gat.d, checked at the full value
    monkeypatch.setitem(RULES, "Gat.d", RULES["Gat.d"] / 2)
    layout, cell = make(*STEPPED_CASES[2])
    monkeypatch.undo()
    assert "Gat.d" in rule_errors(layout, cell)


RING_CASES = [
    ("ptap1_ring", {"width": "2u", "height": "1u"}),
    ("ptap1_ring", {"width": "3u", "height": "2u", "gaps": "left,right"}),
    ("ptap1_ring", {"width": "2u", "height": "2u", "gaps": "top,bottom,left,right"}),
    ("ntap1_ring", {"width": "2u", "height": "3u", "gaps": "top"}),
    ("ntap1_ring", {"width": "1.5u", "height": "1.5u", "gaps": "bottom,right", "thick": "0"}),
    ("ntap1_ring", {"width": "2u", "height": "2u", "bar": "0.4u"}),
]


def bars(params):
    """The four bars in dbu, as the generator names them: the horizontal ones take the corners."""
    width, height = um(float(params["width"][:-1])), um(float(params["height"][:-1]))
    bar = um(float(params.get("bar", "0.3u")[:-1]))
    return {
        "bottom": db.Box(-bar, -bar, width + bar, 0),
        "top": db.Box(-bar, height, width + bar, height + bar),
        "left": db.Box(-bar, 0, 0, height),
        "right": db.Box(width, 0, width + bar, height),
    }


def check_ring(pcell, params):
    layout, cell = make(pcell, params)
    assert errors(layout, cell) == []
    activ = region(layout, cell, "Activ")
    assert activ.count() == 1, "the ring's Activ is not one polygon"
    polygon = next(activ.each())
    assert polygon.holes() == 1, "the ring's Activ is not one closed ring"
    boxes = bars(params)
    outer = boxes["bottom"] + boxes["top"]
    assert polygon.bbox() == outer
    inner = db.Box(0, 0, boxes["right"].left, boxes["top"].bottom)
    assert db.Polygon(list(polygon.each_point_hole(0))).bbox() == inner

    gaps = {gap.strip() for gap in params.get("gaps", "").split(",") if gap.strip()}
    per_side = {side: 0 for side in boxes}
    for contact in region(layout, cell, "Cont").each():
        on = [side for side, box in boxes.items()
              if box.contains(contact.bbox().p1) and box.contains(contact.bbox().p2)]
        assert len(on) == 1, f"contact {contact} lies on no bar"
        per_side[on[0]] += 1
    metal1 = region(layout, cell, "Metal1")
    for side, box in boxes.items():
        if side in gaps:
            assert per_side[side] == 0, f"contacts on the {side} bar, which is a gap"
            assert (metal1 & db.Region(box)).is_empty(), f"Metal1 on the {side} bar, which is a gap"
        else:
            assert per_side[side] > 0, f"no contact on the {side} bar, which is not a gap"
            assert not (metal1 & db.Region(box)).is_empty(), f"no Metal1 on the {side} bar"
    psd, nwell = region(layout, cell, "pSD"), region(layout, cell, "NWell")
    tgo = region(layout, cell, "ThickGateOx")
    if pcell == "ptap1_ring":
        assert (activ - psd).is_empty() and nwell.is_empty()
    else:
        assert (activ - nwell).is_empty() and psd.is_empty()
    if params.get("thick", "1") == "1":
        assert (activ - tgo).is_empty()
    else:
        assert tgo.is_empty()


@pytest.mark.parametrize("pcell, params", RING_CASES, ids=[case_id(case) for case in RING_CASES])
def test_ring(pcell, params):
    check_ring(pcell, params)


LEAST_BAR = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]
LEAST_WIDTH = RULES["Act.b"]
LEAST_HEIGHT = RULES["Cnt.a"] + 2 * (RULES["Cnt.b"] - RULES["Cnt.c"])
ALL_GAPS = "top,bottom,left,right"


def length(value):
    return f"{round(value, 4):g}u"


# limits of rings.parse
RING_LIMITS = [
    ("bar", LEAST_BAR, {}, "is narrower than a contacted bar"),
    ("bar", RULES["Act.a"], {"gaps": ALL_GAPS}, "is below the least"),
    ("width", LEAST_WIDTH, {}, "puts the ring's bars closer than Act.b"),
    ("width", LEAST_WIDTH, {"gaps": ALL_GAPS}, "puts the ring's bars closer than Act.b"),
    ("height", LEAST_HEIGHT, {}, "holds no contact on the left or right bar"),
    ("height", LEAST_HEIGHT, {"gaps": "top,bottom"}, "holds no contact on the left or right bar"),
    ("height", RULES["Act.b"], {"gaps": ALL_GAPS}, "puts the ring's bars closer than Act.b"),
]


@pytest.mark.parametrize("name, least, others, message", RING_LIMITS,
                         ids=[f"{name}-{others.get('gaps', 'no_gaps')}-{least:g}"
                              for name, least, others, _ in RING_LIMITS])
def test_ring_limits(name, least, others, message):
    # least passes, one step below refused
    params = {"width": "2u", "height": "2u", **others, name: length(least)}
    check_ring("ptap1_ring", params)
    below = length(least - GRID)
    layout, cell = make("ptap1_ring", {**params, name: below})
    texts = errors(layout, cell)
    assert len(texts) == 1 and texts[0].startswith(f"ValueError: {name}: {below!r} {message}"), texts


def test_height_limit_lifted_by_gaps():
    # vertical bars as gaps
    parsed = rings.parse("ptap1", "2u", length(LEAST_HEIGHT - GRID), gaps="left,right")
    assert abs(parsed["height"] - (LEAST_HEIGHT - GRID)) < 1e-9


@pytest.mark.parametrize("pcell, params, message", [
    ("sg13_hv_nmos", {"w": "1u", "l": "0.3u"}, "ValueError: l: '0.3u' is below the least 0.45 um"),
    ("sg13_hv_pmos", {"w": "1u", "l": "0.35u"}, "ValueError: l: '0.35u' is below the least 0.4 um"),
    ("sg13_hv_nmos", {"w": "1u", "ng": "2.5"}, "ValueError: ng: '2.5' is not a whole number"),
    ("ptap1_ring", {"gaps": "left,nowhere"}, "ValueError: gaps: 'nowhere' is not one of"),
    ("ntap1_ring", {"width": "abc"}, "ValueError: width: cannot read 'abc'"),
    ("sg13_hv_nmos", {"w": "1u", "m": "2"}, "ValueError: m: only '1' is drawn, not '2'"),
    ("sg13_hv_pmos", {"w": "1u", "m": "2"}, "ValueError: m: only '1' is drawn, not '2'"),
    ("sg13_hv_nmos", {"w": "2u", "ng": "2", "widths": "1u 1x"}, "ValueError: widths: cannot read '1x'"),
])
def test_bad_parameter(capfd, pcell, params, message):
    # error text, nothing drawn
    layout, cell = make(pcell, params)
    texts = errors(layout, cell)
    assert len(texts) == 1 and texts[0].startswith(message), texts
    assert drawn(layout, cell) == []
    assert "ERROR: " + message in capfd.readouterr().err


@pytest.mark.parametrize("kind", hv_mos.KINDS)
def test_m_one_only(kind):
    assert hv_mos.parse(kind, "1u", "0.45u", m="1")["m"] == 1
    for multiplier in ("2", "0", "two", ""):
        with pytest.raises(ValueError, match=r"^m: "):
            hv_mos.parse(kind, "1u", "0.45u", m=multiplier)


@pytest.mark.parametrize("kind, widest", [("sg13_hv_nmos", template.WN_MAX), ("sg13_hv_pmos", template.WP_MAX)])
def test_check_fingers(kind, widest):
    fits = hv_mos.parse(kind, length(widest), "0.45u")
    frame.check_fingers(fits)
    too_wide = hv_mos.parse(kind, length(widest + GRID), "0.45u")
    message = rf"^{kind}: a finger of {re.escape(f'{widest + GRID:g}')} um is wider than its device window"
    with pytest.raises(ValueError, match=message):
        frame.check_fingers(too_wide)
    # two widest fingers pass
    frame.check_fingers(hv_mos.parse(kind, length(2 * widest), "0.45u", ng="2"))
    # either order
    for devices in ((fits, too_wide), (too_wide, fits)):
        with pytest.raises(ValueError, match=message):
            frame.check_fingers(*devices)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_row_cell_from_library(name):
    layout, cell = make(name, {})
    assert errors(layout, cell) == []
    assert region(layout, cell, "prBoundary.boundary").count() == 1
    assert not region(layout, cell, "Metal1").is_empty()


def test_aoi21_b1_nmos_is_the_narrow_one():
    layout, cell = make("an_aoi21_x1", {})
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    nmos = sorted((gate.bbox() for gate in gates.each() if gate.bbox().top < um(template.NWELL_Y0)),
                  key=lambda box: box.left)
    # A1, A2, B1 from the left
    assert [gate.height() for gate in nmos] == [um(1.0), um(1.0), um(0.65)]


def test_nor2_stack_is_unfolded():
    layout, cell = make("an_nor2_x1", {})
    activ = region(layout, cell, "Activ")
    gates = region(layout, cell, "GatPoly") & activ
    boxes = sorted((gate.bbox() for gate in gates.each()), key=lambda box: (box.bottom, box.left))
    assert [gate.height() for gate in boxes] == [um(0.65), um(0.65), um(1.84), um(1.84)]
    # no contact on the PMOS node between A and B
    a_gate, b_gate = boxes[2:]
    node = db.Region(db.Box(a_gate.right, a_gate.bottom, b_gate.left, a_gate.top))
    assert (region(layout, cell, "Cont") & node).is_empty()


@pytest.mark.parametrize("land, fits", [(0.115, True), (0.12, False)])
def test_nor2_b_contact_beside_the_riser(monkeypatch, land, fits):
    # a wider Via1 landing pushes the B contact past the end of its gate
    monkeypatch.setattr(template, "VIA1_LAND", land)
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("an_nor2_x1")
    if fits:
        nor2.draw_x1(layout, cell)
    else:
        with pytest.raises(ValueError, match="PMOS gate contacts do not fit beside the Y riser"):
            nor2.draw_x1(layout, cell)



def test_buf_x16_rows():
    layout, cell = make("an_buf_x16", {})
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    boxes = [gate.bbox() for gate in gates.each()]
    nmos = [(box.width(), box.height()) for box in boxes if box.top < um(template.NWELL_Y0)]
    pmos = [(box.width(), box.height()) for box in boxes if box.bottom > um(template.NWELL_Y0)]
    assert nmos == [(um(0.45), um(0.95))] * 14
    assert pmos == [(um(0.4), um(1.84))] * 20


@pytest.mark.parametrize("width, fits", [("0.68u", True), ("0.675u", False)])
def test_buf_x16_drain_strap_needs_room(width, fits):
    # narrower NMOS fingers bring the source contacts up against the drain strap
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("an_buf_x16")
    sizes = dict(buf.X16, nmos_width=width)
    if fits:
        buf.draw_wide(layout, cell, **sizes)
    else:
        with pytest.raises(ValueError, match="NMOS: no room for the drain strap"):
            buf.draw_wide(layout, cell, **sizes)


# generator guards, each a step inside and a step past its limit

def generate(generator, sizes, refusal):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("t")
    if refusal is None:
        generator(layout, cell, **sizes)
        assert not region(layout, cell, "Metal1").is_empty()
    else:
        with pytest.raises(ValueError, match=f"^{re.escape(refusal)}$"):
            generator(layout, cell, **sizes)


def inside_and_past(inside, past, refusal):
    return pytest.mark.parametrize("value, refusal", [(inside, None), (past, refusal)],
                                   ids=["inside", "past"])


@inside_and_past(2, 1, "the output stage needs two or more fingers, so that a drain lies between them")
def test_buf_x4_output_fingers(value, refusal):
    generate(buf.draw, dict(buf.X4, sites=8, fingers=value), refusal)


@inside_and_past("1.695u", "1.69u", "PMOS: no room for the drain strap")
def test_buf_x16_pmos_drain_strap_needs_room(value, refusal):
    generate(buf.draw_wide, dict(buf.X16, pmos_width=value), refusal)


NO_STAGE = "each row needs a first stage and two or more output fingers"
XB_INTO_A = "the Xb riser runs into A"
STAGE_CASES = [
    ("first_nmos", 2, None), ("first_nmos", 1, XB_INTO_A), ("first_nmos", 0, NO_STAGE),
    ("first_pmos", 2, None), ("first_pmos", 1, XB_INTO_A), ("first_pmos", 0, NO_STAGE),
    ("output_nmos", 2, None), ("output_nmos", 1, NO_STAGE),
    ("output_pmos", 2, None), ("output_pmos", 1, NO_STAGE),
]


@pytest.mark.parametrize("count, value, refusal", STAGE_CASES,
                         ids=[f"{count}{value}" for count, value, _ in STAGE_CASES])
def test_buf_x16_finger_counts(count, value, refusal):
    # a first stage of one finger feeds Xb from region 0, left of the A pad, so the count
    # check lets it through and the riser check refuses it
    generate(buf.draw_wide, dict(buf.X16, **{count: value}), refusal)


@inside_and_past("0.505u", "0.51u", XB_INTO_A)
def test_buf_x16_xb_riser_clears_the_pmos_a_pad(value, refusal):
    # an even NMOS first stage puts the Xb riser on region 1, and a longer PMOS gate moves
    # the PMOS A pad right toward it
    sizes = dict(buf.X16, sites=40, first_nmos=4, pmos_length=value)
    generate(buf.draw_wide, sizes, refusal)


@inside_and_past("0.6u", "0.605u", "a drain riser lies left of the X bar")
def test_buf_x16_drain_risers_right_of_the_x_bar(value, refusal):
    # fourteen PMOS output fingers after two first-stage ones put a drain riser on region 3,
    # and a longer NMOS moves the Xb riser and the left end of the X bar past it
    sizes = dict(buf.X16, first_pmos=2, output_pmos=14, nmos_length=value)
    generate(buf.draw_wide, sizes, refusal)


@inside_and_past("0.8u", "0.805u", "pins A and Y do not fit with their Via1 landings")
def test_inv_a_landing_clears_y(value, refusal):
    # past 0.8 um the middle of the A pads rounds to track 3, whose landing meets the Y column.
    # at 0.8 um it lies exactly half-way, and round() keeps track 2
    generate(inv.draw, dict(inv.X1, sites=5, nmos_length=value), refusal)


@inside_and_past("0.525u", "0.53u", "HI does not fit between the PMOS gate pad and the VSS column")
def test_tie_hi_clears_the_pmos_pad(value, refusal):
    # a longer NMOS moves the PMOS gate pad right, toward the HI landing on track 3
    generate(tie.draw, dict(tie.SIZES, sites=5, nmos_length=value), refusal)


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
