"""Readers of the kit's own files; each raises on what it cannot read."""
import json
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
LYP = KIT / "libs.tech/klayout/tech/sg13g2.lyp"
RULE_DECKS = KIT / "libs.tech/klayout/tech/drc/rule_decks"
RULES_JSON = RULE_DECKS / "sg13g2_tech_default.json"
MAXIMAL_DRC = RULE_DECKS / "sg13g2_maximal.drc"

_SOURCE = re.compile(r"^\s*(\d+)/(\d+)(?:@\d+)?\s*$")


def read_lyp(path):
    """{name: (layer, datatype)} of a KLayout layer properties file.

    Each <properties> must carry a <name> and a <source> "L/D" or "L/D@N"; a name given twice
    with two sources is refused.
    """
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ValueError(f"{path}: not a layer properties file: {error}") from None
    if root.tag != "layer-properties":
        raise ValueError(f"{path}: root element is <{root.tag}>, not <layer-properties>")
    out = {}
    entries = list(root.iter("properties"))
    if not entries:
        raise ValueError(f"{path}: no <properties>")
    for entry in entries:
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source") or ""
        match = _SOURCE.match(source)
        if not name or not match:
            raise ValueError(f"{path}: cannot read <properties> name {name!r} source {source!r}")
        pair = (int(match.group(1)), int(match.group(2)))
        if out.setdefault(name, pair) != pair:
            raise ValueError(f"{path}: {name} given as both {out[name]} and {pair}")
    return out


def read_rules_json(path):
    """{"pSD_j1": 0.4, ...}: the "drc_rules" table of the kit's DRC rule values file."""
    with open(path) as stream:
        try:
            data = json.load(stream)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not table:
        raise ValueError(f"{path}: no \"drc_rules\" table")
    return table


def deck_value(path, rule):
    """The value a rule deck states for `rule` in output("RULE", "... = 6.00")."""
    text = Path(path).read_text()
    found = re.findall(rf'output\(\s*"{re.escape(rule)}"\s*,\s*"([^"]*)"\s*\)', text)
    if not found:
        raise KeyError(f"{path}: no output of rule {rule}")
    values = set()
    for description in found:
        match = re.search(r"=\s*([0-9]*\.?[0-9]+)\s*$", description)
        if not match:
            raise ValueError(f"{path}: rule {rule}: no value in {description!r}")
        values.add(float(match.group(1)))
    if len(values) != 1:
        raise ValueError(f"{path}: rule {rule} stated with values {sorted(values)}")
    return values.pop()


def rule_value(rule, json_path=RULES_JSON, deck_path=MAXIMAL_DRC):
    """The kit's value of a layout rule such as "pSD.j1": from the DRC rule values file
    (key "pSD_j1"), else from the maximal rule deck's text."""
    table = read_rules_json(json_path)
    key = rule.replace(".", "_")
    if key in table:
        return float(table[key])
    return deck_value(deck_path, rule)
