"""Anvek's layer map against the kit's KLayout layer properties."""
import pytest

import kit
from anvek.layers import LAYERS, layer


@pytest.fixture(scope="module")
def kit_layers():
    return kit.read_lyp(kit.LYP)


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_as_in_kit(kit_layers, name):
    assert name in kit_layers, f"{name} is not a layer of the kit's layer properties"
    assert LAYERS[name] == kit_layers[name]


def test_bare_name_is_drawing():
    assert layer("Activ") == layer("Activ.drawing") == (1, 0)
    with pytest.raises(KeyError, match="nokit"):
        layer("nokit.drawing")


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.read_lyp(tmp_path / "nokit.lyp")


GARBLED = {
    "not_xml": "<layer-properties><properties><name>Metal1.pin</name>",
    "bad_source": "<layer-properties><properties><name>Metal1.pin</name><source>8-2</source>"
                  "</properties></layer-properties>",
    "no_name": "<layer-properties><properties><source>8/2@1</source></properties></layer-properties>",
    "no_properties": "<layer-properties></layer-properties>",
    "two_sources": "<layer-properties><properties><name>Metal1.pin</name><source>8/2</source></properties>"
                   "<properties><name>Metal1.pin</name><source>8/3</source></properties></layer-properties>",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_reader_garbled_file(tmp_path, case):
    path = tmp_path / "garbled.lyp"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        kit.read_lyp(path)


def test_reader_source_forms(tmp_path):
    path = tmp_path / "two.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.pin</name><source>8/2@1</source></properties>"
                 "<properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>")
    assert kit.read_lyp(path) == {"Metal1.pin": (8, 2), "Activ.drawing": (1, 0)}
