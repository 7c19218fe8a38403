import re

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
    assert hv_mos.parse("sg13_hv_nmos", "2u", "0.45u", ng="2")["widest_finger"] == 1.0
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


def test_finger_widths():
    device = hv_mos.parse("sg13_hv_nmos", "2.65u", "0.45u", ng="3", widths="1u 1u 0.65u")
    assert device["widths"] == [1.0, 1.0, 0.65] and device["widest_finger"] == 1.0
    # empty: w split evenly
    assert hv_mos.parse("sg13_hv_nmos", "2u", "0.45u", ng="2", widths="")["widths"] == [1.0, 1.0]
    # a contacted diffusion passes, one grid step below is refused
    assert hv_mos.parse("sg13_hv_nmos", "1.3u", "0.45u", ng="2", widths="1u 0.3u")["widths"] == [1.0, 0.3]


@pytest.mark.parametrize("w, widths, message", [
    ("2.65u", "1u 1x 0.65u", "cannot read '1x'"),
    ("2.65u", "1u,1u,0.65u", "cannot read '1u,1u,0.65u'"),
    ("2.65u", "1u 1u 0.652u", "'0.652u' is off the 5 nm grid"),
    ("2u", "1u 1u 0u", "'0u' must be positive"),
    ("1.35u", "1u 1u -0.65u", "'-0.65u' must be positive"),
    ("2.65u", "1.65u 1u", "gives 2 fingers, not ng 3"),
    ("3.3u", "1u 1u 0.65u 0.65u", "gives 4 fingers, not ng 3"),
    ("2.6u", "1u 1u 0.65u", "adds up to 2.65 um, not w 2.6 um"),
    ("2.295u", "1u 1u 0.295u", "a finger of 0.295 um is narrower than a contacted diffusion"),
])
def test_finger_widths_refused(w, widths, message):
    with pytest.raises(ValueError, match=rf"^widths: .*{re.escape(message)}"):
        hv_mos.parse("sg13_hv_nmos", w, "0.45u", ng="3", widths=widths)


@pytest.mark.parametrize("widths", [None, 0.65])
def test_finger_widths_not_a_string(widths):
    with pytest.raises(ValueError, match=r"^widths: expected a string"):
        hv_mos.parse("sg13_hv_nmos", "1u", "0.45u", widths=widths)
