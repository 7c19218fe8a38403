"""doc/template.md states the template's figures; they must be the code's (anvek/template.py)."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from anvek import template as T  # noqa: E402

DOC = os.path.join(os.path.dirname(__file__), "..", "doc", "template.md")


def _f(v):
    return f"{v:.2f}"


def rows():
    return {
        "site `anvek_site` width": [_f(T.SITE_W)],
        "height": [_f(T.HEIGHT)],
        "Metal1 rail width": [_f(T.RAIL_W)],
        "ring bar width": [_f(T.BAR)],
        "ptap1 outer bar": [_f(T.VSS_BAR[0]), _f(T.VSS_BAR[1])],
        "NMOS window (gates)": [_f(T.NMOS_WIN[0]), _f(T.NMOS_WIN[1])],
        "ptap1 inner bar": [_f(T.PTAP_INNER[0]), _f(T.PTAP_INNER[1])],
        "NWell lower edge": [_f(T.NWELL_Y0)],
        "ntap1 inner bar": [_f(T.NTAP_INNER[0]), _f(T.NTAP_INNER[1])],
        "PMOS window (gates)": [_f(T.PMOS_WIN[0]), _f(T.PMOS_WIN[1])],
        "ntap1 outer bar": [_f(T.VDD_BAR[0]), _f(T.VDD_BAR[1])],
        "NWell upper edge": [_f(T.NWELL_Y1)],
        "least x of a gate from a side": [_f(T.GATE_X0)],
        "least x of an NMOS diffusion from a side": [_f(T.NMOS_ACTIV_X0)],
        "least x of a PMOS diffusion from a side": [_f(T.PMOS_ACTIV_X0)],
        "ring Cont and Metal1 keep-out from a side": [_f(T.SIDE_KEEP)],
    }


def table(text):
    out = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) >= 2:
            out.setdefault(cells[0], cells[1:])
    return out


def test_doc_figures_are_the_code_s():
    doc = table(open(DOC).read())
    for name, values in rows().items():
        assert name in doc, f"doc/template.md has no row {name!r}"
        got = [c for c in doc[name] if re.fullmatch(r"-?\d+\.\d+", c)]
        assert got[: len(values)] == values, (name, got, values)


def test_table_reader_sees_a_changed_figure():
    text = open(DOC).read().replace("| ptap1 inner bar | 2.02 |", "| ptap1 inner bar | 2.03 |")
    doc = table(text)
    got = [c for c in doc["ptap1 inner bar"] if re.fullmatch(r"-?\d+\.\d+", c)]
    assert got[0] != _f(T.PTAP_INNER[0])
