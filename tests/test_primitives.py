"""The PCells of library "Anvek", instantiated by name with string parameters: what each
generator promises about its drawing."""
import re

import klayout.db as db
import pytest

from anvek import library
from anvek import template as T
from anvek.generators import frame
from anvek.library import CELLS
from anvek.primitives import hv_mos, rings
from anvek.rules import RULES as R
from lay import region, um

library.register()


def make(pcell, params):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(pcell, library.LIBRARY_NAME, params)
    assert cell is not None, f"library {library.LIBRARY_NAME} has no PCell {pcell}"
    return ly, cell


def errors(ly, cell):
    """Texts KLayout puts on the layout's error layer when a PCell's produce raises."""
    return [s.text.string for s in cell.shapes(ly.error_layer()).each() if s.is_text()]


def drawn(ly, cell):
    return [ly.get_info(li) for li in ly.layer_indexes() if not db.Region(cell.begin_shapes_rec(li)).is_empty()]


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


def _id(case):
    kind, p = case
    return kind + "-" + "-".join(f"{k}{v}" for k, v in p.items())


@pytest.mark.parametrize("kind, params", MOS_CASES, ids=[_id(c) for c in MOS_CASES])
def test_mos(kind, params):
    ly, cell = make(kind, params)
    assert errors(ly, cell) == []
    ng = int(params.get("ng", "1"))
    l_um = float(params["l"][:-1])
    wf = float(params["w"][:-1]) / ng
    activ = region(ly, cell, "Activ")
    gates = region(ly, cell, "GatPoly") & activ
    # one gate a finger, each l along x and w/ng along y
    assert gates.count() == ng
    for g in gates.each():
        assert (g.bbox().width(), g.bbox().height()) == (um(l_um), um(wf))
        assert g.is_box()
    # contact columns: the contacted diffusions, counted from the left (source, drain, source ...)
    conts = region(ly, cell, "Cont").inside(activ)
    columns = sorted({(p.bbox().left, p.bbox().right) for p in conts.each()})
    gate_x = sorted(g.bbox().center().x for g in gates.each())
    regions = sorted({sum(1 for gx in gate_x if gx < (c0 + c1) / 2) for c0, c1 in columns})
    assert len(regions) == len(columns)
    want = {"both": range(ng + 1), "source": range(0, ng + 1, 2), "drain": range(1, ng + 1, 2), "none": []}
    assert regions == list(want[params.get("contacts", "both")])
    # ThickGateOx over every gate and the whole Activ
    tgo = region(ly, cell, "ThickGateOx")
    assert (gates - tgo).is_empty() and (activ - tgo).is_empty()
    psd, nwell = region(ly, cell, "pSD"), region(ly, cell, "NWell")
    if kind == "sg13_hv_pmos":
        assert (activ - psd).is_empty(), "pSD does not cover the PMOS"
        assert (activ - nwell).is_empty(), "NWell does not cover the PMOS"
    else:
        assert psd.is_empty() and nwell.is_empty(), "an NMOS has no pSD and no NWell"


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
    w, h = um(float(params["width"][:-1])), um(float(params["height"][:-1]))
    b = um(float(params.get("bar", "0.3u")[:-1]))
    return {
        "bottom": db.Box(-b, -b, w + b, 0),
        "top": db.Box(-b, h, w + b, h + b),
        "left": db.Box(-b, 0, 0, h),
        "right": db.Box(w, 0, w + b, h),
    }


def check_ring(pcell, params):
    ly, cell = make(pcell, params)
    assert errors(ly, cell) == []
    activ = region(ly, cell, "Activ")
    assert activ.count() == 1, "the ring's Activ is not one polygon"
    poly = next(activ.each())
    assert poly.holes() == 1, "the ring's Activ is not one closed ring"
    bx = bars(params)
    outer = bx["bottom"] + bx["top"]
    assert poly.bbox() == outer
    assert db.Polygon(list(poly.each_point_hole(0))).bbox() == db.Box(0, 0, bx["right"].left, bx["top"].bottom)

    gaps = {g.strip() for g in params.get("gaps", "").split(",") if g.strip()}
    per_side = {side: 0 for side in bx}
    for c in region(ly, cell, "Cont").each():
        on = [side for side, b in bx.items() if b.contains(c.bbox().p1) and b.contains(c.bbox().p2)]
        assert len(on) == 1, f"contact {c} lies on no bar"
        per_side[on[0]] += 1
    m1 = region(ly, cell, "Metal1")
    for side, b in bx.items():
        if side in gaps:
            assert per_side[side] == 0, f"contacts on the {side} bar, which is a gap"
            assert (m1 & db.Region(b)).is_empty(), f"Metal1 on the {side} bar, which is a gap"
        else:
            assert per_side[side] > 0, f"no contact on the {side} bar, which is not a gap"
            assert not (m1 & db.Region(b)).is_empty(), f"no Metal1 on the {side} bar"
    psd, nwell, tgo = region(ly, cell, "pSD"), region(ly, cell, "NWell"), region(ly, cell, "ThickGateOx")
    if pcell == "ptap1_ring":
        assert (activ - psd).is_empty() and nwell.is_empty()
    else:
        assert (activ - nwell).is_empty() and psd.is_empty()
    if params.get("thick", "1") == "1":
        assert (activ - tgo).is_empty()
    else:
        assert tgo.is_empty()


