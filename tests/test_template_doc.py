"""doc/template.md states the template's figures; they must be the code's (anvek/template.py)."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from anvek import template  # noqa: E402

DOC = os.path.join(os.path.dirname(__file__), "..", "doc", "template.md")


def figure(value):
    return f"{value:.2f}"


def rows():
    return {
        "site `anvek_site` width": [figure(template.SITE_W)],
        "height": [figure(template.HEIGHT)],
        "Metal1 rail width": [figure(template.RAIL_W)],
        "ring bar width": [figure(template.BAR)],
        "ptap1 outer bar": [figure(template.VSS_BAR[0]), figure(template.VSS_BAR[1])],
        "NMOS window (gates)": [figure(template.NMOS_WIN[0]), figure(template.NMOS_WIN[1])],
        "ptap1 inner bar": [figure(template.PTAP_INNER[0]), figure(template.PTAP_INNER[1])],
        "NWell lower edge": [figure(template.NWELL_Y0)],
        "ntap1 inner bar": [figure(template.NTAP_INNER[0]), figure(template.NTAP_INNER[1])],
        "PMOS window (gates)": [figure(template.PMOS_WIN[0]), figure(template.PMOS_WIN[1])],
        "ntap1 outer bar": [figure(template.VDD_BAR[0]), figure(template.VDD_BAR[1])],
        "NWell upper edge": [figure(template.NWELL_Y1)],
        "least x of a gate from a side": [figure(template.GATE_X0)],
        "least x of an NMOS diffusion from a side": [figure(template.NMOS_ACTIV_X0)],
        "least x of a PMOS diffusion from a side": [figure(template.PMOS_ACTIV_X0)],
        "ring Cont and Metal1 keep-out from a side": [figure(template.SIDE_KEEP)],
    }


def table(text):
    out = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) >= 2:
            out.setdefault(cells[0], cells[1:])
    return out


def test_doc_figures_are_the_code_s():
    doc = table(open(DOC).read())
    for name, values in rows().items():
        assert name in doc, f"doc/template.md has no row {name!r}"
        got = [cell for cell in doc[name] if re.fullmatch(r"-?\d+\.\d+", cell)]
        assert got[: len(values)] == values, (name, got, values)


def test_table_reader_sees_a_changed_figure():
    text = open(DOC).read().replace("| ptap1 inner bar | 2.02 |", "| ptap1 inner bar | 2.03 |")
    doc = table(text)
    got = [cell for cell in doc["ptap1 inner bar"] if re.fullmatch(r"-?\d+\.\d+", cell)]
    assert got[0] != figure(template.PTAP_INNER[0])
