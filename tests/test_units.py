"""String parameters: anvek.units and the parse functions of the primitives."""
import pytest

from anvek import units
from anvek.primitives import hv_mos, rings


@pytest.mark.parametrize("text", ["0.45u", "450n", "4.5e-7", " 0.45u ", ".45u"])
def test_length_forms(text):
    assert units.length("l", text) == 0.45


def test_count():
    assert units.count("ng", "2") == 2


@pytest.mark.parametrize("kind, least, past, off_grid", [
    ("sg13_hv_nmos", "0.45u", "0.445u", "0.449u"),
    ("sg13_hv_pmos", "0.4u", "0.395u", "0.399u"),
])
def test_channel_length_limit(kind, least, past, off_grid):
    assert hv_mos.parse(kind, "1u", least)["l"] == float(least[:-1])
    # one grid step below
    with pytest.raises(ValueError, match=r"^l: .*least"):
        hv_mos.parse(kind, "1u", past)
    # off the grid
    with pytest.raises(ValueError, match=r"^l: "):
        hv_mos.parse(kind, "1u", off_grid)


def test_pmos_length_too_short_for_nmos():
    with pytest.raises(ValueError, match=r"^l: .*least"):
        hv_mos.parse("sg13_hv_nmos", "1u", "0.4u")


def test_off_grid():
    with pytest.raises(ValueError, match=r"^l: .*grid"):
        hv_mos.parse("sg13_hv_nmos", "1u", "0.452u")
    with pytest.raises(ValueError, match=r"^w: .*grid"):
        hv_mos.parse("sg13_hv_nmos", "1.002u", "0.45u")


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("text", ["", "abc", "1x", "-1u", "0u", "0.45um", "1e400", None])
def test_garbled_length(param, text):
    args = {"w": "1u", "l": "0.45u", param: text}
    with pytest.raises(ValueError, match=rf"^{param}: "):
        hv_mos.parse("sg13_hv_nmos", args["w"], args["l"])


@pytest.mark.parametrize("param", ["ng", "m"])
@pytest.mark.parametrize("text", ["", "abc", "2.5", "-1", "0", "2u", None])
def test_garbled_count(param, text):
    args = {"ng": "1", "m": "1", param: text}
    with pytest.raises(ValueError, match=rf"^{param}: "):
        hv_mos.parse("sg13_hv_nmos", "2u", "0.45u", ng=args["ng"], m=args["m"])


@pytest.mark.parametrize("param, value", [
    ("kind", "nokit_nmos"), ("contacts", "middle"), ("gate_contact", "left"),
])
def test_bad_choice(param, value):
    args = {"kind": "sg13_hv_nmos", "contacts": "both", "gate_contact": "top", param: value}
    with pytest.raises(ValueError, match=rf"^{param}: "):
        hv_mos.parse(args["kind"], "1u", "0.45u", contacts=args["contacts"], gate_contact=args["gate_contact"])


def test_finger_split():
    assert hv_mos.parse("sg13_hv_nmos", "2u", "0.45u", ng="2")["wf"] == 1.0
    # off grid, then too narrow
    with pytest.raises(ValueError, match=r"^w: .*grid"):
        hv_mos.parse("sg13_hv_nmos", "1u", "0.45u", ng="3")
    with pytest.raises(ValueError, match=r"^w: .*narrower"):
        hv_mos.parse("sg13_hv_nmos", "0.5u", "0.45u", ng="2")


def test_ring_parse():
    p = rings.parse("ptap1", "2u", "1u", gaps="left, right")
    assert p["gaps"] == {"left", "right"} and p["width"] == 2.0 and p["height"] == 1.0


@pytest.mark.parametrize("args, param", [
    (("ptap1", "2u", "2u", "0.3u", "left,nowhere"), "gaps"),
    (("ptap1", "2u", "2u", "0.3u", None), "gaps"),
    (("nokit_tap", "2u", "2u"), "kind"),
    (("ntap1", "2u", "2u", "0.3u", "", "2"), "thick"),
    (("ptap1", "abc", "2u"), "width"),
    (("ptap1", "2u", "0u"), "height"),
    (("ptap1", "2u", "2u", "0.2u"), "bar"),
    (("ptap1", "2u", "2u", "0.1u", "left,right,top,bottom"), "bar"),
])
def test_ring_parse_refused(args, param):
    with pytest.raises(ValueError, match=rf"^{param}: "):
        rings.parse(*args)


def test_bare_bar_without_contacts():
    # bare bars: Act.a only
    assert rings.parse("ptap1", "2u", "2u", "0.15u", "left,right,top,bottom")["bar"] == 0.15