@pytest.mark.parametrize("pcell, params", RING_CASES, ids=[_id(c) for c in RING_CASES])
def test_ring(pcell, params):
    check_ring(pcell, params)


GRID = 0.005
LEAST_BAR = 2 * R["Cnt.c"] + R["Cnt.a"]
LEAST_WIDTH = R["Act.b"]
LEAST_HEIGHT = R["Cnt.a"] + 2 * (R["Cnt.b"] - R["Cnt.c"])
ALL_GAPS = "top,bottom,left,right"


def length(v):
    return f"{round(v, 4):g}u"


# each limit of rings.parse: (parameter, least value, other parameters, message below it)
RING_LIMITS = [
    ("bar", LEAST_BAR, {}, "is narrower than a contacted bar"),
    ("bar", R["Act.a"], {"gaps": ALL_GAPS}, "is below the least"),
    ("width", LEAST_WIDTH, {}, "puts the ring's bars closer than Act.b"),
    ("width", LEAST_WIDTH, {"gaps": ALL_GAPS}, "puts the ring's bars closer than Act.b"),
    ("height", LEAST_HEIGHT, {}, "holds no contact on the left or right bar"),
    ("height", LEAST_HEIGHT, {"gaps": "top,bottom"}, "holds no contact on the left or right bar"),
    ("height", R["Act.b"], {"gaps": ALL_GAPS}, "puts the ring's bars closer than Act.b"),
]


@pytest.mark.parametrize("name, least, others, message", RING_LIMITS,
                         ids=[f"{n}-{o.get('gaps', 'no_gaps')}-{least:g}" for n, least, o, _ in RING_LIMITS])
def test_ring_limits(name, least, others, message):
    # the least value passes and draws a closed ring with its contacts; one grid step below is refused
    params = {"width": "2u", "height": "2u", **others, name: length(least)}
    check_ring("ptap1_ring", params)
    below = length(least - GRID)
    ly, cell = make("ptap1_ring", {**params, name: below})
    errs = errors(ly, cell)
    assert len(errs) == 1 and errs[0].startswith(f"ValueError: {name}: {below!r} {message}"), errs


def test_height_limit_lifted_by_gaps():
    # with the vertical bars listed in gaps, one grid step below the contacted least is drawn
    p = rings.parse("ptap1", "2u", length(LEAST_HEIGHT - GRID), gaps="left,right")
    assert abs(p["height"] - (LEAST_HEIGHT - GRID)) < 1e-9


@pytest.mark.parametrize("pcell, params, message", [
    ("sg13_hv_nmos", {"w": "1u", "l": "0.3u"}, "ValueError: l: '0.3u' is below the least 0.45 um"),
    ("sg13_hv_pmos", {"w": "1u", "l": "0.35u"}, "ValueError: l: '0.35u' is below the least 0.4 um"),
    ("sg13_hv_nmos", {"w": "1u", "ng": "2.5"}, "ValueError: ng: '2.5' is not a whole number"),
    ("ptap1_ring", {"gaps": "left,nowhere"}, "ValueError: gaps: 'nowhere' is not one of"),
    ("ntap1_ring", {"width": "abc"}, "ValueError: width: cannot read 'abc'"),
    ("sg13_hv_nmos", {"w": "1u", "m": "2"}, "ValueError: m: only '1' is drawn, not '2'"),
    ("sg13_hv_pmos", {"w": "1u", "m": "2"}, "ValueError: m: only '1' is drawn, not '2'"),
])
def test_bad_parameter(capfd, pcell, params, message):
    # KLayout does not raise from create_cell: the variant is empty but for the error text that
    # it writes on the layout's error layer, and it prints "ERROR: ..." on stderr.
    ly, cell = make(pcell, params)
    errs = errors(ly, cell)
    assert len(errs) == 1 and errs[0].startswith(message), errs
    assert drawn(ly, cell) == []
    assert "ERROR: " + message in capfd.readouterr().err


@pytest.mark.parametrize("kind", hv_mos.KINDS)
def test_m_one_only(kind):
    assert hv_mos.parse(kind, "1u", "0.45u", m="1")["m"] == 1
    for m in ("2", "0", "two", ""):
        with pytest.raises(ValueError, match=r"^m: "):
            hv_mos.parse(kind, "1u", "0.45u", m=m)


@pytest.mark.parametrize("kind, widest", [("sg13_hv_nmos", T.WN_MAX), ("sg13_hv_pmos", T.WP_MAX)])
def test_check_fingers(kind, widest):
    fits = hv_mos.parse(kind, length(widest), "0.45u")
    frame.check_fingers(fits)
    too_wide = hv_mos.parse(kind, length(widest + GRID), "0.45u")
    message = rf"^{kind}: a finger of {re.escape(f'{widest + GRID:g}')} um is wider than its device window"
    with pytest.raises(ValueError, match=message):
        frame.check_fingers(too_wide)
    # the finger counts, not the device: two fingers of the widest pass
    frame.check_fingers(hv_mos.parse(kind, length(2 * widest), "0.45u", ng="2"))
    # the wide one is found among others, in either order
    for devices in ((fits, too_wide), (too_wide, fits)):
        with pytest.raises(ValueError, match=message):
            frame.check_fingers(*devices)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_row_cell_from_library(name):
    ly, cell = make(name, {})
    assert errors(ly, cell) == []
    assert region(ly, cell, "prBoundary.boundary").count() == 1
    assert not region(ly, cell, "Metal1").is_empty()
